silver-tally main: power-up, a weight set written through the write path, four conversions
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/main.spice

* supply ramps from zero, through the package's resistance and inductance
vsupply vdd_ramp 0 pwl(0 0 50n {vdd})
rsupply vdd_ramp vdd_pkg 0.5
lsupply vdd_pkg vdd 0.5n
* decoupling of the shared rail on the chip, with its series resistance
cdecap vdd vdd_esr 200p
resr vdd_esr 0 1

.option reltol=1e-3
* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol sets it
* back. At 7 the comparator latch read a +8.5 mV residue as negative. At 4,
* with vntol 10 uV, abstol 10 pA and time steps of at most 1 ns, the whole mac
* and ripple decks at tt read the codes they read at 3, but for one decision
* on a zero residue each, at 15 % less CPU (doc/cpu_time.rst).
.options klu xtrtol=4 bypass=1 vntol=1e-5 abstol=1e-11
.control
set num_threads=1
.include $ROOT/build/cases/main.control.spice
.endc
.end
