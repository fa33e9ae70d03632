* read front end: bitline precharge, wordline drivers, V_RWL bias, activation latch

.subckt read_frontend VDD VSS VREF IBIAS PRE_N RDEN BUSY ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR RBL0 RBL1 RBL2 RBL3 RBLR

* activation held from the START edge while BUSY is high
* The held nodes must not be named act0 to act15: SPICE ignores case, and
* those names would short each latch's output to its own input.
xlact0 ACT0 BUSY VSS VSS VDD VDD act_held0 sky130_fd_sc_hd__dlxtn_1
xlact1 ACT1 BUSY VSS VSS VDD VDD act_held1 sky130_fd_sc_hd__dlxtn_1
xlact2 ACT2 BUSY VSS VSS VDD VDD act_held2 sky130_fd_sc_hd__dlxtn_1
xlact3 ACT3 BUSY VSS VSS VDD VDD act_held3 sky130_fd_sc_hd__dlxtn_1
xlact4 ACT4 BUSY VSS VSS VDD VDD act_held4 sky130_fd_sc_hd__dlxtn_1
xlact5 ACT5 BUSY VSS VSS VDD VDD act_held5 sky130_fd_sc_hd__dlxtn_1
xlact6 ACT6 BUSY VSS VSS VDD VDD act_held6 sky130_fd_sc_hd__dlxtn_1
xlact7 ACT7 BUSY VSS VSS VDD VDD act_held7 sky130_fd_sc_hd__dlxtn_1
xlact8 ACT8 BUSY VSS VSS VDD VDD act_held8 sky130_fd_sc_hd__dlxtn_1
xlact9 ACT9 BUSY VSS VSS VDD VDD act_held9 sky130_fd_sc_hd__dlxtn_1
xlact10 ACT10 BUSY VSS VSS VDD VDD act_held10 sky130_fd_sc_hd__dlxtn_1
xlact11 ACT11 BUSY VSS VSS VDD VDD act_held11 sky130_fd_sc_hd__dlxtn_1
xlact12 ACT12 BUSY VSS VSS VDD VDD act_held12 sky130_fd_sc_hd__dlxtn_1
xlact13 ACT13 BUSY VSS VSS VDD VDD act_held13 sky130_fd_sc_hd__dlxtn_1
xlact14 ACT14 BUSY VSS VSS VDD VDD act_held14 sky130_fd_sc_hd__dlxtn_1
xlact15 ACT15 BUSY VSS VSS VDD VDD act_held15 sky130_fd_sc_hd__dlxtn_1

* bias at eight times IBIAS from precharge until RDEN falls
xboost RDEN PRE_N VSS VSS VDD VDD boost sky130_fd_sc_hd__or2b_1
xbias IBIAS boost vrwl VDD VSS rwl_bias

* wordline drivers, the replica row always active
xdrv0 act_held0 RDEN vrwl RWL0 VDD VSS rwl_driver
xdrv1 act_held1 RDEN vrwl RWL1 VDD VSS rwl_driver
xdrv2 act_held2 RDEN vrwl RWL2 VDD VSS rwl_driver
xdrv3 act_held3 RDEN vrwl RWL3 VDD VSS rwl_driver
xdrv4 act_held4 RDEN vrwl RWL4 VDD VSS rwl_driver
xdrv5 act_held5 RDEN vrwl RWL5 VDD VSS rwl_driver
xdrv6 act_held6 RDEN vrwl RWL6 VDD VSS rwl_driver
xdrv7 act_held7 RDEN vrwl RWL7 VDD VSS rwl_driver
xdrv8 act_held8 RDEN vrwl RWL8 VDD VSS rwl_driver
xdrv9 act_held9 RDEN vrwl RWL9 VDD VSS rwl_driver
xdrv10 act_held10 RDEN vrwl RWL10 VDD VSS rwl_driver
xdrv11 act_held11 RDEN vrwl RWL11 VDD VSS rwl_driver
xdrv12 act_held12 RDEN vrwl RWL12 VDD VSS rwl_driver
xdrv13 act_held13 RDEN vrwl RWL13 VDD VSS rwl_driver
xdrv14 act_held14 RDEN vrwl RWL14 VDD VSS rwl_driver
xdrv15 act_held15 RDEN vrwl RWL15 VDD VSS rwl_driver
* RWLR carries sixteen read ports against a data row's four, so its driver is
* four times as strong and its wordline rises and falls with the same time
* constant as the data rows' (the window's edges must match on every bitline).
xdrvr VDD RDEN vrwl RWLR VDD VSS rwl_driver m=4

* bitline precharge
xpre0 PRE_N VREF RBL0 VDD VSS rbl_precharge
xpre1 PRE_N VREF RBL1 VDD VSS rbl_precharge
xpre2 PRE_N VREF RBL2 VDD VSS rbl_precharge
xpre3 PRE_N VREF RBL3 VDD VSS rbl_precharge
xprer PRE_N VREF RBLR VDD VSS rbl_precharge

* estimated wire load of the V_RWL line along 17 drivers
cwire_vrwl vrwl VSS 30f
.ends read_frontend
