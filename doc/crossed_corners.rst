Crossed corners
===============

The five corners of the specification pair slow with cold and low supply and
fast with hot and high supply. Each block's shortest bench was also run once
at the crossings that the ranges allow, outside CI, with
`make crossed`. The corners are in signoff/crossed/corners.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - res, cap
   * - ss_cold_hv
     - ss
     - 1.9 V
     - -20 C
     - high
   * - ss_hot_lv
     - ss
     - 1.7 V
     - 85 C
     - high
   * - ff_hot_lv
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ff_cold_hv
     - ff
     - 1.9 V
     - -20 C
     - low
   * - ss_cold_lowcap
     - ss
     - 1.7 V
     - -20 C
     - low
   * - ff_hot_highcap
     - ff
     - 1.9 V
     - 85 C
     - high

What failed
-----------

shift_add_residue at ff_hot_lv read -2.36 MAC units at MAC = 0, and the
columns against the DAC read -2.35 and +5.39 MAC units at the two ends
(`signoff sim signoff/crossed/crossed.toml shift_add_residue --corner
ff_hot_lv` on 2026-12-20). Fast lvt PMOS at 85 C with only 1.7 V on their
gates leaked the plates toward the discharged bitlines through the open
bottom-plate switches. shift_add now returns every bitline to VREF once the
bottom plates are off it (doc/failures/transfer_offset.rst), and the same run
then gave 0.15, -1.01 and 1.39. The case is kept as a row: the three
shift_add_residue rows run at the five corners in CI, and ff_hot_lv stays in
this record.

vrwl_droop_pattern missed its 2 mV at ff_hot_lv and ff_hot_highcap (2.45 and
2.82 mV), as it did at the locked ff_hot corner. The dummy loads of the
inactive rows drew more of the boost's charge than a real row, and fast
devices at 85 C widened the gap. The dummies are now L = 2 um and the replica
runs at 1.1 IBIAS (doc/failures/dummy_row_load.rst), and the row holds at
every crossing below.

Results
-------

All of the following come from one run of `make crossed` on 2026-12-20
(22:26 to 22:34, 8.2 minutes with two processes at a time), with the
shift_add_skew bench run the same way at 22:40
(`signoff sim signoff/crossed/crossed.toml shift_add_skew --corner ...`).
shift_add and the comparator are simulated from their extracted layouts,
the other blocks from their schematics. Every row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_hv
     - ss_hot_lv
     - ff_hot_lv
     - ff_cold_hv
     - ss_cold_lowcap
     - ff_hot_highcap
   * - shift_add_residue, residue_mac (limit 1)
     - 0.38
     - 0.60
     - 0.84
     - 0.63
     - 0.49
     - 0.72
   * - shift_add_residue, dac_error_low_mac (limit 2)
     - 0.83
     - -0.35
     - -1.76
     - -0.48
     - 0.15
     - -0.87
   * - shift_add_residue, dac_error_high_mac (limit 2)
     - -1.03
     - -0.30
     - 1.09
     - 0.09
     - -0.83
     - 0.63
   * - shift_add_skew, skew_error_mac (limit 1)
     - -0.076
     - -0.074
     - 0.014
     - -0.049
     - -0.055
     - -0.041
   * - shift_add_skew, skew_error_rsts_mac (limit 1)
     - -0.124
     - -0.084
     - -0.087
     - -0.123
     - -0.082
     - -0.125
   * - tgate_track, track_error_mv (limit 2)
     - 0.057
     - 0.25
     - 0.00002
     - 0.00001
     - 0.24
     - 0.00005
   * - comparator decision_ns (limit 5)
     - 1.78
     - 3.09
     - 2.44
     - 1.42
     - 2.37
     - 1.86
   * - rwl_droop, vrwl_droop_mv (limit 10)
     - 1.14
     - -2.16
     - 0.86
     - 2.68
     - 0.57
     - 2.29
   * - rwl_droop, vrwl_droop_diff_mv (limit 2)
     - 0.56
     - 0.34
     - 0.61
     - 1.41
     - 0.27
     - 1.58
   * - rwl_droop, k_mv
     - 52.6
     - 50.6
     - 56.7
     - 59.6
     - 47.2
     - 60.8
   * - read_port, early_voltage_v
     - 31.1
     - 35.0
     - 34.6
     - 31.0
     - 30.3
     - 35.0
   * - read_port, stack_margin_mv at 0.55 V
     - 339
     - 282
     - 283
     - 337
     - 348
     - 273
   * - write_busy, write_busy_errors (limit 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sar_ctrl_check, order_ok and code_ok
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1

The closest to a limit are the DAC balance at ff_hot_lv (-1.76 MAC units
against 2) and the droop difference at ff_hot_highcap (1.58 mV against 2).
The early voltage is at least 30 V at every crossing, 30.3 V at
ss_cold_lowcap being the lowest.
