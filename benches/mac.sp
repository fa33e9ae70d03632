silver-tally mac: sixteen patterns with weights set by initial conditions
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/mac.spice

* supply
vsupply vdd_src 0 {vdd}
.include $ROOT/benches/package.spice
* The weights are set by initial conditions, so the run starts with the rail
* already charged; from a discharged rail the stored cells fought their own
* supply and the first step failed at ff_hot.
.ic v(vdd)={vdd} v(vdd_pkg)={vdd}

.option reltol=1e-3
* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol sets it
* back. At 7 the comparator latch read a +8.5 mV residue as negative. At 4,
* with vntol 10 uV, abstol 10 pA and time steps of at most 1 ns, the whole mac
* and ripple decks at tt read the codes they read at 3, but for one decision
* on a zero residue each, at 15 % less CPU (doc/cpu_time.rst).
.options klu xtrtol=4 bypass=1 vntol=1e-5 abstol=1e-11
.control
set num_threads=1
.include $ROOT/build/cases/mac.control.spice
.endc
.end
