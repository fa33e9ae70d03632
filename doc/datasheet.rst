silver-tally datasheet
======================

silver-tally is a compute-in-memory read-out macro on SKY130. It stores sixteen
signed 4-bit weights, one per row of a 16 x 4 array of 8T cells, and returns the
top six bits of the signed multiply-accumulate of those weights with a 16-bit
binary activation vector:

   MAC = sum over rows of a_i W_i,  W_i = -8 w3 + 4 w2 + 2 w1 + w0,  CODE = floor(MAC / 4)

MAC spans -128 to 112, so CODE spans -32 to 28 in 6-bit two's complement. One
conversion takes nine cycles of a 50 MHz clock.

Operation
---------

Each column's read bitline is precharged to VREF and then discharged for one
20 ns window by the read ports of the rows whose activation and weight bit are
both 1. Every on cell sinks about the same current, so column j falls by k c_j,
where c_j counts those rows. A replica column with all sixteen cells on falls by
16 k in the same window.

Each bitline carries 32 capacitor units of cap_mim_m3_1. Columns 0 to 3 track
their bitlines on 4, 8, 16 and 32 units (C, 2C, 4C, 8C) with the top plates on
VREF, and the rest of each bitline's 32 units are pads whose top plates are
switched the same way. After the window the top plates open first, then the
bottom plates, and every bitline returns to VREF. The columns are then joined
across the SUM nodes: columns 0 to 2 with their top plate on SUMP, the sign
column the other way round, so the differential charge is proportional to
c0 + 2 c1 + 4 c2 - 8 c3 without a subtraction circuit. The DAC capacitors (16,
8, 4, 2 and 1 units) tracked the replica bitline, so each carries 64, 32, 16, 8
or 4 MAC units of the same k. A StrongARM comparator takes the sign, and each
DAC capacitor is then joined in the orientation that moves the residue toward
zero. The code is a ratio of two bitline swings, so IBIAS, V_RWL, the window
length and the bitline capacitance drop out as long as they are the same on
the five bitlines.

Every capacitor and every switch that touches a plate sits in one drawn core,
shift_add, which also holds the DAC's track and orientation switches, so the
five bitlines match after extraction. Each bitline has a slice of 32 units in
it, split into parts of 1, 1, 2, 4, 8 and 16 units as the DAC is, with each
part's switches right below and above its own columns. The comparator is drawn too. The
whole-circuit benches simulate both from their extracted layouts (shift_add
from the project's own extraction, with the fingers of each switch merged,
doc/failures/dummy_diffusion.rst); the remaining blocks are simulated from
their schematics.

The wordline voltage V_RWL comes from a source follower biased by a replica of
the read port, fed with 1.1 times IBIAS, so an on cell draws about 1.1 IBIAS
in the window. Its follower runs at sixteen times IBIAS from START until the
window closes. Inactive rows switch a dummy load sized so that every pattern
draws the same charge from V_RWL (a shorter gate than the read port's,
because a port in saturation shows only part of its gate).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V, shared with switching logic
   * - VREF
     - reference
     - 1.4 V from outside: precharge, top plates and SUM reset
   * - IBIAS
     - bias
     - 1.5 uA drawn out of the pin by the chip's bias generator
   * - CLK
     - input
     - 50 MHz
   * - RST_N
     - input
     - asynchronous reset, active low, held low until VDD is up
   * - START
     - input
     - sampled on a rising CLK edge, ignored while BUSY is high
   * - ACT[15:0]
     - input
     - activation of rows 0 to 15, latched on the START edge
   * - WE, WADDR[3:0]
     - input
     - write request and row, sampled on a rising edge together with BUSY
   * - WDATA[3:0]
     - input
     - weight bits w0 to w3, sampled on the falling edge of the write cycle
   * - CODE[5:0]
     - output
     - signed code, valid with DONE
   * - DONE
     - output
     - high from cycle 9 until the next START is taken
   * - BUSY
     - output
     - high from the START edge to the falling edge of cycle 9

Sequence
--------

.. list-table::
   :header-rows: 1

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0
     - START taken if idle, BUSY, precharge on, follower bias boosted
     - wordlines of active rows and the replica rise to V_RWL
   * - 1
     - precharge released, the window opens
     -
   * - 2
     - wordlines fall (window closes), top plates open about 1 ns later
     - bottom plates and SUM reset open, bitlines return to VREF
   * - 3
     - columns joined across SUMP and SUMN
     - sign decision d0
   * - 4 to 8
     - DAC capacitor 16, 8, 4, 2, 1 units joined by the last decision
     - decisions d1 to d5
   * - 9
     - CODE = {~d0, d1, d2, d3, d4, d5} and DONE, transfer and DAC switches open
     - tracking switches close, BUSY falls

A write takes one cycle with WE high. It is performed when BUSY was low on its
rising edge, so a write on the same edge as START is performed before the
window opens, and the conversion reads the new weight. A write on a later edge
of the conversion, including cycle 9, is ignored. The write wordline is open in
the low phase of CLK.

START while BUSY is high is ignored. RST_N low during a conversion opens the
transfer and DAC switches first and closes the tracking switches half a cycle
later, so that conversion gives no DONE and the next START converts
normally. For example, with every weight at 7 and every row active, a reset at
cycle 5 is followed by a conversion that reads 27 or 28 (MAC = 112 sits on a
code threshold), the same as an undisturbed one.

RST_N must be low while VDD comes up. The cycle counter cannot leave some of
its unused states on its own, so a macro that powers up without a reset gives
wrong codes until RST_N is pulsed.

Figures
-------

The measured figures, each with the run that made it and whether it came from
the schematic or an extracted layout, are in the results table of the
README. The whole-circuit figures come from the extracted comparator and
shift_add with every other block from its schematic.
