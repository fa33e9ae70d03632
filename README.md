# silver-tally

silver-tally is the compute-in-memory read-out macro of an edge inference chip, on SKY130. It holds a 16-row by 4-column 8T SRAM slice with one signed 4-bit weight per row, takes a 16-bit binary activation vector and returns one 6-bit signed MAC code per conversion, code = floor(MAC / 4) with MAC = sum of a_i W_i from -128 to 112. The four column bitlines are added in the analog domain by binary-weighted capacitors (C, 2C, 4C, 8C), with the sign column's transfer switches driven the opposite way round, and a charge-sharing SAR whose DAC is charged from a replica bitline converts the sum. The code is therefore a ratio of two bitline swings and tracks process, supply and temperature.

```
 ACT[15:0] --> read_frontend --RWL[15:0], RWLR--> cim_array (16 x 4 data cells, 16 replica cells)
 WE WADDR WDATA ---------------------------------> (write decoder, write drivers)   <-- BUSY
                 RBL[3:0], RBLR --> shift_add (every capacitor of the five bitlines, the DAC and all plate switches) -- SUMP/SUMN --> comparator --> sar_ctrl --> CODE[5:0], DONE
                                     ^ PRE_N, RDEN, TRK, TRKB, RSTS, XFER, DP[4:0], DN[4:0], CLKC from sar_ctrl
```

A conversion takes nine cycles of a 50 MHz clock from the START edge to DONE. The datasheet, doc/datasheet.rst, describes the ports, the sequence and the operation. The comparator and shift_add are drawn in Magic (layout/), and both pass DRC and LVS; doc/layout_comparator.png and doc/layout_shift_add.png show them.

## Results

Unless a row says otherwise, the figures come from one run of `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-21 (00:58 to 01:26, 28.2 minutes on 8 cores, and 31.8 minutes for the run of 00:17 on the commit before the deck clean-up; the runs of 2026-12-20 before the d_cosim decks took their present tolerances took 44.3 to 46.5 minutes, doc/cpu_time.rst). In that run the whole-circuit benches simulate the comparator and shift_add from their extracted layouts, and every other block from its schematic (leaf cells from xschem with junction areas and estimated wire loads, blocks in SPICE, kit models). shift_add is simulated from the project's own extraction: Magic's, with the junction areas distributed over each net's terminals and the fingers of each switch merged into one instance (layout/extract_shift_add.tcl, scripts/merge_parallel.py, doc/failures/dummy_diffusion.rst).

| Row of the specification | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| write_hold: pattern and complement written at 1.7 V and held | 0 bits | 0 | all five at 1.7 V | met |
| main_typical: whole circuit from power-up, writes, four conversions | 1 LSB | 1 | tt | met |
| main_corners: the same at every corner | 1 LSB | 1 | all five | met |
| mac_patterns: sixteen patterns, extracted core | 1 LSB | 1 | tt, ss_cold, ff_hot | met |
| conversion_time: START edge to DONE, sar_ctrl as transistors, extracted core | 200 ns | 181.50 | ss_cold at -20 and 85 C | met |
| comparator_offset: sigma of 40 mismatch samples, extracted comparator | 3 mV | 1.53 | tt | met |
| supply_ripple: 20 mV at 25 MHz on VDD, code shift of eight patterns | 1 LSB | 1 (tt), 0 (ss_cold, ff_hot) | tt, ss_cold, ff_hot | met |
| supply_ripple_50mv (stretch): 50 mV | 1 LSB | 1 (tt), 0 (ss_cold, ff_hot) | tt, ss_cold, ff_hot | met (printed, gates nothing) |
| energy: one conversion on its worst pattern, sar_ctrl as transistors | 20 pJ | 31.5 (25.3 on the schematic, CI run of 13:10) | tt | missed, pending |
| lsb_at_comparator: last DAC step on all-rows-on and all-rows-off patterns | at least 6 mV | 6.87 (ss_cold), 8.61 (tt), 10.53 (ff_hot) | tt, ss_cold, ff_hot | met |
| read_stack_saturation: Vds less Vdsat of the replica read port at the end of the window | at least 0 mV | 615 | ss_cold | met |
| model_agreement, model_inl (stretch) | 1 LSB, 0.5 LSB | not built | | pending |
| logic_bench, flow_routing, flow_setup, flow_hold | | not built | | pending |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 | | met |

Rows of our own, from the same run:

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| read_stack_saturation_ff_hot | at least 0 mV | 213 | ff_hot | met |
| column_gain: charge per on cell of a column capacitor against b4 from the replica, signed | -1.25 to 1.25 % | 3.63 (tt), 3.57 (ss_cold), 3.54 (ff_hot) | tt, ss_cold, ff_hot | missed, pending |
| sum_residue: SUMP less SUMN after XFER at MAC = 0, in MAC units | -1 to 1 | 0.29 (ff_hot), 0.25 (tt), 0.21 (ss_cold) | tt, ss_cold, ff_hot | met |
| sum_residue_main: the same on main | -1 to 1 | 0.31 (fs_hot) | all five | met |
| transfer_residue_block: shift_add alone at MAC = 0, extracted core | -1 to 1 | 0.86 (fs_hot) | all five | met |
| transfer_dac_balance, _high: the columns against the DAC at MAC = -128 and 112, extracted core | -2 to 2 | -1.46 (fs_hot), -1.32 (ss_cold) | all five | met |
| transfer_interlock, _rsts: shift_add alone at MAC = 112 with XFER 2 ns ahead of TRKB and RSTS, and with RSTS 10 ns late, against the normal order, extracted core | -1 to 1 MAC | -0.09 (ss_cold), -0.12 (ff_hot) | tt, ss_cold, ff_hot | met |
| reset_recovery_code, _done: whole circuit, START again at cycle 5, RST_N low at cycle 5 of the next conversion, then two more conversions | 1 LSB, 0 wrong DONE samples | 1 (MAC = 112 reads 27), 0 | tt, ss_cold, ff_hot | met |
| read_current_mismatch: one data cell against another, sigma of 40 samples | 3 % | 1.49 | tt | met |
| latency_code: code of the timed conversion | 1 LSB | 0 | ss_cold at -20 and 85 C | met |
| vrwl_droop: V_RWL below its settled value in the second of two windows | 10 mV | 2.76 (ff_hot) | ss_cold, tt, ff_hot | met |
| vrwl_droop_pattern: droop with all rows against one row active | 2 mV | 1.80 (ff_hot) | ss_cold, tt, ff_hot | met |
| write_with_busy: write on the START edge taken, during BUSY ignored | 0 | 0 | tt, ss_cold, ff_hot | met |
| sar_ctrl_order, sar_ctrl_code: handover order and code assembly | 1 | 1 | tt | met |
| tgate_tracking: bottom plate of 20 units, 5 ns after a 0.1 V step | 2 mV | 1.25 | ss_cold | met |

The drawn blocks, from the same run:

| Configuration | Checks | Row | Figure | Status |
|---|---|---|---|---|
| signoff/comparator.toml | DRC, LVS, extraction | decision_time: CLKC to a decision with 1 mV in, extracted | 2.39 ns (worst corner), limit 5 ns | SIGNOFF PASS |
| signoff/shift_add.toml | DRC, LVS, extraction, the planted layout slip caught by LVS | residue, transfer_dac_balance, transfer_dac_balance_high on the extracted core | 0.86 (fs_hot), -1.46 (fs_hot), -1.32 (ss_cold) MAC units, limits 1, 2 and 2 | SIGNOFF PASS |

In Magic's netlist as the sign-off writes it, one shorted dummy switch on each pad bitline carries the bitline's whole diffusion while the other terminals keep their own, which made the pad bitlines about 2 % heavy and missed those three rows (1.09, -2.78 and -2.27 MAC units). Both configurations therefore name the project's own extraction of the core as its extracted netlist, with distributed junction areas; signoff checks that it matches the schematic and holds at least half of Magic's capacitance (the two hold the same 3,206 fF of wiring).

The planted fault in signoff/silver_tally.toml (the sign column's transfer switches driven like the others, planted in the schematic and in the layout alike, since the benches simulate the drawn core) was caught by transfer_dac_balance, and the one in signoff/shift_add.toml by LVS. The crossed corners (doc/crossed_corners.rst), the energy breakdown (doc/energy.rst) and the CPU time of every bench (doc/cpu_time.rst) each name their own runs.

The whole conversion with mismatch in every device (`make mismatch`, ten seeds of four patterns at tt, run from 18:20 to 18:48 on 2026-12-20 with the extracted comparator and shift_add, not part of CI) reads every code within 1 LSB of the ideal one (doc/mismatch.rst).

The eight-phase ripple sweep (`make ripple-sweep`: each of the ripple bench's eight patterns quiet and at eight phases of 20 mV, at tt, ss_cold and ff_hot, run from 22:58 on 2026-12-20 to 00:01 on 2026-12-21 with the extracted comparator and shift_add, not part of CI) moved no code by more than 1 LSB, and every code that moved belongs to a MAC on a multiple of 4 (doc/ripple_sweep.rst).

What is not met or not built yet stands in signoff/pending, each row with its reason.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and CI prints that list at the end of every run.

## Running it

On a fresh machine of this kind, from a clone:

```
bash .ci/run                                  # the main job: build, tests, signoff run on every configuration
make test                                     # the tests alone
```

While designing, one bench runs at one corner with `signoff sim signoff/silver_tally.toml BENCH --corner tt`. `make crossed` runs the short block benches at the crossed corners, `make mismatch` the whole conversion over ten mismatch seeds, and `make ripple-sweep` the eight-phase ripple sweep; none of them is part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | blocks above the leaves and the top, hand-written SPICE |
| rtl/ | sar_ctrl in SystemVerilog |
| benches/ | ngspice decks, one a bench |
| layout/ | Magic scripts that draw the comparator and shift_add, and the project's own extraction of shift_add |
| scripts/ | stimulus generation, measurement scripts, the gate-netlist converter, the merging of the extracted core's fingers, the layout pictures |
| tests/ | pytest tests, the logic's Icarus tests, pattern files in tests/cases |
| signoff/ | the sign-off configurations, the locked limits, the pending list, and the crossed corners (run outside CI) |
| doc/ | datasheet, design review, design notes |
