CPU time of the benches
=======================

Every whole-circuit deck runs one ngspice process for each corner, saves
only the vectors its measures read, and runs at reltol 1e-3 with KLU. The
decks with sar_ctrl in d_cosim (main, mac, ripple, reset_recovery, mismatch)
also set ``xtrtol=4 bypass=1 vntol=1e-5 abstol=1e-11`` and take time steps of
at most 1 ns. signoff runs at most eight ngspice processes at once on an
8-core machine, one thread each.

Where the time goes
-------------------

A whole-circuit process holds 2,268 kit transistors (1,063 in cim_array,
733 in read_frontend, 218 in sar_ctrl's drivers, 187 in the extracted
shift_add, 35 in the comparator and 32 in the bench's loads, counted in the
ripple deck at tt) and about 10,200 equations. About three quarters of its
CPU goes to evaluating the devices: in a 275 ns copy of the ripple deck at
tt, 84 of the 108 s of the transient were spent loading the matrix, 9 s
factoring it and 2.4 s solving it (ngspice's ``rusage``, 2026-12-20).

Saving only the measured nodes cut nothing from the peak memory. The 1.67 GB
of a d_cosim deck is held once the netlist is read, before the transient
starts. The kit puts each transistor model, with its 48 bins, inside a
subcircuit whose parameters depend on the instance (l = {l}, w = {w}), and
ngspice 45 drops the bins that an instance does not use only after it has
expanded every subcircuit and substituted its parameters, so for a moment
every kit transistor carries all 48. A deck of 50 and one of 200 nfet_01v8
alone held 58 and 174 MB, 0.77 MB an instance, and ngspice's own count after
reading the 200 (``rusage space``) was 169 MB of a 176 MB peak, so the memory
is held rather than fragmented. Raising the allocator's trim and mmap
thresholds changed nothing, nor did the compatibility mode without its 'a',
and without any compatibility mode the instance took 0.99 MB (runs by hand on
2026-12-20). Under 1 GB a process would take fewer than about 1,200 kit
transistors, so the budget of 1 GB a process is out of reach for the whole
circuit with this kit and simulator (signoff/pending, row memory). The decks
with sar_ctrl as transistors hold 2.2 to 2.5 GB.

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
bench (doc/failures/decision_tolerance.rst), so these decks ran at 3, and now run at 4 (below). On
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

Where a conversion's time points go
------------------------------------

A two-conversion copy of the ripple deck at tt (470 ns, run by hand with the
sign-off's start-up file on 2026-12-20) took 2,796 accepted and 622 rejected
time points and 12,691 iterations, 108 s of transient, 79 s of it loading the
matrix. Each clock edge, rising or falling, costs 40 to 50 time points in
the 5 ns after it: steps of 1 to 7 ps where the clock, the bridges of the
d_cosim view and the kit drivers switch, then 100 to 200 ps for about 4 ns
while the package inductance and the on-chip decoupling settle. Between
edges the steps sat at the 0.5 ns cap. Without the package inductance the
same copy took 14 % fewer iterations, but the ripple row needs a real source
impedance, so it stays in every whole-circuit deck. Setting the bridges'
delays to 1 ps changed nothing (12,599 iterations).

Side by side on the same copy, each change alone:

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Rejected points
     - CPU
   * - xtrtol 3, 0.5 ns cap (before)
     - 12,691
     - 622
     - 149 s
   * - time steps of up to 1 ns
     - 12,290
     - 665
     - 141 s
   * - xtrtol 4
     - 11,765
     - 487
     - 141 s
   * - vntol 10 uV, abstol 10 pA
     - 12,201
     - 620
     - 143 s
   * - xtrtol 4 and the 1 ns cap
     - 11,243
     - 553
     - 140 s

The decks now take all four. Before they were taken, the whole mac and
ripple decks at tt and the main deck at fs_hot were run with both settings,
side by side (run by hand from the sign-off's own decks, 22:44 to 23:07 on
2026-12-20, with four to seven other simulations on the machine):

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU before
     - CPU after
     - Codes
     - Figures after (before)
   * - mac at tt
     - 1,043 s
     - 882 s
     - the same, but pattern 10 (MAC = -64) read -16 where it read -17
     - code error 1 (1) LSB, lsb_mv 8.61 (8.66), sum residue 0.20 (0.21)
       MAC units, stack margin 433 (430) mV, column gain 3.63 (3.62) %
   * - ripple at tt
     - 1,358 s
     - 1,143 s
     - the same, but quiet pattern 5 (MAC = -64) read -16 where it read -17
     - code shift 1 (0) LSB at 20 mV and 1 (0) at 50 mV
   * - main at fs_hot
     - 355 s
     - 309 s
     - the same
     - code error 1 (1) LSB, sum residue 0.31 (0.35 in CI) MAC units

Both codes that moved belong to MAC = -64, a multiple of four, whose residue
before the last decision is zero, so -16 and -17 are both right. The ripple
bench now reads that pattern's quiet and rippled codes on either side of the
threshold, and code_shift_lsb reads 1 where it read 0. The conversion with
+8.5 mV at its last decision that read the wrong sign at xtrtol 7 (ripple
pattern 6, MAC = -24) read -6 quiet and at both ripple levels.

The drawn shift_add in the benches
----------------------------------

Magic writes every finger of a switch as a device of its own, 1,988 kit
devices for the drawn core against 233 in its schematic. The project's own
extraction merges the fingers of each switch into one instance
(scripts/merge_parallel.py), 227 devices. On the shift_add_residue bench at
tt the merged netlist took 24 s of CPU against 216 s for one device a
finger, with the same figures within 0.01 MAC units
(doc/failures/dummy_diffusion.rst).

A two-conversion copy of the mac deck at tt, the same deck with the
extracted core and with the schematic with estimated loads, run in turn (two
runs each, whole-process figures, 2026-12-20), took a median of 190 s and
191 s of CPU (ratio 1.00, from 0.97 to 1.02) and held 1.63 and 1.66 GB: the extracted
core costs the whole circuit nothing in time or memory. Without the
sign-off's compatibility mode (``ngbehavior=hsa``) the same deck took 314 s
and 2.1 GB. The whole mac deck at tt on the extracted core, alone on the
machine, took 25.6 minutes of CPU and 1.67 GB (`signoff sim`, 2026-12-20).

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

One run of `bash .ci/run` in a fresh clone with an empty HOME, with the
locked limits beside it and nothing else on the machine, on 2026-12-21 from
00:58 to 01:26: 28.2 minutes of wall time and 180 minutes of user CPU, exit 0.
SIGNOFF PASS for the comparator and for shift_add, SIGNOFF OPEN for
silver_tally, with both planted faults caught. At most eight ngspice
processes ran at once (sampled every 10 s), every whole-circuit process held
about 1.67 GB and the largest, the energy deck with sar_ctrl as transistors,
2.13 GB; all ngspice processes together held at most 13.5 GB. Building, the
tests, signoff/comparator.toml and signoff/shift_add.toml together took
under a minute.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of its runs, summed
     - Longest run
     - Started, ended (minutes into the run)
   * - ripple
     - 3
     - 57.3 min
     - 19.3 min
     - 8.3, 27.7
   * - mac
     - 3
     - 46.4 min
     - 15.8 min
     - 4.0, 21.2
   * - main
     - 5
     - 27.5 min
     - 6.0 min
     - 0.9, 9.8
   * - write_hold
     - 5
     - 17.1 min
     - 4.6 min
     - 0.9, 5.5
   * - reset_recovery
     - 3
     - 9.5 min
     - 3.2 min
     - 11.4, 17.8
   * - rwl_droop
     - 3
     - 6.6 min
     - 2.3 min
     - 17.0, 21.3
   * - energy
     - 1
     - 4.3 min
     - 4.3 min
     - 9.3, 13.6
   * - latency
     - 2
     - 4.1 min
     - 2.1 min
     - 6.0, 8.4
   * - offset
     - 40
     - 2.0 min
     - 0.1 min
     - 6.4, 8.3
   * - write_busy, shift_add_residue, shift_add_skew, read_port_mismatch, sar_ctrl_check, tgate_track
     - 53
     - 3.2 min
     - 0.4 min
     - 9.8, 20.4

signoff starts the runs in an order of its own, which follows the
specification's rows: write_hold, main, mac, latency and offset, then ripple.
The three ripple runs, the longest, start once main's first runs and latency
have ended, and their end sets the end of the whole run. With the d_cosim
decks at xtrtol 4 and 1 ns steps, main's runs took 6.0 minutes at most
against 9.4, so ripple started 8.3 minutes into the run instead of 13.3, and
each ripple run took 19.3 minutes at most against 30.5.

The next landing changed the datasheet alone, and its fresh-clone run
(`bash .ci/run` with an empty HOME and the locked limits beside it, on
2026-12-21 from 08:53 to 09:38) ran the same decks: 44.4 minutes of wall time
and 280 minutes of user CPU, exit 0, with the same verdicts and both planted
faults caught; the figure that each row of the README's results tables
gives for its worst corner read the same from its reports. The longest run
of every bench of a minute or more took 1.4 to 1.7 times its time in the run
of 00:58 (ripple 30.6 minutes, starting 13.0 minutes in and ending at 43.6;
mac 23.4, main 8.4, write_hold 7.2, reset_recovery 5.4; the first bench
started 1.6 minutes in, after the build, the tests and the two block
configurations), so the difference lies with the machine and not with the
decks, and the run ended 0.6 minutes inside the budget of 45. At most
eight ngspice processes ran at once (sampled every 10 s), each whole-circuit
process held about 1.67 GB, the energy deck 2.13 GB, and all together at
most 13.8 GB.

The run before the one of 00:58, on the commit before the package network
and the bitline load were moved into shared includes (00:17 to 00:49 on
2026-12-21), took 31.8 minutes and 203 minutes of user CPU with the same
verdicts and the same figures, row for row; so did a run of the same decks
with `signoff run -j 5` beside three other simulations (23:10 to 23:53 on
2026-12-20). The three runs of 2026-12-20 before the tolerance change, each
in a fresh clone on the same kind of machine, took 46.5 (17:19), 44.3
(18:48) and 46.2 (19:37) minutes of wall time and 264 to 270 minutes of
user CPU, with ripple starting 13.3 minutes in.
