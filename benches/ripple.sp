silver-tally ripple: eight patterns quiet and with 20 mV and 50 mV of 25 MHz ripple on VDD
.include $ROOT/spice/silver_tally.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/ripple.spice

* ripple source behind the package's resistance and inductance
* Amplitude and phase step between conversions, 7 ns before each START:
* every pattern runs quiet, then at 20 mV and 50 mV peak to peak, and the
* four patterns of a set see the four phases.
bsupply vdd_src 0 v = {vdd} + v(ripple_pp)/2 * sin(2*3.14159265*25e6*time + v(ripple_phase)*3.14159265/180)
rsupply vdd_src vdd_pkg 0.5
lsupply vdd_pkg vdd 0.5n
* decoupling of the shared rail on the chip, with its series resistance
cdecap vdd vdd_esr 200p
resr vdd_esr 0 1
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
.include $ROOT/build/cases/ripple.control.spice
.endc
.end
