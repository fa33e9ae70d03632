Ripple read as a wrong decision at a loose truncation tolerance
===============================================================

After the ripple stimulus was mended, the ripple bench still read MAC = -24
(weights of -8 on rows 0, 3 and 13) as -8 at 20 mV and tt, against -6 quiet,
so supply_ripple read 2 LSB.

Cause. It was the simulation, not the circuit. A five-conversion copy of the
bench, saving the SUM nodes and the comparator's inner nodes, showed that the
last decision of the rippled conversion got +8.5 mV across the inputs (one
LSB) and still latched negative. DIP fell below DIN as it should, but SAP
fell first. The extracted comparator alone, with the same common mode
(1.265 V) and the same 20 mV ripple at four phases, decides within 0.2 mV
(search by bisection, `signoff sim` at tt). The whole-circuit decks ran with
`xtrtol=7`, and at that truncation tolerance the latch's regeneration was
integrated with steps too coarse to keep the input's sign.

Two conversions of the same pattern (quiet, then 20 mV at 180 degrees), run
at tt with `signoff sim` on 2026-12-20 while other simulations shared the
machine:

.. list-table::
   :header-rows: 1

   * - Setting
     - Quiet code
     - Rippled code
     - Wall time
   * - reltol 1e-3, xtrtol 7
     - -6
     - -8 (b0 wrong)
     - 194 s
   * - reltol 1e-3, xtrtol 4
     - -6
     - -7
     - 200 s
   * - reltol 1e-3, xtrtol 3
     - -6
     - -6
     - 184 to 222 s
   * - reltol 1e-3, xtrtol 3, bypass
     - -6
     - -7
     - 155 s (184 s for xtrtol 3 alone, run beside it)
   * - reltol 1e-3, xtrtol 2
     - -7
     - -6
     - 239 s
   * - reltol 1e-3, xtrtol 1 (ngspice's XSPICE default)
     - -7
     - -7
     - 276 s
   * - reltol 1e-4, xtrtol 7
     - -7
     - -7
     - 329 s

MAC = -24 is a multiple of four, so its residue before b1 is zero and -6 and
-7 are both right. Only the b0 decision of the first row is wrong.

Fix. The decks of the whole circuit with sar_ctrl in d_cosim (main, mac,
ripple, mismatch) run at `xtrtol=3`, one step inside the last setting that
decided right, and with `bypass=1`, which took about a quarter off the
transient and kept the decision. The comparator itself is unchanged.

Later, the whole mac and ripple decks at tt were run at 4 (with vntol 10 uV,
abstol 10 pA and time steps of at most 1 ns) beside the same decks at 3. The
codes were the same but for one decision on a zero residue in each, and the
conversion above read -6 quiet and at both ripple levels. The decks now run
at 4, which takes about 15 % off each whole-circuit run and keeps the CI run
inside its time budget (doc/cpu_time.rst).
