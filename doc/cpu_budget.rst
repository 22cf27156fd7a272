.. ----------------------------------------------------------------------------
.. cpu_budget.rst  simulator time of the benches
.. ----------------------------------------------------------------------------

=========================
kansrd simulator budget
=========================

1. Measured probe
=================

One noisy probe of the whole macro at tt, 11 ns of reset and 180 ns of the
verify noise record at code 8 on the schematic, was run by ``make cpu-probe``
on this project's 8-core machine with nothing else running. Its record gives
the figures below.

.. list-table:: Probe cost
   :header-rows: 1

   * - Figure
     - Value
   * - Time points
     - 19 140
   * - CPU seconds
     - 114
   * - CPU seconds for each 100 ns
     - 60

Device evaluation takes 88% of that time (PSP transistors and r3_cmc
resistors), so the KLU solver saves only about a fifth. The plan assumed 40 s
for each 100 ns, so the measured cost is 1.5 times the plan. The trim probes
were therefore shortened from 150 ns to 120 ns after reset release, still
well beyond the 70 ns of the quiet rows, and the reset before each probe from
20 ns to 10 ns. With the whole
sign-off running, about 16 simulations share the 8 cores and each one takes
about 1.5 times longer.

2. Bench settings
=================

Each command bench's ``minutes`` comes from the simulated nanoseconds of its
longest run at 0.6 s/ns, times 1.5 for a loaded machine, with a margin.

.. list-table:: Bench budgets
   :header-rows: 1

   * - Bench
     - Simulated in one run
     - Estimate, loaded
     - minutes
   * - trim
     - 4 probes of 131 ns, 191 ns verify, 50 ns detect
     - 11 min
     - 20
   * - threshold
     - 4 probes, 7 runs of 45 ns
     - 14 min
     - 20
   * - spread
     - 7 runs of 45 ns
     - 5 min
     - 15
   * - enable
     - 4 probes, 290 ns
     - 14 min
     - 20
   * - rearm
     - 4 probes, 250 ns
     - 13 min
     - 20
   * - detect
     - 50 ns
     - 1 min
     - 5

The trim bench runs at three corners and ten mismatch samples. The ten samples
carry about 40% of the sign-off's CPU time.
