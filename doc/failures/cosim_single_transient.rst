One d_cosim transient per ngspice process
=========================================

The mac and ripple decks were first written to run two and six transients in
one ngspice process, changing the weight set and ripple level with
alterparam and reset between them.

Cause. After a reset, the d_cosim instance of sar_ctrl reports "This VVP
simulation has already run and can not be reused" and drives nothing, so
every transient after the first converts nothing. No way round it was found
in ngspice 45.

Fix. mac and ripple first became command benches that ran one ngspice process
for each weight set and ripple level, one after another. They are now plain
decks again, one process for each corner: the first weight set is set by
initial conditions, the second is written through the write path inside the
same transient, and the ripple level steps between conversions
(scripts/stimulus.py), so no transient is ever reset.

A second fault of the same view showed in the first runs with the rail
decoupling: the Icarus shim printed "time reversal in Icarus Shim VPI" 3 to 29
times a run, about 9 ps after each falling clock edge and up to 46 ps after
cycle 2. ngspice steps back when it rejects a time point, after the Verilog
side has already advanced, and the shim reports any step back longer than one
Verilog tick (1 ps). signoff voids a run that prints an error. sar_ctrl's
timescale is now 1ns / 100ps, a tick well above those steps and far below
anything the 20 ns clock resolves.
