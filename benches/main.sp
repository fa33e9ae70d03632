silver-tally main: power-up, a weight set written through the write path, four conversions
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/main.spice

* supply ramps from zero
vsupply vdd_src 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/package.spice

.option reltol=1e-3
* solver and tolerances as in the mac bench
.options klu xtrtol=4 bypass=1 vntol=1e-5 abstol=1e-11
.control
set num_threads=1
.include $ROOT/build/cases/main.control.spice
.endc
.end
