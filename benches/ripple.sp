silver-tally ripple: eight patterns quiet and with 20 mV and 50 mV of 25 MHz ripple on VDD
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/ripple.spice

* ripple source
* Amplitude and phase step between conversions, 7 ns before each START:
* every pattern runs quiet, then at 20 mV and 50 mV peak to peak, and the
* four patterns of a set see the four phases.
bsupply vdd_src 0 v = {vdd} + v(ripple_pp)/2 * sin(2*3.14159265*25e6*time + v(ripple_phase)*3.14159265/180)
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
.include $ROOT/build/cases/ripple.control.spice
.endc
.end
