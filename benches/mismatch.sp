silver-tally mismatch: four conversions with mismatch drawn in every device
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/mismatch.spice

* mismatch is drawn when the run asks for samples
.param MC_MM_SWITCH=1

* supply
vsupply vdd_src 0 {vdd}
.include $ROOT/benches/package.spice
* The weights are set by initial conditions, so the run starts with the rail
* already charged; from a discharged rail the stored cells fought their own
* supply and the first step failed at ff_hot.
.ic v(vdd)={vdd} v(vdd_pkg)={vdd}

.option reltol=1e-3
* solver and tolerances as in the mac bench
.options klu xtrtol=4 bypass=1 vntol=1e-5 abstol=1e-11
.control
set num_threads=1
.include $ROOT/build/cases/mismatch.control.spice
.endc
.end
