* silver-tally shift-add capacitor block

* Every capacitor of the five read bitlines sits here, built from one unit
* (cap_mim_m3_1, 3 x 3 um, about 18 fF). Each switch is scaled with its
* capacitor (m = units), so plate parasitics stay a fixed fraction of every
* capacitor and cancel in the ratio against the replica bitline. Dummy
* switches load each bitline with the same 32 switch units as RBLR carries.
.subckt shift_add VDD VSS VREF RBL0 RBL1 RBL2 RBL3 RBLR TRK TRKB XFER RSTS SUMP SUMN
+ DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4

* control polarity
xtrk_inv TRK VSS VSS VDD VDD TRK_N sky130_fd_sc_hd__inv_2
xtrkb_inv TRKB VSS VSS VDD VDD TRKB_N sky130_fd_sc_hd__inv_2
xrsts_inv RSTS VSS VSS VDD VDD RSTS_N sky130_fd_sc_hd__inv_2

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

* pads: bottom plate on the bitline, top on VREF, 32 units a bitline
xpad0 VREF RBL0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=28 m=28
xpad1 VREF RBL1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=24 m=24
xpad2 VREF RBL2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=16 m=16
xpadr VREF RBLR sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1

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

* SUM reset
xrstp SUMP VREF RSTS RSTS_N VDD VSS sum_switch m=8
xrstn SUMN VREF RSTS RSTS_N VDD VSS sum_switch m=8

* estimated plate and wire loads
* Bottom plates (met3) see about 3.4% of a unit to the substrate and top
* plates about 1%; the SUM and bitline wires run across the array.
cpb0 CB0 VSS 2.4f
cpb1 CB1 VSS 4.9f
cpb2 CB2 VSS 9.8f
cpb3 CB3 VSS 19.6f
cpt0 CT0 VSS 0.7f
cpt1 CT1 VSS 1.4f
cpt2 CT2 VSS 2.9f
cpt3 CT3 VSS 5.8f
cpbb4 DB4 VSS 9.8f
cpbb3 DB3 VSS 4.9f
cpbb2 DB2 VSS 2.4f
cpbb1 DB1 VSS 1.2f
cpbb0 DB0 VSS 0.6f
cptb4 DT4 VSS 2.9f
cptb3 DT3 VSS 1.4f
cptb2 DT2 VSS 0.7f
cptb1 DT1 VSS 0.4f
cptb0 DT0 VSS 0.2f
cpp0 RBL0 VSS 17.1f
cpp1 RBL1 VSS 14.7f
cpp2 RBL2 VSS 9.8f
cppr RBLR VSS 0.6f
cwp SUMP VSS 40f
cwn SUMN VSS 40f
cw0 RBL0 VSS 20f
cw1 RBL1 VSS 20f
cw2 RBL2 VSS 20f
cw3 RBL3 VSS 20f
cwr RBLR VSS 20f
.ends shift_add
