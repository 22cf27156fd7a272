# ----------------------------------------------------------------------------
# band_records.toml  band noise records of the records bench's rearm runs
# ----------------------------------------------------------------------------
# Each record is kansrd.stimulus.band_tones(seed): 400 equal tones, 8 mV rms
# in all, open-circuit differential. With rng = numpy.random.default_rng(seed)
# the frequencies are rng.uniform(3e9, 5e9, 400) and then the phases
# rng.uniform(0, 2 pi, 400).
#
# Seeds 2002, 2025 and 2028 are ordinary records of this kind. Seeds 2027 and
# 2030 are the two of seeds 2000 to 2043 whose second burst was not detected
# within 35 ns at code 4 at ss_cold on the extracted core (kansrd design
# failure note 1.33).
seeds = [2002, 2025, 2028, 2027, 2030]
