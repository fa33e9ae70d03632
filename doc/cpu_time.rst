CPU time of the benches
=======================

Every whole-circuit deck runs one ngspice process for each corner, saves
only the vectors its measures read, and runs at reltol 1e-3. signoff runs at
most eight ngspice processes at once on an 8-core machine, one thread each.

Where the time goes
-------------------

A whole-circuit process holds about 2,300 kit transistors and 10,000
equations. About three quarters of its CPU goes to evaluating the devices.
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

One run of `bash .ci/run` in a fresh clone with an empty HOME on
2026-12-20 (07:40 to 08:29) took 49.2 minutes of wall time and 266 minutes of
user CPU, against the 45 minutes allowed. Its largest process held 2.23 GB
(the energy deck, with sar_ctrl as transistors). Another simulation of one
or two ngspice processes shared the machine for most of that run, so the
wall time is slightly high. Building and the tests took under two minutes,
signoff/comparator.toml half a minute, signoff/shift_add.toml about four
minutes, and the spec check of signoff/silver_tally.toml 44.8 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of its runs, summed
     - Longest run
   * - ripple
     - 3
     - 94.3 min
     - 32.0 min
   * - mac
     - 3
     - 71.9 min
     - 24.5 min
   * - write_hold
     - 5
     - 46.4 min
     - 12.1 min
   * - main
     - 5
     - 42.5 min
     - 9.3 min
   * - rwl_droop
     - 3
     - 17.4 min
     - 6.1 min
   * - energy
     - 1
     - 6.1 min
     - 6.1 min
   * - latency
     - 2
     - 5.7 min
     - 3.0 min
   * - offset
     - 40
     - 2.3 min
     - 0.1 min
   * - write_busy, shift_add_residue, sar_ctrl_check, read_port_mismatch, tgate_track
     - 50
     - 3.5 min
     - 0.6 min

signoff starts the runs in the order of the specification's rows, so the
three ripple runs, the longest, start about 15 minutes in, behind write_hold,
main, mac, latency and offset, and end the spec check. Their 32 minutes and
the 266 CPU-minutes on eight cores are what keep the run above 45 minutes.
The ripple bench's 24 conversions and a write cannot be shared with mac,
because benches share no results. The ripple re-run after the stimulus fix
(three corners with `signoff sim -j 3`, 08:31 to 09:01) took 29.3 minutes and
86 CPU-minutes.
