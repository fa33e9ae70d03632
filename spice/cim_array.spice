* 16 x 4 weight array with its replica column and write path

.subckt cim_array VDD VDDW VSS CLK WE BUSY WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLR RBL0 RBL1 RBL2 RBL3 RBLR

* write control
* One kit clock gate passes CLK only from the rising edge of a write to the
* rising edge after it, where we_q and en_q clear, so an idle array or one
* under conversion costs the gate's own clock pin alone.
xweok BUSY WE VSS VSS VDDW VDDW we_ok sky130_fd_sc_hd__and2b_1
xwrite_gate we_ok we_q VSS VSS VDDW VDDW write_gate sky130_fd_sc_hd__or2_1
xgate_write CLK write_gate VSS VSS VDDW VDDW clk_write sky130_fd_sc_hd__dlclkp_1
xclkinv clk_write VSS VSS VDDW VDDW clk_n sky130_fd_sc_hd__inv_2
xfwe clk_write we_ok VSS VSS VDDW VDDW we_q sky130_fd_sc_hd__dfxtp_1
xgate_addr clk_write we_ok VSS VSS VDDW VDDW clk_addr sky130_fd_sc_hd__dlclkp_1
xgate_data clk_n we_q VSS VSS VDDW VDDW clk_data sky130_fd_sc_hd__dlclkp_1
xfaddr0 clk_addr WADDR0 VSS VSS VDDW VDDW addr0 sky130_fd_sc_hd__dfxtp_1
xfaddr1 clk_addr WADDR1 VSS VSS VDDW VDDW addr1 sky130_fd_sc_hd__dfxtp_1
xfaddr2 clk_addr WADDR2 VSS VSS VDDW VDDW addr2 sky130_fd_sc_hd__dfxtp_1
xfaddr3 clk_addr WADDR3 VSS VSS VDDW VDDW addr3 sky130_fd_sc_hd__dfxtp_1
xfdata0 clk_data WDATA0 VSS VSS VDDW VDDW data0 sky130_fd_sc_hd__dfxtp_1
xfdata1 clk_data WDATA1 VSS VSS VDDW VDDW data1 sky130_fd_sc_hd__dfxtp_1
xfdata2 clk_data WDATA2 VSS VSS VDDW VDDW data2 sky130_fd_sc_hd__dfxtp_1
xfdata3 clk_data WDATA3 VSS VSS VDDW VDDW data3 sky130_fd_sc_hd__dfxtp_1
xfen clk_n we_q VSS VSS VDDW VDDW en_q sky130_fd_sc_hd__dfxtp_1
* wordline and drivers open in the low phase of CLK. The opening edge is delayed
* until the data and enable flops have settled, the closing edge is not, so the
* wordline is shut before the address flops move. we_q keeps a stale en_q from
* opening a row in a cycle without a write.
xclkdly clk_n VSS VSS VDDW VDDW clk_nd sky130_fd_sc_hd__dlygate4sd3_1
xen we_q en_q clk_n clk_nd VSS VSS VDDW VDDW wen sky130_fd_sc_hd__and4_2

* write decoder and drivers
xdec addr0 addr1 addr2 addr3 wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDDW VSS wl_decoder
xwd0 data0 wen wbl0 wblb0 VDDW VSS write_driver
xwd1 data1 wen wbl1 wblb1 VDDW VSS write_driver
xwd2 data2 wen wbl2 wblb2 VDDW VSS write_driver
xwd3 data3 wen wbl3 wblb3 VDDW VSS write_driver

* data cells
xbit0_0 wwl0 wbl0 wblb0 RWL0 RBL0 VDD VSS bitcell_8t
xbit0_1 wwl0 wbl1 wblb1 RWL0 RBL1 VDD VSS bitcell_8t
xbit0_2 wwl0 wbl2 wblb2 RWL0 RBL2 VDD VSS bitcell_8t
xbit0_3 wwl0 wbl3 wblb3 RWL0 RBL3 VDD VSS bitcell_8t
xbit1_0 wwl1 wbl0 wblb0 RWL1 RBL0 VDD VSS bitcell_8t
xbit1_1 wwl1 wbl1 wblb1 RWL1 RBL1 VDD VSS bitcell_8t
xbit1_2 wwl1 wbl2 wblb2 RWL1 RBL2 VDD VSS bitcell_8t
xbit1_3 wwl1 wbl3 wblb3 RWL1 RBL3 VDD VSS bitcell_8t
xbit2_0 wwl2 wbl0 wblb0 RWL2 RBL0 VDD VSS bitcell_8t
xbit2_1 wwl2 wbl1 wblb1 RWL2 RBL1 VDD VSS bitcell_8t
xbit2_2 wwl2 wbl2 wblb2 RWL2 RBL2 VDD VSS bitcell_8t
xbit2_3 wwl2 wbl3 wblb3 RWL2 RBL3 VDD VSS bitcell_8t
xbit3_0 wwl3 wbl0 wblb0 RWL3 RBL0 VDD VSS bitcell_8t
xbit3_1 wwl3 wbl1 wblb1 RWL3 RBL1 VDD VSS bitcell_8t
xbit3_2 wwl3 wbl2 wblb2 RWL3 RBL2 VDD VSS bitcell_8t
xbit3_3 wwl3 wbl3 wblb3 RWL3 RBL3 VDD VSS bitcell_8t
xbit4_0 wwl4 wbl0 wblb0 RWL4 RBL0 VDD VSS bitcell_8t
xbit4_1 wwl4 wbl1 wblb1 RWL4 RBL1 VDD VSS bitcell_8t
xbit4_2 wwl4 wbl2 wblb2 RWL4 RBL2 VDD VSS bitcell_8t
xbit4_3 wwl4 wbl3 wblb3 RWL4 RBL3 VDD VSS bitcell_8t
xbit5_0 wwl5 wbl0 wblb0 RWL5 RBL0 VDD VSS bitcell_8t
xbit5_1 wwl5 wbl1 wblb1 RWL5 RBL1 VDD VSS bitcell_8t
xbit5_2 wwl5 wbl2 wblb2 RWL5 RBL2 VDD VSS bitcell_8t
xbit5_3 wwl5 wbl3 wblb3 RWL5 RBL3 VDD VSS bitcell_8t
xbit6_0 wwl6 wbl0 wblb0 RWL6 RBL0 VDD VSS bitcell_8t
xbit6_1 wwl6 wbl1 wblb1 RWL6 RBL1 VDD VSS bitcell_8t
xbit6_2 wwl6 wbl2 wblb2 RWL6 RBL2 VDD VSS bitcell_8t
xbit6_3 wwl6 wbl3 wblb3 RWL6 RBL3 VDD VSS bitcell_8t
xbit7_0 wwl7 wbl0 wblb0 RWL7 RBL0 VDD VSS bitcell_8t
xbit7_1 wwl7 wbl1 wblb1 RWL7 RBL1 VDD VSS bitcell_8t
xbit7_2 wwl7 wbl2 wblb2 RWL7 RBL2 VDD VSS bitcell_8t
xbit7_3 wwl7 wbl3 wblb3 RWL7 RBL3 VDD VSS bitcell_8t
xbit8_0 wwl8 wbl0 wblb0 RWL8 RBL0 VDD VSS bitcell_8t
xbit8_1 wwl8 wbl1 wblb1 RWL8 RBL1 VDD VSS bitcell_8t
xbit8_2 wwl8 wbl2 wblb2 RWL8 RBL2 VDD VSS bitcell_8t
xbit8_3 wwl8 wbl3 wblb3 RWL8 RBL3 VDD VSS bitcell_8t
xbit9_0 wwl9 wbl0 wblb0 RWL9 RBL0 VDD VSS bitcell_8t
xbit9_1 wwl9 wbl1 wblb1 RWL9 RBL1 VDD VSS bitcell_8t
xbit9_2 wwl9 wbl2 wblb2 RWL9 RBL2 VDD VSS bitcell_8t
xbit9_3 wwl9 wbl3 wblb3 RWL9 RBL3 VDD VSS bitcell_8t
xbit10_0 wwl10 wbl0 wblb0 RWL10 RBL0 VDD VSS bitcell_8t
xbit10_1 wwl10 wbl1 wblb1 RWL10 RBL1 VDD VSS bitcell_8t
xbit10_2 wwl10 wbl2 wblb2 RWL10 RBL2 VDD VSS bitcell_8t
xbit10_3 wwl10 wbl3 wblb3 RWL10 RBL3 VDD VSS bitcell_8t
xbit11_0 wwl11 wbl0 wblb0 RWL11 RBL0 VDD VSS bitcell_8t
xbit11_1 wwl11 wbl1 wblb1 RWL11 RBL1 VDD VSS bitcell_8t
xbit11_2 wwl11 wbl2 wblb2 RWL11 RBL2 VDD VSS bitcell_8t
xbit11_3 wwl11 wbl3 wblb3 RWL11 RBL3 VDD VSS bitcell_8t
xbit12_0 wwl12 wbl0 wblb0 RWL12 RBL0 VDD VSS bitcell_8t
xbit12_1 wwl12 wbl1 wblb1 RWL12 RBL1 VDD VSS bitcell_8t
xbit12_2 wwl12 wbl2 wblb2 RWL12 RBL2 VDD VSS bitcell_8t
xbit12_3 wwl12 wbl3 wblb3 RWL12 RBL3 VDD VSS bitcell_8t
xbit13_0 wwl13 wbl0 wblb0 RWL13 RBL0 VDD VSS bitcell_8t
xbit13_1 wwl13 wbl1 wblb1 RWL13 RBL1 VDD VSS bitcell_8t
xbit13_2 wwl13 wbl2 wblb2 RWL13 RBL2 VDD VSS bitcell_8t
xbit13_3 wwl13 wbl3 wblb3 RWL13 RBL3 VDD VSS bitcell_8t
xbit14_0 wwl14 wbl0 wblb0 RWL14 RBL0 VDD VSS bitcell_8t
xbit14_1 wwl14 wbl1 wblb1 RWL14 RBL1 VDD VSS bitcell_8t
xbit14_2 wwl14 wbl2 wblb2 RWL14 RBL2 VDD VSS bitcell_8t
xbit14_3 wwl14 wbl3 wblb3 RWL14 RBL3 VDD VSS bitcell_8t
xbit15_0 wwl15 wbl0 wblb0 RWL15 RBL0 VDD VSS bitcell_8t
xbit15_1 wwl15 wbl1 wblb1 RWL15 RBL1 VDD VSS bitcell_8t
xbit15_2 wwl15 wbl2 wblb2 RWL15 RBL2 VDD VSS bitcell_8t
xbit15_3 wwl15 wbl3 wblb3 RWL15 RBL3 VDD VSS bitcell_8t

* replica column
xrep0 RWLR RBLR VDD VSS replica_cell
xrep1 RWLR RBLR VDD VSS replica_cell
xrep2 RWLR RBLR VDD VSS replica_cell
xrep3 RWLR RBLR VDD VSS replica_cell
xrep4 RWLR RBLR VDD VSS replica_cell
xrep5 RWLR RBLR VDD VSS replica_cell
xrep6 RWLR RBLR VDD VSS replica_cell
xrep7 RWLR RBLR VDD VSS replica_cell
xrep8 RWLR RBLR VDD VSS replica_cell
xrep9 RWLR RBLR VDD VSS replica_cell
xrep10 RWLR RBLR VDD VSS replica_cell
xrep11 RWLR RBLR VDD VSS replica_cell
xrep12 RWLR RBLR VDD VSS replica_cell
xrep13 RWLR RBLR VDD VSS replica_cell
xrep14 RWLR RBLR VDD VSS replica_cell
xrep15 RWLR RBLR VDD VSS replica_cell

* estimated wire loads, 16 cells of about 5 um on a bitline, 4 cells of about 8 um on a row
cwire_rbl0 RBL0 VSS 15f
cwire_rbl1 RBL1 VSS 15f
cwire_rbl2 RBL2 VSS 15f
cwire_rbl3 RBL3 VSS 15f
cwire_rblr RBLR VSS 15f
cwire_wbl0 wbl0 VSS 15f
cwire_wblb0 wblb0 VSS 15f
cwire_wbl1 wbl1 VSS 15f
cwire_wblb1 wblb1 VSS 15f
cwire_wbl2 wbl2 VSS 15f
cwire_wblb2 wblb2 VSS 15f
cwire_wbl3 wbl3 VSS 15f
cwire_wblb3 wblb3 VSS 15f
cwire_rwl0 RWL0 VSS 5f
cwire_wwl0 wwl0 VSS 5f
cwire_rwl1 RWL1 VSS 5f
cwire_wwl1 wwl1 VSS 5f
cwire_rwl2 RWL2 VSS 5f
cwire_wwl2 wwl2 VSS 5f
cwire_rwl3 RWL3 VSS 5f
cwire_wwl3 wwl3 VSS 5f
cwire_rwl4 RWL4 VSS 5f
cwire_wwl4 wwl4 VSS 5f
cwire_rwl5 RWL5 VSS 5f
cwire_wwl5 wwl5 VSS 5f
cwire_rwl6 RWL6 VSS 5f
cwire_wwl6 wwl6 VSS 5f
cwire_rwl7 RWL7 VSS 5f
cwire_wwl7 wwl7 VSS 5f
cwire_rwl8 RWL8 VSS 5f
cwire_wwl8 wwl8 VSS 5f
cwire_rwl9 RWL9 VSS 5f
cwire_wwl9 wwl9 VSS 5f
cwire_rwl10 RWL10 VSS 5f
cwire_wwl10 wwl10 VSS 5f
cwire_rwl11 RWL11 VSS 5f
cwire_wwl11 wwl11 VSS 5f
cwire_rwl12 RWL12 VSS 5f
cwire_wwl12 wwl12 VSS 5f
cwire_rwl13 RWL13 VSS 5f
cwire_wwl13 wwl13 VSS 5f
cwire_rwl14 RWL14 VSS 5f
cwire_wwl14 wwl14 VSS 5f
cwire_rwl15 RWL15 VSS 5f
cwire_wwl15 wwl15 VSS 5f
cwire_rwlr RWLR VSS 15f
.ends cim_array
