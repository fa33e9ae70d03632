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

RESULTS_TABLE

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
