# silver-tally

silver-tally is the compute-in-memory read-out macro of an edge inference chip, on SKY130. It holds a 16-row by 4-column 8T SRAM slice with one signed 4-bit weight per row, takes a 16-bit binary activation vector and returns one 6-bit signed MAC code per conversion, code = floor(MAC / 4) with MAC = sum of a_i W_i from -128 to 112. The four column bitlines are added in the analog domain by binary-weighted capacitors (C, 2C, 4C, 8C), with the sign column's transfer switches driven the opposite way round, and a charge-sharing SAR whose DAC is charged from a replica bitline converts the sum. The code is therefore a ratio of two bitline swings and tracks process, supply and temperature.

```
 ACT[15:0] --> read_frontend --RWL[15:0], RWLR--> cim_array (16 x 4 data cells, 16 replica cells)
 WE WADDR WDATA ---------------------------------> (write decoder, write drivers)   <-- BUSY
                 RBL[3:0] --> shift_add (every capacitor of the five bitlines) --+-- SUMP/SUMN --> comparator --> sar_ctrl --> CODE[5:0], DONE
                 RBLR ------> cdac (DAC track and orientation switches) ---------+
                               ^ PRE_N, RDEN, TRK, TRKB, RSTS, XFER, DP[4:0], DN[4:0], CLKC from sar_ctrl
```

A conversion takes nine cycles of a 50 MHz clock from the START edge to DONE. The datasheet, doc/datasheet.rst, describes the ports, the sequence and the operation.

## Results

Every figure below is from the schematic (leaf cells from xschem with junction areas and estimated wire loads, blocks in SPICE, kit models). No block is drawn yet, so none comes from an extracted layout. Unless a row says otherwise, the figures come from one run of `bash .ci/run` in a fresh clone on 2026-12-19 (23:34 to 01:08, 93 minutes on 8 cores). mac and ripple failed at ff_hot in that run (the run started with the rail discharged, see doc/failures/ff_hot_start.rst); their ff_hot figures come from `signoff sim signoff/silver_tally.toml mac|ripple --corner ff_hot` runs after the fix, on the same day.

| Row of the specification | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| write_hold: pattern and complement written at 1.7 V and held | 0 bits | 0 | all five at 1.7 V | met |
| main_typical: whole circuit from power-up, writes, four conversions | 1 LSB | 1 | tt | met |
| main_corners: the same at every corner | 1 LSB | 2 at fs_hot, 1 elsewhere | all five | missed, pending |
| mac_patterns: sixteen patterns | 1 LSB | 1 | tt, ss_cold, ff_hot | met |
| conversion_time: START edge to DONE, sar_ctrl as transistors | 200 ns | 180.45 | ss_cold at -20 and 85 C | met |
| comparator_offset: sigma of 40 mismatch samples | 3 mV | 1.49 | tt | met on the schematic |
| supply_ripple: 20 mV at 25 MHz on VDD, code shift of eight patterns | 1 LSB | 0 | tt, ss_cold, ff_hot | met |
| supply_ripple_50mv (stretch): 50 mV | 1 LSB | 1 (ss_cold), 0 (tt, ff_hot) | tt, ss_cold, ff_hot | met |
| energy: one conversion on its worst pattern, sar_ctrl as transistors | 20 pJ | 28.0 | tt | missed, pending |
| lsb_at_comparator: last DAC step on all-rows-on patterns | at least 6 mV | 6.39 (ss_cold), 8.02 (tt), 9.96 (ff_hot) | tt, ss_cold, ff_hot | met |
| read_stack_saturation: Vds less Vdsat of the replica read port at the end of the window | at least 0 mV | 645 | ss_cold | met |
| model_agreement, model_inl (stretch) | 1 LSB, 0.5 LSB | not built | | pending |
| logic_bench, flow_routing, flow_setup, flow_hold | | not built | | pending |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 | | met |

Rows of our own, from the same runs:

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| read_stack_saturation_ff_hot | at least 0 mV | 249 | ff_hot | met |
| column_gain: drop per on cell of a column against the replica | 1.25 % | 2.15 (ss_cold), 0.46 (tt), 0.50 (ff_hot) | tt, ss_cold, ff_hot | missed, pending |
| latency_code: code of the timed conversion | 1 LSB | 1 | ss_cold at -20 and 85 C | met |
| vrwl_droop: V_RWL below its settled value in the second of two windows | 10 mV | 1.32 | ss_cold, tt, ff_hot | met |
| vrwl_droop_pattern: droop with all rows against one row active | 2 mV | 2.82 (ff_hot) | ss_cold, tt, ff_hot | missed, pending |
| write_with_busy: write on the START edge taken, during BUSY ignored | 0 | 0 | tt, ss_cold, ff_hot | met |
| sar_ctrl_order, sar_ctrl_code: handover order and code assembly | 1 | 1 | tt | met |
| tgate_tracking: bottom plate of 20 units, 5 ns after a 0.1 V step | 2 mV | 0.015 | ss_cold | met |

What is not met or not built yet stands in signoff/pending, each row with its reason.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and CI prints that list at the end of every run.

## Running it

On a fresh machine of this kind, from a clone:

```
bash .ci/run                                  # the main job: build, tests, signoff run on every configuration
make test                                     # the tests alone
```

While designing, one bench runs at one corner with `signoff sim signoff/silver_tally.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | blocks above the leaves and the top, hand-written SPICE |
| rtl/ | sar_ctrl in SystemVerilog |
| benches/ | ngspice decks, one a bench |
| scripts/ | stimulus generation, measurement scripts, the gate-netlist converter |
| tests/ | pytest tests, the logic's Icarus tests, pattern files in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
