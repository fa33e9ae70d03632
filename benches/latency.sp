silver-tally latency: START edge to DONE with sar_ctrl as transistors
.include $ROOT/spice/silver_tally.spice
.include $ROOT/build/sar_ctrl/sar_ctrl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/cases/latency.spice

vsupply vdd_src 0 {vdd}
.include $ROOT/benches/package.spice

.option reltol=1e-3
* The figure is a clock-edge count, so the whole-circuit decks' tolerance serves.
* KLU makes this deck about twice as fast.
.options klu
.csparam supply={vdd}
.csparam reference={vref}
.control
set num_threads=1
save v(clk) v(done)
.include $ROOT/build/cases/latency.control.spice
* START is taken on the fourth rising edge
let half = supply / 2
meas tran start_edge when v(clk)=$&half rise=4
meas tran done_edge when v(done)=$&half rise=1
let conversion = (done_edge - start_edge) * 1e9
echo "conversion_ns = $&conversion"
.endc
.end
