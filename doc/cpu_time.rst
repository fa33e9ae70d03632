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

The figures of the last fresh-clone CI run stand here once that run has been
made (see signoff/pending, row ci_time).
