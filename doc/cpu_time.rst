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

A truncation tolerance of 4 in place of 3 would take about a tenth off a
d_cosim deck: a two-conversion copy of the mac deck at tt, run in turn with
each setting (two runs each, whole-process figures, 2026-12-20), took a
median of 187 s of CPU at 4 against 208 s at 3 (ratio 0.90, from 0.84 to 0.96). It was not
taken: 4 is one step from the 7 that decided wrong, and the margin of the
comparator's decisions is worth more than the four minutes it would save
the ripple runs.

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

Three runs of `bash .ci/run`, each in a fresh clone with an empty HOME and
nothing else on the machine, on 2026-12-20, the first three with the drawn
shift_add in every bench. The decks of the first two were the same: the
second commit changed only the planted sign-column fault and the docs.

- 17:19 to 18:06: 46.5 minutes of wall time and 269 minutes of user CPU.
  SIGNOFF PASS for the comparator and for shift_add, SIGNOFF FAIL for
  silver_tally: every row that failed was on the pending list, but the
  planted sign-column fault was not caught, because it was planted in the
  schematic alone while the benches had come to simulate the drawn core. It
  is now planted in the schematic and the layout alike.
- 18:48 to 19:33: 44.3 minutes of wall time and 264 minutes of user CPU,
  exit 0. SIGNOFF PASS for the comparator and for shift_add, SIGNOFF OPEN
  for silver_tally, with the fault caught.
- 19:37 to 20:23, on the commit that writes the extracted core's capacitors
  in one order (below): 46.2 minutes of wall time and 270 minutes of user
  CPU, exit 0, with the same three verdicts and both faults caught. At most
  eight ngspice processes, the largest 2.13 GB, all together at most
  14.0 GB.

In the first two, at most eight ngspice processes ran at once (sampled every 10 s),
the largest process held 2.13 GB (the energy deck, with sar_ctrl as
transistors), every other whole-circuit process about 1.67 GB, and all
ngspice processes together at most 13.8 and 14.3 GB. Building, the tests,
signoff/comparator.toml and signoff/shift_add.toml together took
1.5 minutes, so the spec check of silver_tally started 1.5 minutes in. The
figures of the two runs differ slightly (for example energy 31.514 against
31.512 pJ, the ss_cold stack margin 612.9 against 613.0 mV, and the 50 mV
ripple at ss_cold 0 against 1 LSB), although the decks are the same. The
cause is the extraction: Magic writes the wiring capacitors of the same
layout in another order on every run, and the order moves the simulator's
rounding. The two runs' netlists hold the same devices and the same
capacitors, in another order. scripts/merge_parallel.py now writes the
capacitors sorted by their nets, and two extractions of the layout then give
the same netlist byte for byte. The table is the run of 18:48.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of its runs, summed
     - Longest run
     - Started, ended (minutes into the run)
   * - ripple
     - 3
     - 90.5 min
     - 30.5 min
     - 13.3, 43.7
   * - mac
     - 3
     - 73.6 min
     - 24.8 min
     - 5.8, 32.1
   * - main
     - 5
     - 44.7 min
     - 9.4 min
     - 1.4, 15.1
   * - write_hold
     - 5
     - 24.3 min
     - 6.2 min
     - 1.3, 7.5
   * - rwl_droop
     - 3
     - 10.0 min
     - 3.4 min
     - 16.9, 23.8
   * - latency
     - 2
     - 6.1 min
     - 3.1 min
     - 9.9, 13.1
   * - energy
     - 1
     - 5.9 min
     - 5.9 min
     - 14.6, 20.5
   * - offset
     - 40
     - 3.0 min
     - 0.1 min
     - 10.7, 13.3
   * - shift_add_residue, write_busy, read_port_mismatch, sar_ctrl_check, tgate_track
     - 50
     - 3.7 min
     - 0.6 min
     - 15.1, 24.8

signoff starts the runs in an order of its own, which follows the
specification's rows: write_hold, main, mac, latency and offset, then
ripple. The three ripple runs, the longest, start once main's first three
runs and latency have ended, 11 to 12 minutes into the spec check, and run
alone on three cores once mac has ended (32 minutes in). Their length (30.5
minutes in the second run, 33.3 in the first) decides whether the whole run
ends under 45 minutes: one of the three runs did, two did not. The
run before these two (13:10 to 13:58, 47.7 minutes, 277 CPU-minutes,
schematic of shift_add in the benches) started the spec check 4.8 minutes
in, because signoff/shift_add.toml simulated Magic's netlist of one device a
finger; the merged extraction took that configuration from two and a half
minutes to half a minute. The ripple bench's 24 conversions and a write
cannot be shared with mac, because benches share no results.
