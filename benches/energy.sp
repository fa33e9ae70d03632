silver-tally energy: charge from VDD and VREF over one conversion, sar_ctrl as transistors
.include $ROOT/spice/silver_tally.spice
.include $ROOT/build/sar_ctrl/sar_ctrl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/energy.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pkg 0.5
lsupply vdd_pkg vdd 0.5n
* decoupling of the shared rail on the chip, with its series resistance
cdecap vdd vdd_esr 200p
resr vdd_esr 0 1

.option reltol=1e-4
* KLU makes this deck about twice as fast.
.options klu
.csparam supply={vdd}
.csparam reference={vref}
.control
set num_threads=1
.include $ROOT/build/cases/energy.run0.control.spice
* one conversion slot of ten cycles from the START edge
let half = supply / 2
meas tran start_edge when v(clk)=$&half rise=4
let slot_end = start_edge + 200n
meas tran q_vdd integ i(vsupply) from=$&start_edge to=$&slot_end
meas tran q_vref integ i(vref_src) from=$&start_edge to=$&slot_end
* IBIAS is a sink, so the bias current is drawn from VDD and counted there.
let energy = (-q_vdd * supply - q_vref * reference) * 1e12
echo "conversion_pj = $&energy"
.endc
.end
