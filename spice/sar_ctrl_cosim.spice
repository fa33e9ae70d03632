* sar_ctrl as RTL through d_cosim (Icarus), kit buffers on every output
.subckt sar_ctrl VDD VSS CLK RST_N START CMPP PRE_N RDEN TRK TRKB XFER RSTS CLKC
+ DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE BUSY

* Input receivers
* One threshold at VDD/2, so a slow edge never passes through the unknown state
* (Icarus would take 0 to X to 1 as two rising edges).
ainputs [CLK RST_N START CMPP] [d_clk d_rst_n d_start d_cmpp] receiver
.model receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RTL
* Vector ports map onto the node list most significant bit first.
artl [d_clk d_rst_n d_start d_cmpp]
+ [d_pre_n d_rden d_trk d_trkb d_xfer d_rsts d_clkc
+  d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_busy] rtl
.model rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl/sar_ctrl.vvp"] delay=10p)

* Output bridges
aoutputs [d_pre_n d_rden d_trk d_trkb d_xfer d_rsts d_clkc
+ d_dp0 d_dp1 d_dp2 d_dp3 d_dp4 d_dn0 d_dn1 d_dn2 d_dn3 d_dn4
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done d_busy]
+ [a_pre_n a_rden a_trk a_trkb a_xfer a_rsts a_clkc
+ a_dp0 a_dp1 a_dp2 a_dp3 a_dp4 a_dn0 a_dn1 a_dn2 a_dn3 a_dn4
+ a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_done a_busy] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* Output drivers, the same cells as the gate netlist
xpre_n a_pre_n VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4
xrden a_rden VSS VSS VDD VDD RDEN sky130_fd_sc_hd__buf_4
xtrk a_trk VSS VSS VDD VDD TRK sky130_fd_sc_hd__buf_4
xtrkb a_trkb VSS VSS VDD VDD TRKB sky130_fd_sc_hd__buf_4
xxfer a_xfer VSS VSS VDD VDD XFER sky130_fd_sc_hd__buf_4
xrsts a_rsts VSS VSS VDD VDD RSTS sky130_fd_sc_hd__buf_4
xclkc a_clkc VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_4
xdp0 a_dp0 VSS VSS VDD VDD DP0 sky130_fd_sc_hd__buf_4
xdp1 a_dp1 VSS VSS VDD VDD DP1 sky130_fd_sc_hd__buf_4
xdp2 a_dp2 VSS VSS VDD VDD DP2 sky130_fd_sc_hd__buf_4
xdp3 a_dp3 VSS VSS VDD VDD DP3 sky130_fd_sc_hd__buf_4
xdp4 a_dp4 VSS VSS VDD VDD DP4 sky130_fd_sc_hd__buf_4
xdn0 a_dn0 VSS VSS VDD VDD DN0 sky130_fd_sc_hd__buf_4
xdn1 a_dn1 VSS VSS VDD VDD DN1 sky130_fd_sc_hd__buf_4
xdn2 a_dn2 VSS VSS VDD VDD DN2 sky130_fd_sc_hd__buf_4
xdn3 a_dn3 VSS VSS VDD VDD DN3 sky130_fd_sc_hd__buf_4
xdn4 a_dn4 VSS VSS VDD VDD DN4 sky130_fd_sc_hd__buf_4
xcode0 a_code0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xcode1 a_code1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xcode2 a_code2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xcode3 a_code3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xcode4 a_code4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xcode5 a_code5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
xdone a_done VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xbusy a_busy VSS VSS VDD VDD BUSY sky130_fd_sc_hd__buf_2
.ends sar_ctrl
