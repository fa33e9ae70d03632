* silver-tally shift-add capacitor block with the DAC

* Every capacitor of the five read bitlines sits here, built from one unit
* (cap_mim_m3_1, 3 x 3 um, about 18 fF), together with every switch that
* touches a plate: the column block and the 5-bit DAC of the SAR are drawn
* as one core, so the five bitlines match after extraction and one TRK and
* one TRKB driver serve every plate. Each switch is scaled with its
* capacitor (m = units), so plate parasitics stay a fixed fraction of every
* capacitor and cancel in the ratio against the replica bitline. Dummy
* switches load each bitline with the same 32 switch units as RBLR carries.
.subckt shift_add VDD VSS VREF RBL0 RBL1 RBL2 RBL3 RBLR TRK TRKB XFER RSTS
+ DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 SUMP SUMN

* control polarity
* inv_8 on TRK and TRKB: each drives 160 switch units, and a slow edge left
* more switch charge on the plates (doc/failures/transfer_offset.rst)
xtrk_inv TRK VSS VSS VDD VDD TRK_N sky130_fd_sc_hd__inv_8
xtrkb_inv TRKB VSS VSS VDD VDD TRKB_N sky130_fd_sc_hd__inv_8
xrsts_inv RSTS VSS VSS VDD VDD RSTS_N sky130_fd_sc_hd__inv_2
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

* bitline restore
* Once the bottom plates are off their bitlines, every bitline goes back to
* VREF, so an open bottom-plate switch holds only the few tens of mV between a
* plate and VREF for the rest of the conversion. Left at their discharged
* levels, the bitlines drew charge off the plates through the lvt switches at
* 85 C. The delay cell keeps the restore off until TRKB_N has turned the
* switches off.
xrestore_dly TRKB_N VSS VSS VDD VDD TRKB_ND sky130_fd_sc_hd__dlygate4sd3_1
xrestore_inv TRKB_ND VSS VSS VDD VDD RESTORE_N sky130_fd_sc_hd__inv_2
xrestore0 RBL0 RESTORE_N VREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore1 RBL1 RESTORE_N VREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore2 RBL2 RESTORE_N VREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore3 RBL3 RESTORE_N VREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestorer RBLR RESTORE_N VREF VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transfer interlock
* The columns reach the SUM nodes only once TRKB and RSTS are low, whatever
* order the controller's edges arrive in, so no bitline or VREF is ever tied
* to a SUM node.
xxfer_inv XFER VSS VSS VDD VDD XFER_N sky130_fd_sc_hd__inv_2
xlock XFER_N TRKB RSTS VSS VSS VDD VDD XFER_ON sky130_fd_sc_hd__nor3_2
xon_inv XFER_ON VSS VSS VDD VDD XFER_OFF sky130_fd_sc_hd__inv_4

* column capacitors C, 2C, 4C, 8C (Cs = 4 units)
xc0 CT0 CB0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=4 m=4
xc1 CT1 CB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=8 m=8
xc2 CT2 CB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=16 m=16
xc3 CT3 CB3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=32 m=32

* DAC capacitors b4..b0, charged from RBLR
xb4 DT4 DB4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=16 m=16
xb3 DT3 DB3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=8 m=8
xb2 DT2 DB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=4 m=4
xb1 DT1 DB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=2 m=2
xb0 DT0 DB0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1

* pads: bottom plate on the bitline, 32 units a bitline
* A pad's top plate is switched by TRK like a column's, so after TRK every
* bitline keeps the same capacitance and each capacitor unit keeps the same
* share of the bottom-plate switches' charge when TRKB opens. With the pad
* tops on VREF, RBL3 (no pads) kept about half of it on CB3 and MAC = 0 read
* 6 MAC units high in the shift_add_residue bench at tt.
xpad0 PT0 RBL0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=28 m=28
xpad1 PT1 RBL1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=24 m=24
xpad2 PT2 RBL2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=16 m=16
xpadr PTR RBLR sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1
xtpp0 PT0 VREF TRK TRK_N VDD VSS sum_switch m=28
xtpp1 PT1 VREF TRK TRK_N VDD VSS sum_switch m=24
xtpp2 PT2 VREF TRK TRK_N VDD VSS sum_switch m=16
xtppr PTR VREF TRK TRK_N VDD VSS sum_switch m=1

* top-plate track switches
xtop0 CT0 VREF TRK TRK_N VDD VSS sum_switch m=4
xtop1 CT1 VREF TRK TRK_N VDD VSS sum_switch m=8
xtop2 CT2 VREF TRK TRK_N VDD VSS sum_switch m=16
xtop3 CT3 VREF TRK TRK_N VDD VSS sum_switch m=32

* bottom-plate track switches
xbot0 RBL0 CB0 TRKB TRKB_N VDD VSS tgate m=4
xbot1 RBL1 CB1 TRKB TRKB_N VDD VSS tgate m=8
xbot2 RBL2 CB2 TRKB TRKB_N VDD VSS tgate m=16
xbot3 RBL3 CB3 TRKB TRKB_N VDD VSS tgate m=32

* bitline dummies, one switch unit for each pad unit
xdum0 RBL0 RBL0 TRKB TRKB_N VDD VSS tgate m=28
xdum1 RBL1 RBL1 TRKB TRKB_N VDD VSS tgate m=24
xdum2 RBL2 RBL2 TRKB TRKB_N VDD VSS tgate m=16
xdumr RBLR RBLR TRKB TRKB_N VDD VSS tgate m=1

* A column or DAC unit's bottom plate carries two open transfer switches as
* well, so every pad unit gets a standard switch unit with both sides on its
* bitline. Without it RBL0 was about 33 fF light and its columns read 4 %
* strong against the replica.
xdumx0 RBL0 RBL0 VSS VDD VDD VSS sum_switch m=28
xdumx1 RBL1 RBL1 VSS VDD VDD VSS sum_switch m=24
xdumx2 RBL2 RBL2 VSS VDD VDD VSS sum_switch m=16
xdumxr RBLR RBLR VSS VDD VDD VSS sum_switch m=1

* transfer, columns 0 to 2: top plate to SUMP
xtp0 CT0 SUMP XFER_ON XFER_OFF VDD VSS sum_switch m=4
xbn0 CB0 SUMN XFER_ON XFER_OFF VDD VSS sum_switch m=4
xtp1 CT1 SUMP XFER_ON XFER_OFF VDD VSS sum_switch m=8
xbn1 CB1 SUMN XFER_ON XFER_OFF VDD VSS sum_switch m=8
xtp2 CT2 SUMP XFER_ON XFER_OFF VDD VSS sum_switch m=16
xbn2 CB2 SUMN XFER_ON XFER_OFF VDD VSS sum_switch m=16

* transfer, sign column: the same pair with the opposite select
xtn3 CT3 SUMN XFER_ON XFER_OFF VDD VSS sum_switch m=32
xbp3 CB3 SUMP XFER_ON XFER_OFF VDD VSS sum_switch m=32

* unused orientation, held off so every plate carries the same switches
xtn0 CT0 SUMN VSS VDD VDD VSS sum_switch m=4
xbp0 CB0 SUMP VSS VDD VDD VSS sum_switch m=4
xtn1 CT1 SUMN VSS VDD VDD VSS sum_switch m=8
xbp1 CB1 SUMP VSS VDD VDD VSS sum_switch m=8
xtn2 CT2 SUMN VSS VDD VDD VSS sum_switch m=16
xbp2 CB2 SUMP VSS VDD VDD VSS sum_switch m=16
xtp3 CT3 SUMP VSS VDD VDD VSS sum_switch m=32
xbn3 CB3 SUMN VSS VDD VDD VSS sum_switch m=32

* DAC top-plate track switches
xdtop4 DT4 VREF TRK TRK_N VDD VSS sum_switch m=16
xdtop3 DT3 VREF TRK TRK_N VDD VSS sum_switch m=8
xdtop2 DT2 VREF TRK TRK_N VDD VSS sum_switch m=4
xdtop1 DT1 VREF TRK TRK_N VDD VSS sum_switch m=2
xdtop0 DT0 VREF TRK TRK_N VDD VSS sum_switch m=1

* DAC bottom-plate track switches on the replica bitline
xdbot4 RBLR DB4 TRKB TRKB_N VDD VSS tgate m=16
xdbot3 RBLR DB3 TRKB TRKB_N VDD VSS tgate m=8
xdbot2 RBLR DB2 TRKB TRKB_N VDD VSS tgate m=4
xdbot1 RBLR DB1 TRKB TRKB_N VDD VSS tgate m=2
xdbot0 RBLR DB0 TRKB TRKB_N VDD VSS tgate m=1

* DAC orientation DP: top plate to SUMP, bottom to SUMN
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

* DAC orientation DN: top plate to SUMN, bottom to SUMP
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

* SUM reset
xrstp SUMP VREF RSTS RSTS_N VDD VSS sum_switch m=8
xrstn SUMN VREF RSTS RSTS_N VDD VSS sum_switch m=8

* estimated plate and wire loads
* Measured on the drawn core by capacitance-only extraction ('signoff extract
* signoff/shift_add.toml shift_add', 2026-12-20). The benches simulate the
* extracted core itself; these loads serve a run of this schematic alone.
* Couplings of 0.3 fF or more between these nets are kept, and the rest of
* each net goes to ground.
* between plates, bitlines and the SUM nodes
cc_cb0_ct0 CB0 CT0 4.5f
cc_ct0_pt0 CT0 PT0 1.98f
cc_cb1_ct1 CB1 CT1 9.05f
cc_ct1_pt1 CT1 PT1 2.56f
cc_cb2_ct2 CB2 CT2 18.15f
cc_ct2_pt1 CT2 PT1 0.77f
cc_ct2_pt2 CT2 PT2 0.75f
cc_cb3_ct3 CB3 CT3 36.69f
cc_ct3_pt2 CT3 PT2 0.77f
cc_db0_dt0 DB0 DT0 1.19f
cc_db0_db1 DB0 DB1 0.63f
cc_dt0_dt1 DT0 DT1 0.77f
cc_dt0_ptr DT0 PTR 0.97f
cc_db1_dt1 DB1 DT1 2.23f
cc_db1_db2 DB1 DB2 0.8f
cc_dt1_dt2 DT1 DT2 0.75f
cc_db2_dt2 DB2 DT2 4.5f
cc_db2_db3 DB2 DB3 0.8f
cc_dt2_dt3 DT2 DT3 0.75f
cc_db3_dt3 DB3 DT3 9.05f
cc_db3_db4 DB3 DB4 0.8f
cc_dt3_dt4 DT3 DT4 0.75f
cc_db4_dt4 DB4 DT4 18.15f
cc_pt0_pt1 PT0 PT1 0.79f
cc_cb0_rbl0 CB0 RBL0 2.98f
cc_pt0_rbl0 PT0 RBL0 32.09f
cc_rbl0_rbl1 RBL0 RBL1 0.63f
cc_rbl0_sump RBL0 SUMP 2.09f
cc_rbl0_sumn RBL0 SUMN 2.06f
cc_cb1_rbl1 CB1 RBL1 4.37f
cc_cb2_rbl1 CB2 RBL1 0.62f
cc_pt1_rbl1 PT1 RBL1 27.54f
cc_rbl1_sump RBL1 SUMP 1.96f
cc_rbl1_sumn RBL1 SUMN 1.88f
cc_cb2_rbl2 CB2 RBL2 3.96f
cc_cb3_rbl2 CB3 RBL2 0.62f
cc_pt2_rbl2 PT2 RBL2 18.48f
cc_rbl2_sump RBL2 SUMP 1.64f
cc_rbl2_sumn RBL2 SUMN 1.64f
cc_cb3_rbl3 CB3 RBL3 6.65f
cc_rbl3_sump RBL3 SUMP 1.51f
cc_rbl3_sumn RBL3 SUMN 1.92f
cc_db0_rblr DB0 RBLR 0.97f
cc_db1_rblr DB1 RBLR 0.4f
cc_db2_rblr DB2 RBLR 0.78f
cc_db3_rblr DB3 RBLR 1.59f
cc_db4_rblr DB4 RBLR 3.14f
cc_ptr_rblr PTR RBLR 1.19f
cc_rblr_sump RBLR SUMP 1.67f
cc_rblr_sumn RBLR SUMN 1.88f
cc_cb0_sump CB0 SUMP 1.21f
cc_ct0_sump CT0 SUMP 1.21f
cc_cb1_sump CB1 SUMP 2.43f
cc_ct1_sump CT1 SUMP 2.42f
cc_cb2_sump CB2 SUMP 4.84f
cc_ct2_sump CT2 SUMP 4.86f
cc_cb3_sump CB3 SUMP 9.98f
cc_ct3_sump CT3 SUMP 10f
cc_db0_sump DB0 SUMP 0.3f
cc_dt0_sump DT0 SUMP 0.59f
cc_db1_sump DB1 SUMP 0.6f
cc_dt1_sump DT1 SUMP 0.6f
cc_db2_sump DB2 SUMP 1.21f
cc_dt2_sump DT2 SUMP 1.2f
cc_db3_sump DB3 SUMP 2.42f
cc_dt3_sump DT3 SUMP 2.43f
cc_db4_sump DB4 SUMP 4.82f
cc_dt4_sump DT4 SUMP 4.82f
cc_cb0_sumn CB0 SUMN 1.22f
cc_ct0_sumn CT0 SUMN 1.22f
cc_cb1_sumn CB1 SUMN 2.41f
cc_ct1_sumn CT1 SUMN 2.42f
cc_cb2_sumn CB2 SUMN 4.84f
cc_ct2_sumn CT2 SUMN 4.85f
cc_cb3_sumn CB3 SUMN 10.01f
cc_ct3_sumn CT3 SUMN 9.99f
cc_db0_sumn DB0 SUMN 0.61f
cc_db1_sumn DB1 SUMN 0.6f
cc_dt1_sumn DT1 SUMN 0.6f
cc_db2_sumn DB2 SUMN 1.2f
cc_dt2_sumn DT2 SUMN 1.21f
cc_db3_sumn DB3 SUMN 2.42f
cc_dt3_sumn DT3 SUMN 2.42f
cc_db4_sumn DB4 SUMN 4.82f
cc_dt4_sumn DT4 SUMN 4.82f
cc_sump_sumn SUMP SUMN 13.93f
* the rest of each net to ground
cg_cb0 CB0 VSS 5.27f
cg_ct0 CT0 VSS 5.17f
cg_cb1 CB1 VSS 10.07f
cg_ct1 CT1 VSS 9.95f
cg_cb2 CB2 VSS 21.69f
cg_ct2 CT2 VSS 20.97f
cg_cb3 CB3 VSS 48.07f
cg_ct3 CT3 VSS 48.01f
cg_db0 DB0 VSS 3.6f
cg_dt0 DT0 VSS 4.3f
cg_db1 DB1 VSS 3.55f
cg_dt1 DT1 VSS 3.15f
cg_db2 DB2 VSS 6.58f
cg_dt2 DT2 VSS 6.16f
cg_db3 DB3 VSS 11.31f
cg_dt3 DT3 VSS 10.83f
cg_db4 DB4 VSS 23.97f
cg_dt4 DT4 VSS 23.52f
cg_pt0 PT0 VSS 40.07f
cg_pt1 PT1 VSS 35.29f
cg_pt2 PT2 VSS 23.35f
cg_ptr PTR VSS 3.4f
cg_rbl0 RBL0 VSS 88.96f
cg_rbl1 RBL1 VSS 80.93f
cg_rbl2 RBL2 VSS 68.25f
cg_rbl3 RBL3 VSS 33.04f
cg_rblr RBLR VSS 38.83f
cg_sump SUMP VSS 208.89f
cg_sumn SUMN VSS 211.4f
.ends shift_add
