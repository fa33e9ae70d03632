silver-tally energy: charge of each block over one conversion, sar_ctrl as transistors
.include $ROOT/spice/cim_array.spice
.include $ROOT/spice/read_frontend.spice
.include $ROOT/build/sar_ctrl/sar_ctrl.spice
.include $ROOT/build/cases/energy.spice

* The macro, wired as its top netlist wires it, but with a supply pin for
* every block. The instance keeps the name xdut, because the generated
* stimulus presets the weights at xdut.xarray.
.subckt silver_tally_rails VDD_CTL VDD_WRITE VDD_CELLS VDD_FRONT VDD_SA VDD_CMP
+ VSS VREF IBIAS CLK RST_N START
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE BUSY

xarray VDD_CELLS VDD_WRITE VSS CLK WE BUSY WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR RBL0 RBL1 RBL2 RBL3 RBLR cim_array

xfront VDD_FRONT VSS VREF IBIAS PRE_N RDEN BUSY ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR RBL0 RBL1 RBL2 RBL3 RBLR read_frontend

xsa VDD_SA VSS VREF RBL0 RBL1 RBL2 RBL3 RBLR TRK TRKB XFER RSTS
+ DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 SUMP SUMN shift_add

xcmp VDD_CMP VSS CLKC SUMP SUMN CMPP CMPN comparator

xctl VDD_CTL VSS CLK RST_N START CMPP PRE_N RDEN TRK TRKB XFER RSTS CLKC
+ DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE BUSY sar_ctrl

cw_trk TRK VSS 15f
cw_trkb TRKB VSS 15f
cw_xfer XFER VSS 10f
cw_rsts RSTS VSS 10f
cw_clkc CLKC VSS 10f
cw_pre PRE_N VSS 15f
cw_rden RDEN VSS 15f
.ends silver_tally_rails

* block supplies
* Each rail has the shared rail's package and decoupling. sar_ctrl's rail
* keeps the name vdd, because CODE is read against it.
vsup_ctl vdd_ctl_src 0 {vdd}
rsup_ctl vdd_ctl_src vdd_ctl_pkg 0.5
lsup_ctl vdd_ctl_pkg vdd 0.5n
cdec_ctl vdd vdd_ctl_esr 200p
resr_ctl vdd_ctl_esr 0 1

vsup_write vdd_write_src 0 {vdd}
rsup_write vdd_write_src vdd_write_pkg 0.5
lsup_write vdd_write_pkg vdd_write 0.5n
cdec_write vdd_write vdd_write_esr 200p
resr_write vdd_write_esr 0 1

vsup_cells vdd_cells_src 0 {vdd}
rsup_cells vdd_cells_src vdd_cells_pkg 0.5
lsup_cells vdd_cells_pkg vdd_cells 0.5n
cdec_cells vdd_cells vdd_cells_esr 200p
resr_cells vdd_cells_esr 0 1

vsup_front vdd_front_src 0 {vdd}
rsup_front vdd_front_src vdd_front_pkg 0.5
lsup_front vdd_front_pkg vdd_front 0.5n
cdec_front vdd_front vdd_front_esr 200p
resr_front vdd_front_esr 0 1

vsup_sa vdd_sa_src 0 {vdd}
rsup_sa vdd_sa_src vdd_sa_pkg 0.5
lsup_sa vdd_sa_pkg vdd_sa 0.5n
cdec_sa vdd_sa vdd_sa_esr 200p
resr_sa vdd_sa_esr 0 1

vsup_cmp vdd_cmp_src 0 {vdd}
rsup_cmp vdd_cmp_src vdd_cmp_pkg 0.5
lsup_cmp vdd_cmp_pkg vdd_cmp 0.5n
cdec_cmp vdd_cmp vdd_cmp_esr 200p
resr_cmp vdd_cmp_esr 0 1

* references, clock and next stage, the same as the bench fixture's
vref_src vref_drive 0 {vref}
rvref vref_drive vref 5
cvref vref 0 20p

iibias ibias 0 1.5u
ribias ibias 0 100meg

vclk clk_drive 0 pulse(0 {vdd} 10n 0.15n 0.15n 9.85n 20n)
rclk clk_drive clk 50

xdut vdd vdd_write vdd_cells vdd_front vdd_sa vdd_cmp 0 vref ibias clk rst_n start
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ we waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 code0 code1 code2 code3 code4 code5 done busy silver_tally_rails

vload_supply vdd_load 0 {vdd}
xload0 code0 0 0 vdd_load vdd_load load_q0 sky130_fd_sc_hd__buf_1
xload1 code1 0 0 vdd_load vdd_load load_q1 sky130_fd_sc_hd__buf_1
xload2 code2 0 0 vdd_load vdd_load load_q2 sky130_fd_sc_hd__buf_1
xload3 code3 0 0 vdd_load vdd_load load_q3 sky130_fd_sc_hd__buf_1
xload4 code4 0 0 vdd_load vdd_load load_q4 sky130_fd_sc_hd__buf_1
xload5 code5 0 0 vdd_load vdd_load load_q5 sky130_fd_sc_hd__buf_1
xloadd done 0 0 vdd_load vdd_load load_qd sky130_fd_sc_hd__buf_1
xloadb busy 0 0 vdd_load vdd_load load_qb sky130_fd_sc_hd__buf_1

.option reltol=1e-4
* KLU makes this deck about twice as fast.
.options klu
.csparam supply={vdd}
.csparam reference={vref}
.control
set num_threads=1
save v(clk) i(vclk) i(vref_src)
save i(vsup_ctl) i(vsup_write) i(vsup_cells) i(vsup_front) i(vsup_sa) i(vsup_cmp)
.include $ROOT/build/cases/energy.control.spice

* one conversion slot of ten cycles from the START edge
let half = supply / 2
meas tran start_edge when v(clk)=$&half rise=4
let slot_end = start_edge + 200n
meas tran q_ctl integ i(vsup_ctl) from=$&start_edge to=$&slot_end
meas tran q_write integ i(vsup_write) from=$&start_edge to=$&slot_end
meas tran q_cells integ i(vsup_cells) from=$&start_edge to=$&slot_end
meas tran q_front integ i(vsup_front) from=$&start_edge to=$&slot_end
meas tran q_sa integ i(vsup_sa) from=$&start_edge to=$&slot_end
meas tran q_cmp integ i(vsup_cmp) from=$&start_edge to=$&slot_end
meas tran q_vref integ i(vref_src) from=$&start_edge to=$&slot_end

* Clock pins: the charge the source sends into them, at VDD. The ideal source
* would take most of that energy back on its slow falling edge, which a CMOS
* clock driver never does, so only the outgoing charge is counted.
let clock_out = -i(vclk) * (-i(vclk) gt 0)
meas tran q_clock integ clock_out from=$&start_edge to=$&slot_end

* IBIAS sinks the bias current out of the front end, so it is counted there.
let energy_sar_ctrl_pj = -q_ctl * supply * 1e12
let energy_write_pj = -q_write * supply * 1e12
let energy_cells_pj = -q_cells * supply * 1e12
let energy_front_pj = -q_front * supply * 1e12
let energy_shift_add_pj = -q_sa * supply * 1e12
let energy_comparator_pj = -q_cmp * supply * 1e12
let energy_vref_pj = -q_vref * reference * 1e12
let energy_clock_pj = q_clock * supply * 1e12
let energy = energy_sar_ctrl_pj + energy_write_pj + energy_cells_pj + energy_front_pj
let energy = energy + energy_shift_add_pj + energy_comparator_pj
let energy = energy + energy_vref_pj + energy_clock_pj
echo "energy_sar_ctrl_pj = $&energy_sar_ctrl_pj"
echo "energy_write_pj = $&energy_write_pj"
echo "energy_cells_pj = $&energy_cells_pj"
echo "energy_front_pj = $&energy_front_pj"
echo "energy_shift_add_pj = $&energy_shift_add_pj"
echo "energy_comparator_pj = $&energy_comparator_pj"
echo "energy_vref_pj = $&energy_vref_pj"
echo "energy_clock_pj = $&energy_clock_pj"
echo "conversion_pj = $&energy"
.endc
.end
