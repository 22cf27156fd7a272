.. ----------------------------------------------------------------------------
.. cpu_budget.rst  simulator time of the benches
.. ----------------------------------------------------------------------------

=========================
kansrd simulator budget
=========================

1. Budget
=========

CI must finish within 150 CPU-minutes in all, because a later machine may
have only 2 cores and a CI run past 120 minutes does not land. ``.ci/run``
prints the CPU time of everything it ran beside its wall time. Five benches
repeat the trim search at three corners, and the trim bench repeats it in
ten mismatch samples, so the noisy transients dominate.

2. Time step
============

The carrier benches run with trapezoidal integration and a maximum step of
25 ps, set in the decks themselves (the other decks keep the configuration's
Gear integration). The comparison below was made at tt on the schematic with
the detect deck (40 mV burst, code 8) and the spread bench (threshold at
code 8).

.. list-table:: Step comparison at tt
   :header-rows: 1

   * - Setting
     - detect_ns
     - threshold_mv
     - CPU of the detect deck
   * - Gear, 10 ps
     - 8.865
     - 24.84
     - 38 s
   * - trapezoidal, 20 ps
     - 8.836
     - 24.84
     - about 25 s
   * - trapezoidal, 25 ps
     - 8.932
     - 24.84
     - 21 s

Detection time moves by 0.8% at 25 ps and the threshold search, which
resolves 0.39 mV, lands on the same value. An earlier cut of the core gave
35.39 mV with both Gear at 10 ps and trapezoidal steps of 20 ps.

3. Measured run
===============

The sign-off of signoff/kansrd.toml at commit 6f1a4d2, with 20 ps steps, ran
on this project's 8-core machine while block records ran beside it. It took
1,814 s of wall time and 154 CPU-minutes. The ngspice time of each command
bench, summed over its corners and samples, is given below.

.. list-table:: Simulator time by bench, 20 ps steps
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice seconds
   * - trim
     - 3 corners, 10 samples
     - 6,207
   * - threshold
     - 3 corners
     - 1,884
   * - rearm
     - 3 corners
     - 1,535
   * - enable
     - 3 corners
     - 1,342
   * - spread
     - 3 corners
     - 680

The 25 ps step cuts these by about a fifth. ``bash .ci/run`` on a clean
clone of commit 7e13c86, with nothing else running but one record, printed
7,960 CPU seconds (133 CPU-minutes) and 1,250 s of wall time, within the
budget of 150 CPU-minutes. On 2 cores that is about 70 minutes of wall time.

The model bench came after that run. It repeats the trim search and the
40 mV detection at each corner, fits the loop model from block runs and runs
the model once. ``signoff sim`` of it at tt took 250 to 260 CPU seconds on
a loaded machine. Three corners add about 13 CPU-minutes, which brings the
estimate to about 146 of the 150 CPU-minutes.

4. Bench settings
=================

Each command bench's ``minutes`` allows for a loaded machine. The trim probe
is 120 ns after an 11 ns reset, the verify probe 180 ns, and each detection
run stops at OUT's first rise.

5. Burst-gating counter
=======================

The counter's benches add about three CPU-minutes to a CI run. They were
timed on this project's machine, the flow in four runs while other work
shared the machine.

.. list-table:: CPU time of the counter's benches
   :header-rows: 1

   * - Bench
     - What runs
     - CPU seconds
   * - counter
     - two Icarus testbenches
     - 2
   * - counter_flow
     - OpenROAD flow on one thread, OpenSTA at the slow and fast corners
     - 165 to 205

Global and detailed routing take 90 of the flow's seconds.
