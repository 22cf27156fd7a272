# ----------------------------------------------------------------------------
# stimulus.py  burst and seeded noise sources for testbenches
# ----------------------------------------------------------------------------
import math
import zlib

import numpy as np

CARRIER_HZ = 4.1e9
BURST_S = 5e-9
EDGE_S = 300e-12
NOISE_RMS_V = 8e-3
NOISE_TONES = 400
NOISE_SPACING_HZ = 5e6
NOISE_LOW_HZ = 3e9
NOISE_HIGH_HZ = 5e9
NOISE_SEEDS = ("trim", "verify", "device", "sweep", "listen")
DEVICE_LOW_HZ = 0.0
DEVICE_TONES = 200


def seed_number(name):
    """Fixed integer seed for a named noise record."""
    if name not in NOISE_SEEDS:
        raise ValueError(f"unknown noise seed {name!r}")
    return zlib.crc32(name.encode())


def noise_tones(name, rms=NOISE_RMS_V, low=NOISE_LOW_HZ, count=NOISE_TONES, index=None):
    """Frequencies, amplitudes and phases of one noise record.

    The tones sit 5 MHz apart in the middle of their bins, so the record
    repeats every 200 ns and its rms over any whole period is exactly rms.
    An index picks one record of a family whose base is the named seed.
    """
    if rms < 0:
        raise ValueError("noise rms must not be negative")
    seed = seed_number(name)
    if index is not None:
        if not isinstance(index, int) or index < 0:
            raise ValueError(f"noise record index {index!r} is not a non-negative integer")
        seed = np.random.SeedSequence(seed, spawn_key=(index,))
    rng = np.random.default_rng(seed)
    frequencies = low + (np.arange(count) + 0.5) * NOISE_SPACING_HZ
    amplitudes = rng.rayleigh(1.0, count)
    phases = rng.uniform(0.0, 2 * math.pi, count)
    amplitudes *= rms / math.sqrt(np.sum(amplitudes**2) / 2)
    return frequencies, amplitudes, phases


def band_tones(seed, rms=NOISE_RMS_V, count=NOISE_TONES):
    """Equal tones at uniformly drawn frequencies across the band, from an integer seed.

    Unlike the named records, these tones sit off any grid, so the record
    does not repeat.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise ValueError(f"band record seed {seed!r} is not a non-negative integer")
    if rms < 0:
        raise ValueError("noise rms must not be negative")
    rng = np.random.default_rng(seed)
    frequencies = rng.uniform(NOISE_LOW_HZ, NOISE_HIGH_HZ, count)
    phases = rng.uniform(0.0, 2 * math.pi, count)
    amplitudes = np.full(count, rms * math.sqrt(2 / count))
    return frequencies, amplitudes, phases


def noise_value(name, time, rms=NOISE_RMS_V):
    frequencies, amplitudes, phases = noise_tones(name, rms)
    time = np.asarray(time, dtype=float)
    return np.sum(amplitudes[:, None] * np.sin(2 * math.pi * frequencies[:, None] * time[None, :]
                                               + phases[:, None]), axis=0)


def noise_samples(name, index, step, length, rms=NOISE_RMS_V):
    """One noise record sampled every `step` from time 0, by inverse FFT.

    Each tone is divided by the sinc^2 response of linear interpolation, so a
    file source that interpolates between the samples plays every tone at its
    own level.
    """
    frequencies, amplitudes, phases = noise_tones(name, rms, index=index)
    # every tone is an odd multiple of half the spacing
    period = 2 / NOISE_SPACING_HZ
    points = int(round(period / step))
    bins = frequencies * period
    if points < 2 or abs(points * step - period) > 1e-6 * period or np.any(np.abs(bins - np.rint(bins)) > 1e-6):
        raise ValueError(f"sample step {step:.3g} s does not divide the noise period of {period:.3g} s")
    if 2 * np.max(bins) >= points:
        raise ValueError(f"sample step {step:.3g} s is too long for tones up to {np.max(frequencies):.3g} Hz")
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    levels = amplitudes / np.sinc(frequencies * step) ** 2
    spectrum[np.rint(bins).astype(int)] = points / 2 * levels * np.exp(1j * (phases - math.pi / 2))
    record = np.fft.irfft(spectrum, points)
    count = int(math.ceil(length / step)) + 1
    return np.resize(record, count)


def window_value(time, onset, length=BURST_S):
    """Raised-cosine gate: 300 ps rise, flat top, 300 ps fall, `length` in all."""
    time = np.asarray(time, dtype=float) - onset
    rise = 0.5 * (1 - np.cos(math.pi * time / EDGE_S))
    fall = 0.5 * (1 + np.cos(math.pi * (time - (length - EDGE_S)) / EDGE_S))
    return np.where(time < 0, 0.0,
                    np.where(time < EDGE_S, rise,
                             np.where(time < length - EDGE_S, 1.0,
                                      np.where(time < length, fall, 0.0))))


def burst_value(time, peak, onset, length=BURST_S):
    time = np.asarray(time, dtype=float)
    return peak * np.sin(2 * math.pi * CARRIER_HZ * (time - onset)) * window_value(time, onset, length)


def burst_expression(peak, onset, length=BURST_S):
    """ngspice expression of one burst, starting at a zero crossing."""
    if peak < 0:
        raise ValueError("burst peak must not be negative")
    if length < 2 * EDGE_S:
        raise ValueError("burst shorter than its two edges")
    if peak == 0:
        return "0"
    w = 2 * math.pi * CARRIER_HZ
    k = math.pi / EDGE_S
    top = onset + length - EDGE_S
    end = onset + length
    gate = (f"(time<{onset:.6e} ? 0 : time<{onset + EDGE_S:.6e} ? 0.5*(1-cos({k:.9e}*(time-{onset:.6e}))) : "
            f"time<{top:.6e} ? 1 : time<{end:.6e} ? 0.5*(1+cos({k:.9e}*(time-{top:.6e}))) : 0)")
    return f"{peak:.6e}*sin({w:.9e}*(time-{onset:.6e}))*{gate}"


def noise_lines(node, name, rms=NOISE_RMS_V, index=None):
    """Behavioural source lines for a noise record, one tone a line."""
    return tone_lines(f"BNOISE {node} 0 V", noise_tones(name, rms, index=index))


def device_noise_lines(positive, negative, density):
    """Baseband current record of a white density (A/rtHz) from 0 to 1 GHz.

    It flows from `positive` to `negative` through the source, so it pushes the
    two nodes apart as the devices' own noise does.
    """
    if density < 0:
        raise ValueError("noise density must not be negative")
    rms = density * math.sqrt(DEVICE_TONES * NOISE_SPACING_HZ)
    tones = noise_tones("device", rms, DEVICE_LOW_HZ, DEVICE_TONES)
    return tone_lines(f"BDEVICE {positive} {negative} I", tones)


def tone_lines(element, tones):
    lines = [f"{element} = 0"]
    for f, a, p in zip(*tones):
        lines.append(f"+ + {a:.6e}*sin({2 * math.pi * f:.10e}*time+{p:.6f})")
    return lines


def source_lines(peaks_onsets=(), noise=None, rms=NOISE_RMS_V, index=None, band=None):
    """Differential 100 ohm source driving INP and INN.

    peaks_onsets lists (peak, onset) or (peak, onset, length) bursts; peaks
    are open-circuit differential volts. noise names a seed, or None, and
    index picks one record of that seed's family. band plays the band record
    of that integer seed instead.
    """
    if noise is not None and band is not None:
        raise ValueError("a source plays one noise record, named or band")
    bursts = [burst_expression(*burst) for burst in peaks_onsets]
    signal = " + ".join(bursts) if bursts else "0"
    lines = [f"BBURST SB 0 V = {signal}"]
    if band is not None:
        lines += tone_lines("BNOISE SZ 0 V", band_tones(band, rms))
    elif noise is None:
        lines.append("VNOISE SZ 0 0")
    else:
        lines += noise_lines("SZ", noise, rms, index)
    lines += [
        "BSP SP 0 V = 0.5*(v(SB)+v(SZ))",
        "BSN SN 0 V = -0.5*(v(SB)+v(SZ))",
        "RSP SP INP 50",
        "RSN SN INN 50",
    ]
    return lines
