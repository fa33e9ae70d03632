Ripple phase sweep
==================

Each of the ripple bench's patterns converts once on a quiet supply and then
once at each of 8 phases (0, 45, 90, 135, 180, 225, 270 and 315 degrees) of
20 mV peak to peak of 25 MHz ripple on VDD, behind the package's resistance
and inductance, in one transient a corner. The first weight set is loaded by
initial conditions and the second is written through the write path. The
ripple's amplitude and phase step 7 ns ahead of each START, after the previous
code has been sampled. Each entry below is the rippled code less the quiet
code of the same pattern, in LSB, and the supply_ripple row allows 1 LSB.

The phase is that of the ripple source. A conversion slot lasts 5 ripple
periods, so every conversion of a weight set meets a given phase at the same
point of its own cycle. At the START edge the ripple source stands at the
listed phase plus 270 degrees in weight set A and plus 90 degrees in weight
set B.

The comparator and shift_add are simulated from their extracted layouts, every
other block from its schematic.

Run: ``make ripple-sweep`` from 2026-12-20 22:58 to 2026-12-21 00:01, at tt, ss_cold and ff_hot, through a configuration that included signoff/silver_tally.toml and added this bench before its entry was in that file (``signoff sim signoff/wip_sweep.toml ripple_sweep --corner tt,ss_cold,ff_hot -j 3``).

tt
--

.. list-table::
   :header-rows: 1

   * - set
     - MAC
     - ideal code
     - quiet code
     - 0 deg
     - 45 deg
     - 90 deg
     - 135 deg
     - 180 deg
     - 225 deg
     - 270 deg
     - 315 deg
   * - A
     - -8
     - -2
     - -3
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - 28
     - 7
     - 6
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - 11
     - 2
     - 2
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - -13
     - -4
     - -4
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -128
     - -32
     - -32
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -64
     - -16
     - -16
     - -1
     - -1
     - -1
     - +0
     - +0
     - +0
     - +0
     - -1
   * - B
     - -24
     - -6
     - -6
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -120
     - -30
     - -30
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - set
     - MAC
     - ideal code
     - quiet code
     - 0 deg
     - 45 deg
     - 90 deg
     - 135 deg
     - 180 deg
     - 225 deg
     - 270 deg
     - 315 deg
   * - A
     - -8
     - -2
     - -3
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - 28
     - 7
     - 6
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - 11
     - 2
     - 2
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - -13
     - -4
     - -4
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -128
     - -32
     - -32
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -64
     - -16
     - -16
     - -1
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -24
     - -6
     - -6
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -120
     - -30
     - -30
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0

ff_hot
------

.. list-table::
   :header-rows: 1

   * - set
     - MAC
     - ideal code
     - quiet code
     - 0 deg
     - 45 deg
     - 90 deg
     - 135 deg
     - 180 deg
     - 225 deg
     - 270 deg
     - 315 deg
   * - A
     - -8
     - -2
     - -3
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - 28
     - 7
     - 6
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - 11
     - 2
     - 2
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - A
     - -13
     - -4
     - -4
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -128
     - -32
     - -32
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
   * - B
     - -64
     - -16
     - -17
     - +0
     - +0
     - +0
     - +0
     - +0
     - +1
     - +0
     - +0
   * - B
     - -24
     - -6
     - -6
     - -1
     - -1
     - -1
     - +0
     - +0
     - +0
     - +0
     - -1
   * - B
     - -120
     - -30
     - -30
     - -1
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0
     - +0

Verdict
-------

No shift exceeded 1 LSB at tt, ss_cold and ff_hot. The largest was 1 LSB.

Every pattern whose code moved (MAC = -120, -64 and -24) has a MAC that is a
multiple of 4, so its residue sits on the last decision's threshold and either
neighbouring code is within the specification.

This page is written by scripts/ripple_sweep_record.py from the run above.
