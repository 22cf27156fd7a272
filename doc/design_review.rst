.. ----------------------------------------------------------------------------
.. design_review.rst  review findings on the kansrd plan
.. ----------------------------------------------------------------------------

================================
kansrd design review findings
================================

1. Findings
===========

The plan was reviewed against the specification before circuit work, by
hand calculation only, and a second set of cases was worked through later.
Each finding below gives the failing case, its severity, the fix and the
test or run that covers it. A finding whose test does not exist yet says so.

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SQ2 driven single-ended by VY against its low-passed copy has a linear
       term whose loop gain makes idle unstable, so OUT fires on no signal at
       every code.
     - serious
     - VY is differential and SQ2 is driven by plus and minus U/2 through the
       coupling capacitors, so the linear terms cancel.
     - The loop-gain bench prints SQ2's output for +U against -U (project
       row sq2_symmetry). Rows quiet and detect_typical.
   * - R2
     - Noise as a PWL file sets a breakpoint at every point and cuts the step
       to 0.5 ps, so one trim bench passes the 30 minute bench limit.
     - serious
     - Noise is a seeded sum of 400 tones in a behavioural source, with no
       breakpoints, and each probe stops at OUT's first transition.
     - The 180 ns noisy probe of ``make cpu-probe``, from which every bench's
       minutes are set.
   * - R3
     - A trim that adds SQ2 tail current lowers the loop product, because a
       square-law squarer's output does not depend on its tail current.
     - serious
     - The trim switches device ratios: amplifier load segments for the two
       MSBs, SQ2 slices for the two LSBs.
     - ``make blocks`` prints the loop figure at every code. Rows threshold
       and quiet.
   * - R4
     - The untrimmed loop product spreads more than a 2:1 trim range over the
       corners, so every code fires at ss_cold.
     - serious
     - Sixteen codes in steps of about 9% over 3.6:1.
     - ``make blocks`` spread table. The trim bench flags a range end.
   * - R5
     - When every probe fires the search never probes code 0 and prints 0 as
       valid, and a quiet code 15 is returned as 14 with no flag.
     - serious
     - Code 0 is probed when no bit was kept, and both ends print a flag.
     - tests/test_trim.py.
   * - R6
     - Each detection walks the offset loop's hold node, and a run of ones
       moves the idle far enough to upset SQ2's bias.
     - serious
     - SQ2 is AC-coupled, and the offset transconductor runs at one
       sixteenth of its strength while OUT is high.
     - ``make long-burst`` (1 us burst, then a 40 mV burst 200 ns later).
   * - R7
     - Freezing the offset loop while OUT is high deadlocks a cold start
       whose offset holds VY above the slicer threshold.
     - serious
     - The loop slows to one sixteenth instead of stopping.
     - Bench cold_start, from a hold capacitor at 0 V and at VDD.
   * - R8
     - A deck that starts with RST high leaves the hold node wherever the
       operating point puts it, and VY steps past the unstable point at
       release.
     - serious
     - Every deck takes its operating point with EN high, RST low and no
       input, and applies RST in the transient.
     - Rows quiet, quiet_mismatch and ready.
   * - R9
     - A single-ended VY must idle above the SQ2 tail's headroom, which is
       above a half-supply slicer reference.
     - serious
     - VY is differential, the slicer has a built-in threshold, and SQ2's
       gates are biased from a replica.
     - Rows detect_typical, detect and quiet at ss_cold.
   * - R10
     - A noiseless enable bench passes a loop that has not settled after
       reset release.
     - moderate
     - RST equalizes every loop state and is released 25 ns after EN, and the
       enable bench runs with seeded noise.
     - Row ready.
   * - R11
     - The closed-form threshold ignores the leak during the burst and reads
       about 15% low.
     - moderate
     - The time constant is chosen from the integrated loop with seeded
       noise.
     - Rows threshold and threshold_low.
   * - R12
     - A back-off of one code thinner than the spread between two noise
       records fails the verify seed in many runs.
     - moderate
     - Steps of about 9%, a 120 ns trim probe (shortened from 150 ns to fit
       the CPU budget) and a hold-out verify seed.
     - Rows quiet and quiet_mismatch on the verify seed.
   * - R13
     - A discharge sink that can hold VY at a rail, or one too weak to stop a
       second regeneration on the falling edge.
     - moderate
     - Current-limited source and sink steered onto SQ2's coupling nodes only
       outside a 0.2 V window, so nothing flows at idle.
     - Row rearm, where a second regeneration reads negative.
   * - R14
     - The first circuit's loop figure at code 0 spread 18 to 1 over the
       corners. Its amplifier had a cross-coupled load whose negative
       conductance followed the PMOS gm, and its squarers ran in strong
       inversion on bare rppd, so every code fired at ss_cold.
     - serious
     - Every gain is a ratio. The amplifier is a 5T stage on an rppd averager
       with split degeneration, and the squarers run near weak inversion from
       the constant-gm reference.
     - ``make blocks`` at three corners and its spread table. Rows quiet and
       threshold at every corner, project row trim_margin.
   * - R15
     - The integrator's time constant came from the amplifier's Miller
       capacitance and ran from 4.1 to 11 ns over the corners.
     - serious
     - Explicit cap_cmim integrating capacitors at DP and DN with the rppd
       halves set tau.
     - ``make blocks`` prints tau at three corners. Row threshold at ss_cold.
   * - R16
     - A trim range of 3.3 to 4.2 cannot hold an 18 to 1 spread, and with no
       margin each mismatch sample lands at a range end.
     - serious
     - A range of at least 5 in steps of 8 to 14%, and the trimmed code
       within 2 to 13 at every corner and sample.
     - Project rows trim_range, trim_monotonic, trim_margin and
       trim_margin_mismatch.
   * - R17
     - RST shorted DP - DN and VY, so the offset at DP - DN stepped onto U at
       release and a sample with a few mV of offset fired at every code.
     - serious
     - RST clamps only SQ2's four gates to VB2, which opens the loop. DP - DN
       and VY keep their offset-cancelled idle.
     - Row quiet_mismatch. The loop-gain bench prints DP - DN's idle offset
       in each sample.
   * - R18
     - SQ2's device mismatch adds a linear loop gain of 2 dVT / U*. With
       6 um2 devices and U* near 29 mV it moved the trim by about three codes
       a sigma.
     - serious
     - SQ2's signal devices are 24 um2 each and U* is 50 mV or more at code 8.
     - Project row sq2_symmetry, the linear loop gain in ten mismatch samples.
   * - R19
     - SQ2 squares a high-passed VY, so under a long input VY slid back below
       the slicer threshold and the loop regenerated again. OUT chattered
       under a 1 us burst and the cold start cycled at ss_cold.
     - serious
     - SQ2's gates are clamped while OUT is high, and the slicer falls near
       +0.1 V instead of +0.3 V.
     - ``make long-burst`` at three corners (edge count and the following
       burst). Bench cold_start at every corner.
   * - R20
     - Devices are silent in a transient, and the loop's own noise at DP - DN
       is larger than what the input noise puts there, so the trim's back-off
       was sized on too little fluctuation.
     - serious
     - A .noise estimate at DP - DN with the loop open, injected as a seeded
       baseband record in a quiet probe at the trimmed code.
     - ``make device-noise`` at three corners.
   * - R21
     - Fifteen 10% steps give only 4.2 to 1, and switches at the amplifier's
       output level are in subthreshold at ss_cold.
     - serious
     - Steps of 8 to 14% over at least 5 to 1. The MSB switches short
       segments of a degeneration ladder near 0.3 V, with full gate drive.
     - Project rows trim_range, trim_monotonic and trim_margin.
   * - R22
     - A weak-inversion SQ2 gives at most R times its tail current, so the
       loop's upper state can lie below the slicer's threshold.
     - serious
     - SQ2's full-scale output is printed and held above what carries VY
       past 0.6 V.
     - The loop-gain bench prints SQ2's full scale and the VY it gives. Row
       detect.
   * - R23
     - SQ2's reference gates sat on a fixed bias while its signal gates
       followed VY's common mode, so a common-mode step acted as a signal.
     - serious
     - The reference gate node GR is coupled from VY's common mode through a
       matched capacitor and resistor, and the clamp holds all four gates.
     - Row ready after the guaranteed power-down. ``make supply-step``.
   * - R24
     - Five benches repeat the trim search over three corners and ten
       samples, which passes the CPU budget of a 2-core machine.
     - serious
     - A measured CPU table within 150 CPU-minutes, and CI prints its CPU
       time beside its wall time.
     - The CPU and wall time that .ci/run prints, and doc/cpu_budget.rst.
   * - R25
     - A 1 us burst of about 16 mV holds VY just under the falling level, so
       OUT can fall inside the burst and fire again.
     - moderate
     - One edge is required for 40 mV bursts only. The 16 mV case is recorded
       with its edge count.
     - ``make long-burst`` records the edge count of a 1 us burst of 16 mV.
   * - R26
     - Noise running before the trim probe's 10 ns reset, or a longer reset,
       trims to code 14, whose threshold at tt is below 20 mV.
     - serious
     - Datasheet sections 5 and 6 state the probe's timing.
     - No bench yet.
   * - R27
     - Saying only that the extracted core had no macro record hid that it
       already fails ready and rearm at ss_cold at codes 6 and 7.
     - moderate
     - Datasheet section 4 and the pending row name each row it fails.
     - No bench yet.
   * - R28
     - At ss_cold the clamps let go at OUT's fall with VY still settling,
       and the next burst was missed.
     - serious
     - Clamps stay shut until about 37 ns after OUT falls.
     - Row rearm, quiet and noisy.
   * - R29
     - The kit's deck judges latch-up ties by whole active areas, so parts of
       seven long NMOS runs lay beyond 20 um of a substrate tie unflagged.
     - serious
     - Ties inside MB2, SQ2's ballast and the cascode row.
     - ``make latchup``, portion by portion.
   * - R30
     - Clamp edges coupled onto VBN in the switch rows, so trim records
       returned code 3 at ss_cold on the extracted core.
     - serious
     - Logic and clamps at one end of each switch row, bias devices at the
       other.
     - Records bench of ``make extracted-macro``.
   * - R31
     - At code 4 at ss_cold the clamps open on a VY still falling, so on
       some band records the second burst goes undetected.
     - moderate
     - None yet. A VY short during the rearm pulse fired the loop at tt
       (extracted core) and made the cold start toggle OUT at ss_cold
       (schematic sign-off run).
     - Records bench rearm of ``make extracted-macro``, listed in
       signoff/pending.
   * - S1
     - The RC only high-passed VY into SQ2 and put no leak on VY, so the loop
       did not integrate and its budgets described another circuit.
     - serious
     - The squarers' shared load node integrates, with rppd halves and the
       node capacitance setting tau (4.1 to 11 ns over the corners). SQ2's
       coupling time constant is 18 ns, so U follows VY during a detection.
     - ``make blocks`` prints tau. Rows detect_typical and quiet.
   * - S2
     - With RST held high the offset transconductor integrates its own
       offset, and the hold node drifts for as long as reset lasts.
     - serious
     - The transconductor's output is switched off while RST is high, as when
       EN is low.
     - Not built yet as a row: a long-reset mismatch run is listed in
       signoff/pending.
   * - S3
     - The enable bench powers down for 200 ns only, so it shows nothing
       about hold-capacitor droop over a real sleep.
     - moderate
     - A guaranteed power-down time is to be stated and held in the enable
       bench with large time steps.
     - Not built yet, listed in signoff/pending.
   * - S4
     - Enable and rearm at a fixed code 8 miss what the trimmed code does at
       the corners, and rearm without noise misses a noisy second
       regeneration.
     - moderate
     - Both benches run the trim search first and use its code, and rearm
       runs with the verify noise record throughout.
     - Rows ready and rearm.
   * - S5
     - Unused SQ2 slices steered to VDD change the load current, which
       cancels the LSB steps.
     - moderate
     - Unused slices keep their drains on the shared load and take the
       replica bias on their gates, so only their signal is removed.
     - ``make blocks`` prints the loop figure at all 16 codes.
