* silver-tally compute-in-memory read-out macro

* sar_ctrl is not included here: a bench includes either its gate netlist
* or its d_cosim view, both as .subckt sar_ctrl with the same ports.
* shift_add, the drawn core, comes from signoff as its schematic or its
* extracted layout.
.include cim_array.spice
.include read_frontend.spice

.subckt silver_tally VDD VSS VREF IBIAS CLK RST_N START
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE BUSY

xarray VDD VDD VSS CLK WE BUSY WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR RBL0 RBL1 RBL2 RBL3 RBLR cim_array

xfront VDD VSS VREF IBIAS PRE_N RDEN BUSY ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR RBL0 RBL1 RBL2 RBL3 RBLR read_frontend

xsa VDD VSS VREF RBL0 RBL1 RBL2 RBL3 RBLR TRK TRKB XFER RSTS
+ DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 SUMP SUMN shift_add

xcmp VDD VSS CLKC SUMP SUMN CMPP CMPN comparator

xctl VDD VSS CLK RST_N START CMPP PRE_N RDEN TRK TRKB XFER RSTS CLKC
+ DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE BUSY sar_ctrl

* estimated control wiring
cw_trk TRK VSS 15f
cw_trkb TRKB VSS 15f
cw_xfer XFER VSS 10f
cw_rsts RSTS VSS 10f
cw_clkc CLKC VSS 10f
cw_pre PRE_N VSS 15f
cw_rden RDEN VSS 15f
.ends silver_tally
