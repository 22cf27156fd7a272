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
prints the CPU time of everything it ran beside its wall time. Seven benches
repeat the trim search at their corners (trim, threshold, rearm, enable and
model at three, system at tt), and the trim bench repeats it in ten mismatch
samples, so the noisy transients dominate. Each time point of a noisy macro
transient costs about 9 ms of CPU at tt, nearly all of it in the evaluation
of some 250 transistors, and a 120 ns probe needs about 4,000 points.

2. Time step
============

The carrier benches run with trapezoidal integration and a maximum step of
30 ps, set in the decks themselves (the other decks keep the configuration's
Gear integration). A longer step is taken only where detection time and
threshold stay within 2% of Gear steps of 10 ps at tt. The comparison below
was made with the amplifier's wake-up of design note 1.25 in place, on the
schematic at tt and code 8, with the detection of a 40 mV burst and the
threshold search (scratch runs of the command bench's functions).

.. list-table:: Step comparison at tt
   :header-rows: 1

   * - Setting
     - detect_ns
     - threshold_mv
     - CPU of detect and threshold
   * - Gear, 10 ps
     - 9.273
     - 25.23
     - 184 s
   * - trapezoidal, 25 ps
     - 9.345 (+0.8%)
     - 25.63 (+1.6%)
     - 89 s
   * - trapezoidal, 30 ps
     - 9.436 (+1.8%)
     - 25.63 (+1.6%)
     - 80 s

The threshold search runs six times over 15 to 45 mV and resolves 0.47 mV.
Steps of 35 ps moved the detection time by 2.0% and the threshold by 3.2% on
an earlier cut of the circuit, so they are not used.

3. Operating points
===================

Every run of a command bench starts from an operating point with EN high and
RST low. Dynamic gmin stepping took about 780 Newton iterations for each of
the two operating points of a run (the explicit one that prints the offset,
and the transient's own), which at tt is about 2.8 s a run. A bench now keeps
the node voltages of its own first operating point and gives them to its
later runs as a nodeset, so those converge in about ten iterations. The
detection time and offset at code 8 came out the same within 1e-5 ns and 1e-8 V.
No result passes from one bench to another.

4. Measured runs
================

The sign-off of signoff/kansrd.toml was run on a clean clone of commit
923f693 with 25 ps steps and the nodeset, while one other design run shared
the machine. It took 10,640 CPU seconds and 1,876 s of wall time, over the
budget. The ngspice time of each command bench, summed over its corners and
samples, is given below.

.. list-table:: ngspice seconds by bench, 25 ps steps, commit 923f693
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice seconds
   * - trim
     - 3 corners, 10 samples
     - 4,586
   * - threshold
     - 3 corners
     - 1,280
   * - rearm
     - 3 corners
     - 1,269
   * - enable
     - 3 corners
     - 1,169
   * - model
     - 3 corners
     - 897
   * - spread
     - 3 corners
     - 416
   * - system
     - tt
     - 385

The 30 ps step, six threshold runs instead of seven and a cold start of
2 ms instead of 4 ms were then taken. The sign-off on a clean clone of commit
c61ab94 took 8,612 CPU seconds and 1,361 s of wall time, and ``bash .ci/run``
on a clean clone of commit b685894 printed 9,270 CPU seconds (154.5
CPU-minutes) and 1,772 s of wall time, over the budget of 150 CPU-minutes and
over 25 minutes of wall time.

The mismatch samples were then cut to what their rows judge: the trim bench
skips the detection run in a sample, and the loop-gain bench runs only the
code-8 squarer and amplifier runs there, which leaves SQ2's symmetry and the
offsets. The cold start runs 1 ms, about three times the longest settling
measured (353 us at ss_cold). ``bash .ci/run`` on a clean clone of commit
b0598fa, with these cuts, printed 8,336 CPU seconds (139 CPU-minutes) and
1,429 s of wall time on this project's 8-core machine, within both budgets
with about 7% to spare in CPU time. On 2 cores that is about 70 minutes of
wall time.

The wake-up sequence of design note 1.30 added 21 transistors and six
passives to the macro's 254 transistors. The same 131 ns trim probe at tt and
code 8, run on the circuits before and after it side by side, took 71.0 s
and 75.7 s of CPU for the same 4,413 time points, 6.6% more a time point,
and 53.3 s and 58.7 s when each ran alone, 10% more. The machine's own speed
moved more than that during the day: the probe on the earlier circuits took
38.0 s alone in the morning, before these CI runs, and 53 to 60 s alone
around them. ``bash .ci/run`` on a clean clone of commit 766c9b9
printed 11,612 CPU seconds and 2,135 s of wall time. The bench folders of
that run showed that signoff starts the benches in the order of their rows,
so the system bench, whose rows came last, started after 1,361 s and ran
alone for its last 10 minutes. Its rows now stand ahead of the other project
rows, and in the next run it started after 1,207 s and ended 134 s earlier.
``bash .ci/run`` on a clean clone of that commit, 64750a7, printed
11,925 CPU seconds (199 CPU-minutes) and 1,976 s of wall time, over both the
budget of 150 CPU-minutes and 25 minutes of wall time. Scaled by the probe's
own slowing of about 1.4, the run would have taken about 8,500 CPU seconds
on the machine of the morning, an estimate that no run has confirmed. On 2
cores 11,925 CPU seconds is about 100 minutes of wall time, under the 120
minutes after which a CI run does not land.

``bash .ci/run`` on a clean clone of commit d6e60a8, whose benches and
circuits are those of 5b76860, printed 3,282 CPU seconds (55 CPU-minutes) and
538 s of wall time on an unloaded machine, with a sign-off values table
identical to that of 64750a7. On the same machine the 180 ns probe of
``make cpu-probe`` took 26.8 s of CPU for 6,412 time points, 4.2 ms a point
against 12 to 13 ms for the probes timed above. The benches are the same, so
the totals above 150 CPU-minutes came from the slower machine.

The rearm bench of design note 1.31 runs two transients where it ran one.
``bash .ci/run`` on a clean clone of commit 4ba2d8e printed 3,752 CPU
seconds (63 CPU-minutes) and 681 s of wall time. On 2 cores that is about
32 minutes of wall time.

5. Bench settings
=================

Each command bench's ``minutes`` allows for a loaded machine. The trim probe
runs 120 ns after the reset's release at 11 ns, the verify probe 180 ns, and
each detection run stops at OUT's first rise. The rearm bench runs two
transients of 281 ns after a 25 ns reset, one with no noise and one with the
verify record. The macro on the extracted core
(design note 1.26) costs about 25% more transient time a run than on the
schematic core, which is why the sign-off still simulates the schematic core.

6. Burst-gating counter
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
