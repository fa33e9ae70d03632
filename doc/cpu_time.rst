CPU time of the benches
=======================

Every whole-circuit deck runs one ngspice process for each corner, saves
only the vectors its measures read, and runs at reltol 1e-3 with KLU. The
decks with sar_ctrl in d_cosim (main, mac, ripple, mismatch) also set
``xtrtol=3`` and ``bypass=1``. signoff runs at most eight ngspice processes
at once on an 8-core machine, one thread each.

Where the time goes
-------------------

A whole-circuit process holds about 2,300 kit transistors and 10,000
equations. About three quarters of its CPU goes to evaluating the devices:
in a 275 ns copy of the ripple deck at tt, 84 of the 108 s of the transient
were spent loading the matrix, 9 s factoring it and 2.4 s solving it
(ngspice's ``rusage``, 2026-12-20).
Saving only the measured nodes cut nothing from the peak memory: the
1.65 GB of a d_cosim deck is held before the transient starts, because the
kit's transistor models sit inside a subcircuit per device with
instance-dependent parameters, so every instance carries its own copy of the
model bins (about 0.55 MB an instance in a deck of tgates alone, run by hand
on 2026-12-20). The decks with sar_ctrl as transistors hold 2.2 to 2.5 GB.

reltol was chosen on a two-conversion deck of the mac bench at tt (MAC = 0
and one pattern of set A), run with `signoff sim` on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU
     - SUM residue at MAC = 0
     - last DAC step
     - codes
   * - reltol 1e-4
     - 305 s
     - 0.008 MAC units
     - 8.467 mV
     - 0 and -2
   * - reltol 1e-3
     - 163 s
     - 0.016 MAC units
     - 8.500 mV
     - -1 and -2
   * - reltol 1e-3, vntol 1e-5, abstol 1e-11
     - 190 s
     - 0.006 MAC units
     - (another read front end)
     -
   * - reltol 1e-3, method gear
     - 204 s
     -
     -
     -
   * - reltol 1e-3, trtol 14
     - 178 s
     -
     -
     -
   * - reltol 1e-3, TMAX 2 ns
     - 173 s
     - 0.014 MAC units
     - 8.481 mV
     -

The MAC = 0 conversion sits exactly on a decision threshold, so -1 and 0 are
both correct codes there. The last three settings were run while other
simulations shared the machine, so their CPU is only a rough guide, and none
was kept.

Truncation tolerance, bypass and KLU
------------------------------------

ngspice cuts trtol to 1 once XSPICE devices are in a deck, and the decks
used to set it back to 7 with ``xtrtol``. At 7 the comparator latch was
integrated too coarsely and read a +8.5 mV residue as negative in the ripple
bench (doc/failures/decision_tolerance.rst), so these decks now run at 3. On
a two-conversion copy of the ripple deck, run side by side at tt,
``bypass=1`` took the run from 184 to 155 s. It read -6 and -7 where the
run without it read -6 and -6; the one bit that differs is b1 of the
rippled conversion, whose residue is zero at that pattern, so both are
right. In the 275 ns copy above it took the transient from 108 to
90 s.

write_hold and rwl_droop had no solver option. With KLU, write_hold at
ss_cold took 277 s against 492 s before, with the same bit errors (0), and
rwl_droop about 175 s a corner against 330 to 660 s, with the same droop
figures.

One process a bench and corner
------------------------------

Single runs with `signoff sim` on 2026-12-20, each on a machine shared with
two to five other ngspice processes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU
     - Peak memory
     - Run
   * - mac (16 conversions, a 16-row write between the sets)
     - 3.6 us
     - 23.0 min
     - 1.68 GB
     - ff_hot, reltol 1e-3
   * - ripple (24 conversions, a 16-row write)
     - 5.2 us
     - 31.5 min
     - 1.68 GB
     - tt, reltol 1e-3
   * - main (power-up, 16-row write, 4 conversions)
     - 1.26 us
     - 14.8 min
     - 1.66 GB
     - fs_hot, reltol 1e-4
   * - write_hold
     - 1.29 us
     - 8.2 min
     - 1.34 GB
     - ss_cold
   * - offset, one sample (bisection, twelve decisions)
     - 12 x 20 ns
     - 5 s
     - 0.08 GB
     - tt
   * - offset, one sample (the former 121-step staircase)
     - 2.42 us
     - 34 s
     - 0.08 GB
     - tt
   * - shift_add_residue (schematic)
     - 0.46 us
     - 10 s
     - 0.23 GB
     - tt

CI
--

One run of `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-20
(13:10 to 13:58) took 47.7 minutes of wall time and 277 minutes of user CPU,
against the 45 minutes allowed, and ended with SIGNOFF PASS for the
comparator and SIGNOFF OPEN for shift_add and silver_tally. Nothing else ran
on the machine. At most eight ngspice processes ran at once (sampled every
10 s). Its largest process held 2.16 GB (the energy deck, with sar_ctrl as
transistors), every other whole-circuit process about 1.70 GB, the extracted
shift_add runs 1.23 GB, and all ngspice processes together at most 14.0 GB.
Building and the tests took under two minutes, signoff/comparator.toml half
a minute and signoff/shift_add.toml about two and a half minutes, so the
spec check of silver_tally started 4.8 minutes in.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of its runs, summed
     - Longest run
     - Started, ended (minutes into the run)
   * - ripple
     - 3
     - 92.2 min
     - 30.9 min
     - 16.3, 47.4
   * - mac
     - 3
     - 69.3 min
     - 23.5 min
     - 9.9, 35.2
   * - main
     - 5
     - 44.0 min
     - 8.9 min
     - 4.9, 18.5
   * - write_hold
     - 5
     - 27.4 min
     - 6.9 min
     - 4.8, 11.7
   * - rwl_droop
     - 3
     - 9.2 min
     - 3.2 min
     - 20.0, 26.6
   * - energy
     - 1
     - 5.1 min
     - 5.1 min
     - 18.3, 23.4
   * - latency
     - 2
     - 5.1 min
     - 2.7 min
     - 13.8, 16.5
   * - offset
     - 40
     - 2.7 min
     - 0.1 min
     - 13.8, 16.4
   * - write_busy, shift_add_residue, read_port_mismatch, sar_ctrl_check, tgate_track
     - 50
     - 3.1 min
     - 0.5 min
     - 18.5, 27.3

signoff starts the runs in an order of its own, which roughly follows the
specification's rows, so the three ripple runs, the longest, start 16
minutes in and run alone on three cores from 27 minutes on. Against the run
before (49.2 minutes, 266 CPU-minutes), KLU took write_hold from 46 to 27
CPU-minutes and rwl_droop from 17 to 9, while the tighter truncation
tolerance and bypass together left mac and ripple where they were. The
ripple bench's 24 conversions and a write cannot be shared with mac,
because benches share no results.
