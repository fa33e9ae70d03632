CPU time of the benches
=======================

The plan budgeted one minute of CPU for a conversion of the whole circuit and
233 core-minutes for a CI run. These are the times measured on the first
whole-circuit decks, one ngspice thread each, on this machine (8 cores).

One conversion
--------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated
     - CPU
     - Run
   * - one conversion, sar_ctrl through d_cosim, Sparse solver, trtol cut to 1
     - 275 ns
     - 16 min
     - first one-conversion deck at tt
   * - the same with KLU and xtrtol=7, clocked bench loads removed
     - 275 ns
     - 6.7 min
     - second one-conversion deck at tt
   * - the same with rail decoupling and the array's write registers clock-gated
     - 275 ns
     - 3.1 min
     - all-rows-on probe of the mac deck at tt
   * - latency, sar_ctrl as transistors (128 kit cells)
     - 275 ns
     - 12.3 min
     - latency bench at ss_cold, before the rail decoupling

A conversion of the d_cosim decks costs about 40 s of CPU on top of about
75 s for the first 70 ns (start-up and the kit's models), so a run of eight
conversions takes about 15 minutes. The whole circuit has about 10,200
equations, most of them in kit standard cells, and ngspice spends 120 to 250
time points on each clock edge. doc/failures/simulation_time.rst tells how the
first 16 minutes came down.

CI
--

One run of `bash .ci/run` in a fresh clone with an empty HOME, on 2026-12-19,
took 93 minutes of wall time (23:34 to 01:08), against the 30 minutes the
specification aims at and the 120 that CI allows. Building and the tests took
under two minutes. The signoff run's spec check took 5,568 s. Its longest
chain was ripple, whose six ngspice processes at a corner then ran one after
another at about 10 minutes each; mac took two runs of about 17 minutes, main
15 minutes a corner, latency and energy with sar_ctrl as transistors about
12 minutes a run. ripple now runs two processes at a time, which should take
its chain to about 30 minutes; that has not been timed in a full run yet.
At the end of that run only four cores were busy, so the run is bound by
ripple's chain rather than by CPU.
