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

Results
-------

Runs of 2026-12-20 (`signoff sim signoff/crossed/crossed.toml BENCHES --corner ...` and
`signoff sim signoff/crossed/comparator.toml decision --corner ...`), schematic of
shift_add and the front end, extracted comparator, except the three rows
that name the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_hv
     - ss_hot_lv
     - ff_hot_lv
     - ff_cold_hv
     - ss_cold_lowcap
     - ff_hot_highcap
   * - shift_add_residue, residue_mac
     - 0.06
     - 0.16
     - 0.15
     - 0.11
     - 0.09
     - 0.17
   * - shift_add_residue, dac_error_low_mac
     - 0.65
     - -0.25
     - -1.01
     - -0.32
     - 0.17
     - -0.68
   * - shift_add_residue, dac_error_high_mac
     - -0.36
     - 0.15
     - 1.39
     - 0.68
     - 0.07
     - 1.06
   * - shift_add_residue on the extracted core, residue_mac (limit 1)
     - 0.38
     - 0.60
     - 0.84
     - 0.63
     - 0.49
     - 0.72
   * - the same, dac_error_low_mac (limit 2)
     - 0.83
     - -0.35
     - -1.76
     - -0.48
     - 0.15
     - -0.87
   * - the same, dac_error_high_mac (limit 2)
     - -1.03
     - -0.30
     - 1.09
     - 0.09
     - -0.83
     - 0.63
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
     - 0.70
     - -2.98
     - 0.01
     - 2.10
     - 0.24
     - 0.90
   * - rwl_droop, vrwl_droop_diff_mv (limit 2), first dummies
     - 1.45
     - 0.71
     - 2.45
     - 1.42
     - 1.41
     - 2.82
   * - rwl_droop, vrwl_droop_diff_mv (limit 2), dummies at L = 2 um, replica at 1.1 IBIAS
     - 0.56
     - 0.34
     - 0.61
     - 1.41
     - 0.27
     - 1.58
   * - rwl_droop, k_mv
     - 49.9
     - 47.8
     - 53.9
     - 57.1
     - 45.0
     - 58.1
   * - read_port, early_voltage_v
     - 30.6
     - 34.6
     - 34.3
     - 30.6
     - 29.8
     - 34.7
   * - read_port, stack_margin_mv at 0.55 V
     - 344
     - 290
     - 289
     - 342
     - 353
     - 280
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

vrwl_droop_pattern missed its 2 mV at ff_hot_lv and ff_hot_highcap, as it
did at the locked ff_hot corner: the dummy loads of the inactive rows drew
more of the boost's charge than a real row, and fast devices at 85 C widened
the gap. With the dummies shortened to L = 2 um and the replica at 1.1 IBIAS
(doc/failures/dummy_row_load.rst), rwl_droop was run again at the six
crossings (`signoff sim signoff/crossed/crossed.toml rwl_droop`, 13:05 on
2026-12-20) and the row holds at every one, 1.58 mV at most. The other
benches, and the other rwl_droop rows of the table, are from the first run
and were not run again after those changes. The three shift_add_residue rows on the extracted core (the project's own
extraction with distributed junction areas and merged fingers,
doc/failures/dummy_diffusion.rst) were run at the six crossings with
`signoff sim signoff/crossed/crossed.toml shift_add_residue` at 16:25 on
2026-12-20, and hold at every one; the closest is the DAC balance at
ff_hot_lv, -1.76 MAC units against 2. The early voltage is at least 30 V where the plan asks
for it (the fast and hot corners); at ss_cold_lowcap it is 29.8 V.
