Design review of the plan
=========================

The plan of silver-tally was reviewed before design work started, and again
by a second reading of the plan and the specification. Every case below was
shown by hand with a concrete failing pattern. The table keeps the case, its
severity, what the design does about it and the test or run in this project
that covers it. Where the cover is not built yet, the row says so and the
item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - MAC = 112 at tt with TRK, TRKB, RSTS, RDEN and XFER all switching on
       one edge. XFER ahead of RSTS drains column charge into VREF (code 26
       for 28), and XFER ahead of TRKB ties bitlines to the SUM nodes.
     - serious
     - RDEN falls on the rising edge of cycle 2 and TRK about a nanosecond
       behind it, TRKB and RSTS open on its falling edge, and XFER closes on
       cycle 3 behind a NOR interlock in shift_add (XFER reaches the
       switches only while TRKB and RSTS are low). DONE comes on cycle 9.
     - latency bench at ss_cold at -20 C and 85 C (conversion_ns and its
       code); sar_ctrl's Icarus test checks the order of the outputs; the
       shift_add_skew bench runs MAC = 112 with XFER 2 ns ahead of TRKB and
       RSTS, and with RSTS 10 ns late, against the normal order
       (transfer_interlock and transfer_interlock_rsts, at most 1 MAC unit
       at tt, ss_cold and ff_hot on the extracted core). With the interlock
       taken out of a copy of the schematic, the bench read -3.28 and
       -26.5 MAC units at tt (run by hand on 2026-12-20).
   * - 2
     - ff_hot with c3 = 8. A cascode read port leaves the wordline device
       with an Early voltage of a few volts, worth 2.6 MAC units.
     - serious
     - Storage device at the bottom as a switch, wordline device on top as a
       long current source.
     - read_stack_saturation (mac.stack_margin_mv at ss_cold) and the same
       figure at ff_hot as a row of our own; the read_port bench at every
       corner; mac_patterns.
   * - 3
     - ss_cold, all sixteen rows on. Raising the wordlines pulls V_RWL down
       4 to 37 mV and the LSB falls below 6 mV.
     - serious
     - rwl_bias runs eight diode copies at eight times IBIAS from START until
       the window closes, inactive row drivers switch a matched dummy load,
       and C_par is part of the LSB budget.
     - lsb_at_comparator (mac.lsb_mv on the all-rows-on patterns at tt,
       ss_cold and ff_hot); the rwl_droop bench at ss_cold.
   * - 4
     - tt, every weight -1 and every row on. Cell current through the
       precharge devices and 29 ungated flops put a conversion at 21 to
       23 pJ.
     - serious
     - Half a cycle of wordline and precharge overlap, clock gating on the
       decision and code registers.
     - energy row at tt on that pattern, sar_ctrl as transistors.
   * - 5
     - Comparator offset at 3 mV sigma is 2 MAC units at the last decision;
       pads on VSS and unequal switch diffusion leave bitlines 1.7 to 3.4 %
       apart.
     - serious
     - Pads from the same unit with their bottom plate on the bitline, one
       dummy switch unit beside every pad unit so every bitline carries 32
       capacitor units and 32 switch units, a comparator sized for about
       1 mV sigma.
     - comparator_offset (40 mismatch samples, extracted comparator);
       column_gain_error_pct of the mac bench at tt, ss_cold and ff_hot on
       the extracted core, a row of our own; `make mismatch`, ten seeds of
       four whole conversions at tt (doc/mismatch.rst).
   * - 6
     - MAC = -128 on the extracted core with column 3 drawn and the DAC
       units left as a schematic.
     - moderate
     - Every capacitor of the five bitlines in one array inside shift_add.
     - mac_patterns on the extracted core; transfer_dac_balance and
       transfer_dac_balance_high on the extracted core at five corners.
   * - 7
     - ss_cold. Standard-threshold transmission gates leave a dead zone near
       0.9 V, so the DAC lags the columns by about 2 %.
     - moderate
     - Track switches of nfet_01v8_lvt and pfet_01v8_lvt.
     - tgate_track bench at ss_cold (worst on-resistance and settling error
       over 0.55 to 1.4 V).
   * - 8
     - A pattern in row 3 and its complement in row 4, or a checkerboard at
       sf_cold. The write wordline outlives the edge that launches the next
       row's data.
     - moderate
     - WADDR and WE taken on the rising edge, WDATA on the falling edge, the
       write drivers active only while the wordline is open, WE ignored
       while BUSY.
     - write_hold at all five corners with complements in adjacent rows.
       The logic bench case with WE during a conversion is not built yet
       (pending).
   * - 9
     - First conversion after power-up with replica cells that powered up
       at random.
     - moderate
     - replica_cell is the read port with its storage gate on VDD.
     - main bench from power-up with no initial conditions on the array.
   * - 10
     - START again at cycle 5, or a reset inside a conversion. XFER, DP and
       DN stay closed into the next window; an unresolved latch loads both
       DP and DN.
     - moderate
     - START ignored while BUSY; XFER, DP and DN open before TRK, TRKB and
       RSTS close, on reset too; one flop a decision with DP and DN from its
       two outputs.
     - sar_ctrl's Icarus reset test with RST_N at cycles 1, 3 and 6 and
       START while busy; the reset_recovery bench, the whole circuit with
       START again at cycle 5 of one conversion and RST_N low at cycle 5 of
       the next, then a new conversion (its code_error_lsb and reset_done_errors at tt, ss_cold
       and ff_hot).
   * - 11
     - The ripple bench as first planned needs 408 conversions, an hour on
       eight cores.
     - serious
     - Weights by initial conditions in mac and ripple, eight ripple
       patterns at four phases, the eight-phase sweep as a make target,
       reltol 1e-4 on decks that judge the SUM nodes.
     - CPU time of one conversion and CI's wall time, recorded in
       doc/cpu_time.rst; `make ripple-sweep`, every ripple pattern at eight
       phases at tt, ss_cold and ff_hot, recorded in doc/ripple_sweep.rst.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wordlines stay on for half a cycle after the top plates float, so
       RBL3, with no pads, collapses and its plate parasitics carry a
       pattern-dependent charge (c3 = 8 reads -18 for -16).
     - serious
     - RDEN falls first on cycle 2's rising edge and TRK follows through two
       delay cells inside sar_ctrl, so no bitline moves once its plates
       float. We did not keep the suggested order (RDEN just after TRK): with
       it, a whole-circuit run at tt showed the replica bitline falling
       113 mV in the nanosecond its wordline took to fall.
     - set B of the mac patterns holds column 3 alone at half scale
       (MAC = -64) and at every other scale up to -128.
   * - 2
     - ACT is neither latched nor held, so a vector replaced one cycle after
       START is integrated instead of the one presented.
     - moderate
     - read_frontend latches ACT while BUSY is high. The latch is
       transparent while idle, so it holds the vector of the START edge
       until the conversion ends.
     - the main bench moves ACT one cycle after the START edge of its second
       conversion (56 with the presented vector, 7 with the late one) and
       judges the code against the presented vector.
   * - 3
     - WE and START on one edge: the write is either performed or lost,
       depending on how BUSY is read.
     - moderate
     - cim_array samples WE together with BUSY on the rising edge. BUSY is
       still low on the START edge, so that write is performed and the
       conversion reads the new weight; a WE on cycle 9's rising edge sees
       BUSY high and is ignored.
     - the write_busy bench at tt, ss_cold and ff_hot (a write on the START
       edge is performed, one while BUSY is high is ignored, one after BUSY
       falls is performed).

Review of the first whole-circuit cut
-------------------------------------

The first cut and its first fresh-clone CI run were read against the
specification once more. The case numbers follow on from the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - fs_hot: main reads MAC = 0 as 1 and MAC = 112 as 30. When TRKB opens,
       CB3 keeps about half of its switches' charge, because RBL3 has no
       pads to take it, and that charge lands on SUMP at transfer.
     - serious
     - Pad top plates switched by TRK, so every bitline keeps the same
       capacitance after TRK, the bottom-plate PMOS at the lvt minimum, and
       every bitline back on VREF once its bottom plates are off it
       (doc/failures/transfer_offset.rst). The fresh-clone run of
       2026-12-20 read main within 1 LSB at all five corners.
     - sum_residue (mac, three corners) and sum_residue_main (main, five
       corners), each at most 1 MAC unit; transfer_residue_block and the
       two transfer_dac_balance rows of the shift_add_residue bench at five
       corners; main_corners.
   * - 13
     - ss_cold, set A with every row on: column_gain read 2.15 %, taken
       0.5 ns before the window's end, unsigned, and missing the replica's
       tail.
     - moderate
     - column_gain is now read on the capacitors once TRK has opened
       (cycle 2.5), signed, against b4 from the replica, with the bound on
       both sides; the bottom-plate PMOS is smaller (case 12).
     - column_gain at tt, ss_cold and ff_hot.
   * - 14
     - tt, worst pattern: 28.0 pJ against 20 pJ.
     - serious
     - The energy bench feeds every block from its own supply and prints
       each block's figure beside the total (doc/energy.rst).
     - energy at tt with the per-block figures.
   * - 15
     - ss_cold, every row off: V_RWL droops most there and lsb_mv was only
       taken on all-rows-on patterns.
     - moderate
     - lsb_mv is taken on the all-rows-off patterns too.
     - lsb_at_comparator at tt, ss_cold and ff_hot.
   * - 16
     - Every CI run: decks saved every node, eleven processes ran at once
       and the run took 78 minutes.
     - serious
     - Save lists in every deck, one process for each bench and corner,
       reltol 1e-3 on the whole-circuit decks after a comparison with
       1e-4. Each whole-circuit process still holds 1.6 to 2.5 GB, because
       the kit's device models are copied for every instance when the
       netlist is read (doc/cpu_time.rst).
     - doc/cpu_time.rst, from a fresh-clone run.
