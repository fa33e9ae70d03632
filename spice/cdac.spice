* silver-tally DAC switches

* The DAC capacitors themselves sit in the shift-add array so that RBLR
* matches the column bitlines; this block holds their track and orientation
* switches, scaled with each capacitor (b4..b0 = 16, 8, 4, 2, 1 units).
.subckt cdac VDD VSS VREF RBLR TRK TRKB DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4
+ SUMP SUMN DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4

* control polarity
xtrk_inv TRK VSS VSS VDD VDD TRK_N sky130_fd_sc_hd__inv_2
xtrkb_inv TRKB VSS VSS VDD VDD TRKB_N sky130_fd_sc_hd__inv_2
xdp4_inv DP4 VSS VSS VDD VDD DP4_N sky130_fd_sc_hd__inv_1
xdp3_inv DP3 VSS VSS VDD VDD DP3_N sky130_fd_sc_hd__inv_1
xdp2_inv DP2 VSS VSS VDD VDD DP2_N sky130_fd_sc_hd__inv_1
xdp1_inv DP1 VSS VSS VDD VDD DP1_N sky130_fd_sc_hd__inv_1
xdp0_inv DP0 VSS VSS VDD VDD DP0_N sky130_fd_sc_hd__inv_1
xdn4_inv DN4 VSS VSS VDD VDD DN4_N sky130_fd_sc_hd__inv_1
xdn3_inv DN3 VSS VSS VDD VDD DN3_N sky130_fd_sc_hd__inv_1
xdn2_inv DN2 VSS VSS VDD VDD DN2_N sky130_fd_sc_hd__inv_1
xdn1_inv DN1 VSS VSS VDD VDD DN1_N sky130_fd_sc_hd__inv_1
xdn0_inv DN0 VSS VSS VDD VDD DN0_N sky130_fd_sc_hd__inv_1

* top-plate track switches
xtop4 DT4 VREF TRK TRK_N VDD VSS sum_switch m=16
xtop3 DT3 VREF TRK TRK_N VDD VSS sum_switch m=8
xtop2 DT2 VREF TRK TRK_N VDD VSS sum_switch m=4
xtop1 DT1 VREF TRK TRK_N VDD VSS sum_switch m=2
xtop0 DT0 VREF TRK TRK_N VDD VSS sum_switch m=1

* bottom-plate track switches on the replica bitline
xbot4 RBLR DB4 TRKB TRKB_N VDD VSS tgate m=16
xbot3 RBLR DB3 TRKB TRKB_N VDD VSS tgate m=8
xbot2 RBLR DB2 TRKB TRKB_N VDD VSS tgate m=4
xbot1 RBLR DB1 TRKB TRKB_N VDD VSS tgate m=2
xbot0 RBLR DB0 TRKB TRKB_N VDD VSS tgate m=1

* DP: top plate to SUMP, bottom to SUMN
xpt4 DT4 SUMP DP4 DP4_N VDD VSS sum_switch m=16
xpb4 DB4 SUMN DP4 DP4_N VDD VSS sum_switch m=16
xpt3 DT3 SUMP DP3 DP3_N VDD VSS sum_switch m=8
xpb3 DB3 SUMN DP3 DP3_N VDD VSS sum_switch m=8
xpt2 DT2 SUMP DP2 DP2_N VDD VSS sum_switch m=4
xpb2 DB2 SUMN DP2 DP2_N VDD VSS sum_switch m=4
xpt1 DT1 SUMP DP1 DP1_N VDD VSS sum_switch m=2
xpb1 DB1 SUMN DP1 DP1_N VDD VSS sum_switch m=2
xpt0 DT0 SUMP DP0 DP0_N VDD VSS sum_switch m=1
xpb0 DB0 SUMN DP0 DP0_N VDD VSS sum_switch m=1

* DN: top plate to SUMN, bottom to SUMP
xnt4 DT4 SUMN DN4 DN4_N VDD VSS sum_switch m=16
xnb4 DB4 SUMP DN4 DN4_N VDD VSS sum_switch m=16
xnt3 DT3 SUMN DN3 DN3_N VDD VSS sum_switch m=8
xnb3 DB3 SUMP DN3 DN3_N VDD VSS sum_switch m=8
xnt2 DT2 SUMN DN2 DN2_N VDD VSS sum_switch m=4
xnb2 DB2 SUMP DN2 DN2_N VDD VSS sum_switch m=4
xnt1 DT1 SUMN DN1 DN1_N VDD VSS sum_switch m=2
xnb1 DB1 SUMP DN1 DN1_N VDD VSS sum_switch m=2
xnt0 DT0 SUMN DN0 DN0_N VDD VSS sum_switch m=1
xnb0 DB0 SUMP DN0 DN0_N VDD VSS sum_switch m=1
.ends cdac
