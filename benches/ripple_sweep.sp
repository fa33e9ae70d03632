silver-tally ripple sweep: eight patterns quiet and at eight phases of 20 mV of 25 MHz ripple on VDD
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/ripple_sweep.spice

* ripple source
* Amplitude and phase step between conversions, 7 ns before each START:
* every pattern runs quiet once, then at 20 mV peak to peak at each of the
* eight phases.
bsupply vdd_src 0 v = {vdd} + v(ripple_pp)/2 * sin(2*3.14159265*25e6*time + v(ripple_phase)*3.14159265/180)
.include $ROOT/benches/package.spice
* The weights are set by initial conditions, so the run starts with the rail
* already charged; from a discharged rail the stored cells fought their own
* supply and the first step failed at ff_hot.
.ic v(vdd)={vdd} v(vdd_pkg)={vdd}

* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol sets it
* back. At 7 the comparator latch read a +8.5 mV residue as negative. The
* sweep runs outside CI, so it keeps the tighter 3 and 0.5 ns steps where the
* CI decks take 4 and 1 ns (doc/cpu_time.rst).
.option reltol=1e-3
.options klu xtrtol=3 bypass=1
.control
set num_threads=1
.include $ROOT/build/cases/ripple_sweep.control.spice
.endc
.end
