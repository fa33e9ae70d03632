* write and hold of the weight array at low supply

.param ibias=1.5u

* supply from zero, no initial conditions on the array
vvdd vdd 0 pwl(0 0 100n {vdd})
vvss vss 0 0
vvref vref 0 {vref}
ibias ibias 0 pwl(0 0 100n 0 150n {ibias})

* 50 MHz clock
vclk clk_src 0 pulse(0 {vdd} 0 150p 150p 9.85n 20n)
rclk clk_src clk 200

* writes: rows 0 to 15, complements in adjacent rows, then the complement pattern
vwe we_src 0 pwl(
+ 0 0 195n 0 195.15n {vdd} 515n {vdd} 515.15n 0 755n 0 755.15n {vdd}
+ 1075n {vdd} 1075.15n 0)
rwe we_src we 200
vwaddr0 waddr0_src 0 pwl(
+ 0 0 215n 0 215.15n {vdd} 235n {vdd} 235.15n 0 255n 0 255.15n {vdd}
+ 275n {vdd} 275.15n 0 295n 0 295.15n {vdd} 315n {vdd} 315.15n 0 335n 0 335.15n {vdd}
+ 355n {vdd} 355.15n 0 375n 0 375.15n {vdd} 395n {vdd} 395.15n 0 415n 0 415.15n {vdd}
+ 435n {vdd} 435.15n 0 455n 0 455.15n {vdd} 475n {vdd} 475.15n 0 495n 0 495.15n {vdd}
+ 755n {vdd} 755.15n 0 775n 0 775.15n {vdd} 795n {vdd} 795.15n 0 815n 0 815.15n {vdd}
+ 835n {vdd} 835.15n 0 855n 0 855.15n {vdd} 875n {vdd} 875.15n 0 895n 0 895.15n {vdd}
+ 915n {vdd} 915.15n 0 935n 0 935.15n {vdd} 955n {vdd} 955.15n 0 975n 0 975.15n {vdd}
+ 995n {vdd} 995.15n 0 1015n 0 1015.15n {vdd} 1035n {vdd} 1035.15n 0 1055n 0 1055.15n {vdd})
rwaddr0 waddr0_src waddr0 200
vwaddr1 waddr1_src 0 pwl(
+ 0 0 235n 0 235.15n {vdd} 275n {vdd} 275.15n 0 315n 0 315.15n {vdd}
+ 355n {vdd} 355.15n 0 395n 0 395.15n {vdd} 435n {vdd} 435.15n 0 475n 0 475.15n {vdd}
+ 755n {vdd} 755.15n 0 795n 0 795.15n {vdd} 835n {vdd} 835.15n 0 875n 0 875.15n {vdd}
+ 915n {vdd} 915.15n 0 955n 0 955.15n {vdd} 995n {vdd} 995.15n 0 1035n 0 1035.15n {vdd})
rwaddr1 waddr1_src waddr1 200
vwaddr2 waddr2_src 0 pwl(
+ 0 0 275n 0 275.15n {vdd} 355n {vdd} 355.15n 0 435n 0 435.15n {vdd}
+ 755n {vdd} 755.15n 0 835n 0 835.15n {vdd} 915n {vdd} 915.15n 0 995n 0 995.15n {vdd})
rwaddr2 waddr2_src waddr2 200
vwaddr3 waddr3_src 0 pwl(
+ 0 0 355n 0 355.15n {vdd} 755n {vdd} 755.15n 0 915n 0 915.15n {vdd})
rwaddr3 waddr3_src waddr3 200
vwdata0 wdata0_src 0 pwl(
+ 0 0 225n 0 225.15n {vdd} 245n {vdd} 245.15n 0 265n 0 265.15n {vdd}
+ 285n {vdd} 285.15n 0 305n 0 305.15n {vdd} 325n {vdd} 325.15n 0 345n 0 345.15n {vdd}
+ 365n {vdd} 365.15n 0 385n 0 385.15n {vdd} 405n {vdd} 405.15n 0 425n 0 425.15n {vdd}
+ 445n {vdd} 445.15n 0 465n 0 465.15n {vdd} 485n {vdd} 485.15n 0 505n 0 505.15n {vdd}
+ 785n {vdd} 785.15n 0 805n 0 805.15n {vdd} 825n {vdd} 825.15n 0 845n 0 845.15n {vdd}
+ 865n {vdd} 865.15n 0 885n 0 885.15n {vdd} 905n {vdd} 905.15n 0 925n 0 925.15n {vdd}
+ 945n {vdd} 945.15n 0 965n 0 965.15n {vdd} 985n {vdd} 985.15n 0 1005n 0 1005.15n {vdd}
+ 1025n {vdd} 1025.15n 0 1045n 0 1045.15n {vdd} 1065n {vdd} 1065.15n 0)
rwdata0 wdata0_src wdata0 200
vwdata1 wdata1_src 0 pwl(
+ 0 0 205n 0 205.15n {vdd} 225n {vdd} 225.15n 0 245n 0 245.15n {vdd}
+ 265n {vdd} 265.15n 0 285n 0 285.15n {vdd} 305n {vdd} 305.15n 0 325n 0 325.15n {vdd}
+ 345n {vdd} 345.15n 0 365n 0 365.15n {vdd} 385n {vdd} 385.15n 0 405n 0 405.15n {vdd}
+ 425n {vdd} 425.15n 0 445n 0 445.15n {vdd} 465n {vdd} 465.15n 0 485n 0 485.15n {vdd}
+ 505n {vdd} 505.15n 0 785n 0 785.15n {vdd} 805n {vdd} 805.15n 0 825n 0 825.15n {vdd}
+ 845n {vdd} 845.15n 0 865n 0 865.15n {vdd} 885n {vdd} 885.15n 0 905n 0 905.15n {vdd}
+ 925n {vdd} 925.15n 0 945n 0 945.15n {vdd} 965n {vdd} 965.15n 0 985n 0 985.15n {vdd}
+ 1005n {vdd} 1005.15n 0 1025n 0 1025.15n {vdd} 1045n {vdd} 1045.15n 0 1065n 0 1065.15n {vdd})
rwdata1 wdata1_src wdata1 200
vwdata2 wdata2_src 0 pwl(
+ 0 0 225n 0 225.15n {vdd} 245n {vdd} 245.15n 0 265n 0 265.15n {vdd}
+ 285n {vdd} 285.15n 0 305n 0 305.15n {vdd} 325n {vdd} 325.15n 0 345n 0 345.15n {vdd}
+ 365n {vdd} 365.15n 0 385n 0 385.15n {vdd} 405n {vdd} 405.15n 0 425n 0 425.15n {vdd}
+ 445n {vdd} 445.15n 0 465n 0 465.15n {vdd} 485n {vdd} 485.15n 0 505n 0 505.15n {vdd}
+ 785n {vdd} 785.15n 0 805n 0 805.15n {vdd} 825n {vdd} 825.15n 0 845n 0 845.15n {vdd}
+ 865n {vdd} 865.15n 0 885n 0 885.15n {vdd} 905n {vdd} 905.15n 0 925n 0 925.15n {vdd}
+ 945n {vdd} 945.15n 0 965n 0 965.15n {vdd} 985n {vdd} 985.15n 0 1005n 0 1005.15n {vdd}
+ 1025n {vdd} 1025.15n 0 1045n 0 1045.15n {vdd} 1065n {vdd} 1065.15n 0)
rwdata2 wdata2_src wdata2 200
vwdata3 wdata3_src 0 pwl(
+ 0 0 205n 0 205.15n {vdd} 225n {vdd} 225.15n 0 245n 0 245.15n {vdd}
+ 265n {vdd} 265.15n 0 285n 0 285.15n {vdd} 305n {vdd} 305.15n 0 325n 0 325.15n {vdd}
+ 345n {vdd} 345.15n 0 365n 0 365.15n {vdd} 385n {vdd} 385.15n 0 405n 0 405.15n {vdd}
+ 425n {vdd} 425.15n 0 445n 0 445.15n {vdd} 465n {vdd} 465.15n 0 485n 0 485.15n {vdd}
+ 505n {vdd} 505.15n 0 785n 0 785.15n {vdd} 805n {vdd} 805.15n 0 825n 0 825.15n {vdd}
+ 845n {vdd} 845.15n 0 865n 0 865.15n {vdd} 885n {vdd} 885.15n 0 905n 0 905.15n {vdd}
+ 925n {vdd} 925.15n 0 945n 0 945.15n {vdd} 965n {vdd} 965.15n 0 985n 0 985.15n {vdd}
+ 1005n {vdd} 1005.15n 0 1025n 0 1025.15n {vdd} 1045n {vdd} 1045.15n 0 1065n 0 1065.15n {vdd})
rwdata3 wdata3_src wdata3 200

* reads of all sixteen rows, two back to back after each write pass
vbusy busy_src 0 pwl(
+ 0 0 560.5n 0 560.65n {vdd} 630.5n {vdd} 630.65n 0 640.5n 0 640.65n {vdd}
+ 710.5n {vdd} 710.65n 0 1120.5n 0 1120.65n {vdd} 1190.5n {vdd} 1190.65n 0 1200.5n 0 1200.65n {vdd}
+ 1270.5n {vdd} 1270.65n 0)
rbusy busy_src busy 200
vpre pre_n_src 0 pwl(
+ 0 0 110n 0 110.15n {vdd} 560.5n {vdd} 560.65n 0 580.5n 0 580.65n {vdd}
+ 640.5n {vdd} 640.65n 0 660.5n 0 660.65n {vdd} 1120.5n {vdd} 1120.65n 0 1140.5n 0 1140.65n {vdd}
+ 1200.5n {vdd} 1200.65n 0 1220.5n 0 1220.65n {vdd})
rpre pre_n_src pre_n 200
vrden rden_src 0 pwl(
+ 0 0 570.5n 0 570.65n {vdd} 601n {vdd} 601.15n 0 650.5n 0 650.65n {vdd}
+ 681n {vdd} 681.15n 0 1130.5n 0 1130.65n {vdd} 1161n {vdd} 1161.15n 0 1210.5n 0 1210.65n {vdd}
+ 1241n {vdd} 1241.15n 0)
rrden rden_src rden 200
vact act_src 0 pwl(0 0 100n 0 100.15n {vdd})
ract0 act_src act0 200
ract1 act_src act1 200
ract2 act_src act2 200
ract3 act_src act3 200
ract4 act_src act4 200
ract5 act_src act5 200
ract6 act_src act6 200
ract7 act_src act7 200
ract8 act_src act8 200
ract9 act_src act9 200
ract10 act_src act10 200
ract11 act_src act11 200
ract12 act_src act12 200
ract13 act_src act13 200
ract14 act_src act14 200
ract15 act_src act15 200

.include $ROOT/spice/cim_array.spice
.include $ROOT/spice/read_frontend.spice

xarray vdd vdd vss clk we busy waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr rbl0 rbl1 rbl2 rbl3 rblr cim_array
xfront vdd vss vref ibias pre_n rden busy act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr rbl0 rbl1 rbl2 rbl3 rblr read_frontend

* shift-add load estimate, 32 capacitor units and wiring on every bitline
cload_rbl0 rbl0 vss 0.68p
cload_rbl1 rbl1 vss 0.68p
cload_rbl2 rbl2 vss 0.68p
cload_rbl3 rbl3 vss 0.68p
cload_rblr rblr vss 0.68p

* KLU took the ss_cold run from 492 to 277 s of CPU (doc/cpu_time.rst)
.options klu

.control
set num_threads=1
save v(vdd)
save v(xarray.xbit0_0.q) v(xarray.xbit0_0.qb) v(xarray.xbit0_1.q) v(xarray.xbit0_1.qb) v(xarray.xbit0_2.q) v(xarray.xbit0_2.qb) v(xarray.xbit0_3.q) v(xarray.xbit0_3.qb) v(xarray.xbit1_0.q) v(xarray.xbit1_0.qb) v(xarray.xbit1_1.q) v(xarray.xbit1_1.qb) v(xarray.xbit1_2.q) v(xarray.xbit1_2.qb) v(xarray.xbit1_3.q) v(xarray.xbit1_3.qb) v(xarray.xbit2_0.q) v(xarray.xbit2_0.qb) v(xarray.xbit2_1.q) v(xarray.xbit2_1.qb) v(xarray.xbit2_2.q) v(xarray.xbit2_2.qb) v(xarray.xbit2_3.q) v(xarray.xbit2_3.qb) v(xarray.xbit3_0.q) v(xarray.xbit3_0.qb) v(xarray.xbit3_1.q) v(xarray.xbit3_1.qb) v(xarray.xbit3_2.q) v(xarray.xbit3_2.qb) v(xarray.xbit3_3.q) v(xarray.xbit3_3.qb) v(xarray.xbit4_0.q) v(xarray.xbit4_0.qb) v(xarray.xbit4_1.q) v(xarray.xbit4_1.qb) v(xarray.xbit4_2.q) v(xarray.xbit4_2.qb) v(xarray.xbit4_3.q) v(xarray.xbit4_3.qb) v(xarray.xbit5_0.q) v(xarray.xbit5_0.qb) v(xarray.xbit5_1.q) v(xarray.xbit5_1.qb) v(xarray.xbit5_2.q) v(xarray.xbit5_2.qb) v(xarray.xbit5_3.q) v(xarray.xbit5_3.qb) v(xarray.xbit6_0.q) v(xarray.xbit6_0.qb) v(xarray.xbit6_1.q) v(xarray.xbit6_1.qb) v(xarray.xbit6_2.q) v(xarray.xbit6_2.qb) v(xarray.xbit6_3.q) v(xarray.xbit6_3.qb) v(xarray.xbit7_0.q) v(xarray.xbit7_0.qb) v(xarray.xbit7_1.q) v(xarray.xbit7_1.qb) v(xarray.xbit7_2.q) v(xarray.xbit7_2.qb) v(xarray.xbit7_3.q) v(xarray.xbit7_3.qb) v(xarray.xbit8_0.q) v(xarray.xbit8_0.qb) v(xarray.xbit8_1.q) v(xarray.xbit8_1.qb) v(xarray.xbit8_2.q) v(xarray.xbit8_2.qb) v(xarray.xbit8_3.q) v(xarray.xbit8_3.qb) v(xarray.xbit9_0.q) v(xarray.xbit9_0.qb) v(xarray.xbit9_1.q) v(xarray.xbit9_1.qb) v(xarray.xbit9_2.q) v(xarray.xbit9_2.qb) v(xarray.xbit9_3.q) v(xarray.xbit9_3.qb) v(xarray.xbit10_0.q) v(xarray.xbit10_0.qb) v(xarray.xbit10_1.q) v(xarray.xbit10_1.qb) v(xarray.xbit10_2.q) v(xarray.xbit10_2.qb) v(xarray.xbit10_3.q) v(xarray.xbit10_3.qb) v(xarray.xbit11_0.q) v(xarray.xbit11_0.qb) v(xarray.xbit11_1.q) v(xarray.xbit11_1.qb) v(xarray.xbit11_2.q) v(xarray.xbit11_2.qb) v(xarray.xbit11_3.q) v(xarray.xbit11_3.qb) v(xarray.xbit12_0.q) v(xarray.xbit12_0.qb) v(xarray.xbit12_1.q) v(xarray.xbit12_1.qb) v(xarray.xbit12_2.q) v(xarray.xbit12_2.qb) v(xarray.xbit12_3.q) v(xarray.xbit12_3.qb) v(xarray.xbit13_0.q) v(xarray.xbit13_0.qb) v(xarray.xbit13_1.q) v(xarray.xbit13_1.qb) v(xarray.xbit13_2.q) v(xarray.xbit13_2.qb) v(xarray.xbit13_3.q) v(xarray.xbit13_3.qb) v(xarray.xbit14_0.q) v(xarray.xbit14_0.qb) v(xarray.xbit14_1.q) v(xarray.xbit14_1.qb) v(xarray.xbit14_2.q) v(xarray.xbit14_2.qb) v(xarray.xbit14_3.q) v(xarray.xbit14_3.qb) v(xarray.xbit15_0.q) v(xarray.xbit15_0.qb) v(xarray.xbit15_1.q) v(xarray.xbit15_1.qb) v(xarray.xbit15_2.q) v(xarray.xbit15_2.qb) v(xarray.xbit15_3.q) v(xarray.xbit15_3.qb)
tran 1n 1290n

* storage nodes are read on a 1 ns grid, index n at n ns, so no per-node measure is printed
linearize
* a 1 must sit above 0.6 VDD and a 0 below 0.4 VDD
let vsup = v(vdd)[1285]
let high = 0.6*vsup
let low = 0.4*vsup
let bit_errors = 0
* after the first write
let bit_errors = bit_errors + (((v(xarray.xbit0_0.q)[540] gt low) + (v(xarray.xbit0_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_1.q)[540] lt high) + (v(xarray.xbit0_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_2.q)[540] gt low) + (v(xarray.xbit0_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_3.q)[540] lt high) + (v(xarray.xbit0_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_0.q)[540] lt high) + (v(xarray.xbit1_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_1.q)[540] gt low) + (v(xarray.xbit1_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_2.q)[540] lt high) + (v(xarray.xbit1_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_3.q)[540] gt low) + (v(xarray.xbit1_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_0.q)[540] gt low) + (v(xarray.xbit2_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_1.q)[540] lt high) + (v(xarray.xbit2_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_2.q)[540] gt low) + (v(xarray.xbit2_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_3.q)[540] lt high) + (v(xarray.xbit2_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_0.q)[540] lt high) + (v(xarray.xbit3_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_1.q)[540] gt low) + (v(xarray.xbit3_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_2.q)[540] lt high) + (v(xarray.xbit3_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_3.q)[540] gt low) + (v(xarray.xbit3_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_0.q)[540] gt low) + (v(xarray.xbit4_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_1.q)[540] lt high) + (v(xarray.xbit4_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_2.q)[540] gt low) + (v(xarray.xbit4_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_3.q)[540] lt high) + (v(xarray.xbit4_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_0.q)[540] lt high) + (v(xarray.xbit5_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_1.q)[540] gt low) + (v(xarray.xbit5_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_2.q)[540] lt high) + (v(xarray.xbit5_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_3.q)[540] gt low) + (v(xarray.xbit5_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_0.q)[540] gt low) + (v(xarray.xbit6_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_1.q)[540] lt high) + (v(xarray.xbit6_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_2.q)[540] gt low) + (v(xarray.xbit6_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_3.q)[540] lt high) + (v(xarray.xbit6_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_0.q)[540] lt high) + (v(xarray.xbit7_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_1.q)[540] gt low) + (v(xarray.xbit7_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_2.q)[540] lt high) + (v(xarray.xbit7_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_3.q)[540] gt low) + (v(xarray.xbit7_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_0.q)[540] gt low) + (v(xarray.xbit8_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_1.q)[540] lt high) + (v(xarray.xbit8_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_2.q)[540] gt low) + (v(xarray.xbit8_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_3.q)[540] lt high) + (v(xarray.xbit8_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_0.q)[540] lt high) + (v(xarray.xbit9_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_1.q)[540] gt low) + (v(xarray.xbit9_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_2.q)[540] lt high) + (v(xarray.xbit9_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_3.q)[540] gt low) + (v(xarray.xbit9_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_0.q)[540] gt low) + (v(xarray.xbit10_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_1.q)[540] lt high) + (v(xarray.xbit10_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_2.q)[540] gt low) + (v(xarray.xbit10_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_3.q)[540] lt high) + (v(xarray.xbit10_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_0.q)[540] lt high) + (v(xarray.xbit11_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_1.q)[540] gt low) + (v(xarray.xbit11_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_2.q)[540] lt high) + (v(xarray.xbit11_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_3.q)[540] gt low) + (v(xarray.xbit11_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_0.q)[540] gt low) + (v(xarray.xbit12_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_1.q)[540] lt high) + (v(xarray.xbit12_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_2.q)[540] gt low) + (v(xarray.xbit12_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_3.q)[540] lt high) + (v(xarray.xbit12_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_0.q)[540] lt high) + (v(xarray.xbit13_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_1.q)[540] gt low) + (v(xarray.xbit13_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_2.q)[540] lt high) + (v(xarray.xbit13_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_3.q)[540] gt low) + (v(xarray.xbit13_3.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_0.q)[540] gt low) + (v(xarray.xbit14_0.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_1.q)[540] lt high) + (v(xarray.xbit14_1.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_2.q)[540] gt low) + (v(xarray.xbit14_2.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_3.q)[540] lt high) + (v(xarray.xbit14_3.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_0.q)[540] lt high) + (v(xarray.xbit15_0.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_1.q)[540] gt low) + (v(xarray.xbit15_1.qb)[540] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_2.q)[540] lt high) + (v(xarray.xbit15_2.qb)[540] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_3.q)[540] gt low) + (v(xarray.xbit15_3.qb)[540] lt high)) gt 0)
* after the first reads
let bit_errors = bit_errors + (((v(xarray.xbit0_0.q)[725] gt low) + (v(xarray.xbit0_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_1.q)[725] lt high) + (v(xarray.xbit0_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_2.q)[725] gt low) + (v(xarray.xbit0_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_3.q)[725] lt high) + (v(xarray.xbit0_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_0.q)[725] lt high) + (v(xarray.xbit1_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_1.q)[725] gt low) + (v(xarray.xbit1_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_2.q)[725] lt high) + (v(xarray.xbit1_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_3.q)[725] gt low) + (v(xarray.xbit1_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_0.q)[725] gt low) + (v(xarray.xbit2_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_1.q)[725] lt high) + (v(xarray.xbit2_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_2.q)[725] gt low) + (v(xarray.xbit2_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_3.q)[725] lt high) + (v(xarray.xbit2_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_0.q)[725] lt high) + (v(xarray.xbit3_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_1.q)[725] gt low) + (v(xarray.xbit3_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_2.q)[725] lt high) + (v(xarray.xbit3_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_3.q)[725] gt low) + (v(xarray.xbit3_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_0.q)[725] gt low) + (v(xarray.xbit4_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_1.q)[725] lt high) + (v(xarray.xbit4_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_2.q)[725] gt low) + (v(xarray.xbit4_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_3.q)[725] lt high) + (v(xarray.xbit4_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_0.q)[725] lt high) + (v(xarray.xbit5_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_1.q)[725] gt low) + (v(xarray.xbit5_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_2.q)[725] lt high) + (v(xarray.xbit5_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_3.q)[725] gt low) + (v(xarray.xbit5_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_0.q)[725] gt low) + (v(xarray.xbit6_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_1.q)[725] lt high) + (v(xarray.xbit6_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_2.q)[725] gt low) + (v(xarray.xbit6_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_3.q)[725] lt high) + (v(xarray.xbit6_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_0.q)[725] lt high) + (v(xarray.xbit7_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_1.q)[725] gt low) + (v(xarray.xbit7_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_2.q)[725] lt high) + (v(xarray.xbit7_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_3.q)[725] gt low) + (v(xarray.xbit7_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_0.q)[725] gt low) + (v(xarray.xbit8_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_1.q)[725] lt high) + (v(xarray.xbit8_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_2.q)[725] gt low) + (v(xarray.xbit8_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_3.q)[725] lt high) + (v(xarray.xbit8_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_0.q)[725] lt high) + (v(xarray.xbit9_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_1.q)[725] gt low) + (v(xarray.xbit9_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_2.q)[725] lt high) + (v(xarray.xbit9_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_3.q)[725] gt low) + (v(xarray.xbit9_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_0.q)[725] gt low) + (v(xarray.xbit10_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_1.q)[725] lt high) + (v(xarray.xbit10_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_2.q)[725] gt low) + (v(xarray.xbit10_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_3.q)[725] lt high) + (v(xarray.xbit10_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_0.q)[725] lt high) + (v(xarray.xbit11_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_1.q)[725] gt low) + (v(xarray.xbit11_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_2.q)[725] lt high) + (v(xarray.xbit11_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_3.q)[725] gt low) + (v(xarray.xbit11_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_0.q)[725] gt low) + (v(xarray.xbit12_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_1.q)[725] lt high) + (v(xarray.xbit12_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_2.q)[725] gt low) + (v(xarray.xbit12_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_3.q)[725] lt high) + (v(xarray.xbit12_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_0.q)[725] lt high) + (v(xarray.xbit13_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_1.q)[725] gt low) + (v(xarray.xbit13_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_2.q)[725] lt high) + (v(xarray.xbit13_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_3.q)[725] gt low) + (v(xarray.xbit13_3.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_0.q)[725] gt low) + (v(xarray.xbit14_0.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_1.q)[725] lt high) + (v(xarray.xbit14_1.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_2.q)[725] gt low) + (v(xarray.xbit14_2.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_3.q)[725] lt high) + (v(xarray.xbit14_3.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_0.q)[725] lt high) + (v(xarray.xbit15_0.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_1.q)[725] gt low) + (v(xarray.xbit15_1.qb)[725] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_2.q)[725] lt high) + (v(xarray.xbit15_2.qb)[725] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_3.q)[725] gt low) + (v(xarray.xbit15_3.qb)[725] lt high)) gt 0)
* after the complement write
let bit_errors = bit_errors + (((v(xarray.xbit0_0.q)[1100] lt high) + (v(xarray.xbit0_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_1.q)[1100] gt low) + (v(xarray.xbit0_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_2.q)[1100] lt high) + (v(xarray.xbit0_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_3.q)[1100] gt low) + (v(xarray.xbit0_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_0.q)[1100] gt low) + (v(xarray.xbit1_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_1.q)[1100] lt high) + (v(xarray.xbit1_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_2.q)[1100] gt low) + (v(xarray.xbit1_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_3.q)[1100] lt high) + (v(xarray.xbit1_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_0.q)[1100] lt high) + (v(xarray.xbit2_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_1.q)[1100] gt low) + (v(xarray.xbit2_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_2.q)[1100] lt high) + (v(xarray.xbit2_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_3.q)[1100] gt low) + (v(xarray.xbit2_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_0.q)[1100] gt low) + (v(xarray.xbit3_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_1.q)[1100] lt high) + (v(xarray.xbit3_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_2.q)[1100] gt low) + (v(xarray.xbit3_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_3.q)[1100] lt high) + (v(xarray.xbit3_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_0.q)[1100] lt high) + (v(xarray.xbit4_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_1.q)[1100] gt low) + (v(xarray.xbit4_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_2.q)[1100] lt high) + (v(xarray.xbit4_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_3.q)[1100] gt low) + (v(xarray.xbit4_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_0.q)[1100] gt low) + (v(xarray.xbit5_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_1.q)[1100] lt high) + (v(xarray.xbit5_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_2.q)[1100] gt low) + (v(xarray.xbit5_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_3.q)[1100] lt high) + (v(xarray.xbit5_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_0.q)[1100] lt high) + (v(xarray.xbit6_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_1.q)[1100] gt low) + (v(xarray.xbit6_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_2.q)[1100] lt high) + (v(xarray.xbit6_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_3.q)[1100] gt low) + (v(xarray.xbit6_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_0.q)[1100] gt low) + (v(xarray.xbit7_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_1.q)[1100] lt high) + (v(xarray.xbit7_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_2.q)[1100] gt low) + (v(xarray.xbit7_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_3.q)[1100] lt high) + (v(xarray.xbit7_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_0.q)[1100] lt high) + (v(xarray.xbit8_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_1.q)[1100] gt low) + (v(xarray.xbit8_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_2.q)[1100] lt high) + (v(xarray.xbit8_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_3.q)[1100] gt low) + (v(xarray.xbit8_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_0.q)[1100] gt low) + (v(xarray.xbit9_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_1.q)[1100] lt high) + (v(xarray.xbit9_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_2.q)[1100] gt low) + (v(xarray.xbit9_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_3.q)[1100] lt high) + (v(xarray.xbit9_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_0.q)[1100] lt high) + (v(xarray.xbit10_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_1.q)[1100] gt low) + (v(xarray.xbit10_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_2.q)[1100] lt high) + (v(xarray.xbit10_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_3.q)[1100] gt low) + (v(xarray.xbit10_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_0.q)[1100] gt low) + (v(xarray.xbit11_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_1.q)[1100] lt high) + (v(xarray.xbit11_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_2.q)[1100] gt low) + (v(xarray.xbit11_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_3.q)[1100] lt high) + (v(xarray.xbit11_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_0.q)[1100] lt high) + (v(xarray.xbit12_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_1.q)[1100] gt low) + (v(xarray.xbit12_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_2.q)[1100] lt high) + (v(xarray.xbit12_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_3.q)[1100] gt low) + (v(xarray.xbit12_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_0.q)[1100] gt low) + (v(xarray.xbit13_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_1.q)[1100] lt high) + (v(xarray.xbit13_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_2.q)[1100] gt low) + (v(xarray.xbit13_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_3.q)[1100] lt high) + (v(xarray.xbit13_3.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_0.q)[1100] lt high) + (v(xarray.xbit14_0.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_1.q)[1100] gt low) + (v(xarray.xbit14_1.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_2.q)[1100] lt high) + (v(xarray.xbit14_2.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_3.q)[1100] gt low) + (v(xarray.xbit14_3.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_0.q)[1100] gt low) + (v(xarray.xbit15_0.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_1.q)[1100] lt high) + (v(xarray.xbit15_1.qb)[1100] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_2.q)[1100] gt low) + (v(xarray.xbit15_2.qb)[1100] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_3.q)[1100] lt high) + (v(xarray.xbit15_3.qb)[1100] gt low)) gt 0)
* after the second reads
let bit_errors = bit_errors + (((v(xarray.xbit0_0.q)[1285] lt high) + (v(xarray.xbit0_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_1.q)[1285] gt low) + (v(xarray.xbit0_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_2.q)[1285] lt high) + (v(xarray.xbit0_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit0_3.q)[1285] gt low) + (v(xarray.xbit0_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_0.q)[1285] gt low) + (v(xarray.xbit1_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_1.q)[1285] lt high) + (v(xarray.xbit1_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_2.q)[1285] gt low) + (v(xarray.xbit1_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit1_3.q)[1285] lt high) + (v(xarray.xbit1_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_0.q)[1285] lt high) + (v(xarray.xbit2_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_1.q)[1285] gt low) + (v(xarray.xbit2_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_2.q)[1285] lt high) + (v(xarray.xbit2_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit2_3.q)[1285] gt low) + (v(xarray.xbit2_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_0.q)[1285] gt low) + (v(xarray.xbit3_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_1.q)[1285] lt high) + (v(xarray.xbit3_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_2.q)[1285] gt low) + (v(xarray.xbit3_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit3_3.q)[1285] lt high) + (v(xarray.xbit3_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_0.q)[1285] lt high) + (v(xarray.xbit4_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_1.q)[1285] gt low) + (v(xarray.xbit4_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_2.q)[1285] lt high) + (v(xarray.xbit4_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit4_3.q)[1285] gt low) + (v(xarray.xbit4_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_0.q)[1285] gt low) + (v(xarray.xbit5_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_1.q)[1285] lt high) + (v(xarray.xbit5_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_2.q)[1285] gt low) + (v(xarray.xbit5_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit5_3.q)[1285] lt high) + (v(xarray.xbit5_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_0.q)[1285] lt high) + (v(xarray.xbit6_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_1.q)[1285] gt low) + (v(xarray.xbit6_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_2.q)[1285] lt high) + (v(xarray.xbit6_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit6_3.q)[1285] gt low) + (v(xarray.xbit6_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_0.q)[1285] gt low) + (v(xarray.xbit7_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_1.q)[1285] lt high) + (v(xarray.xbit7_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_2.q)[1285] gt low) + (v(xarray.xbit7_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit7_3.q)[1285] lt high) + (v(xarray.xbit7_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_0.q)[1285] lt high) + (v(xarray.xbit8_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_1.q)[1285] gt low) + (v(xarray.xbit8_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_2.q)[1285] lt high) + (v(xarray.xbit8_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit8_3.q)[1285] gt low) + (v(xarray.xbit8_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_0.q)[1285] gt low) + (v(xarray.xbit9_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_1.q)[1285] lt high) + (v(xarray.xbit9_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_2.q)[1285] gt low) + (v(xarray.xbit9_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit9_3.q)[1285] lt high) + (v(xarray.xbit9_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_0.q)[1285] lt high) + (v(xarray.xbit10_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_1.q)[1285] gt low) + (v(xarray.xbit10_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_2.q)[1285] lt high) + (v(xarray.xbit10_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit10_3.q)[1285] gt low) + (v(xarray.xbit10_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_0.q)[1285] gt low) + (v(xarray.xbit11_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_1.q)[1285] lt high) + (v(xarray.xbit11_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_2.q)[1285] gt low) + (v(xarray.xbit11_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit11_3.q)[1285] lt high) + (v(xarray.xbit11_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_0.q)[1285] lt high) + (v(xarray.xbit12_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_1.q)[1285] gt low) + (v(xarray.xbit12_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_2.q)[1285] lt high) + (v(xarray.xbit12_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit12_3.q)[1285] gt low) + (v(xarray.xbit12_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_0.q)[1285] gt low) + (v(xarray.xbit13_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_1.q)[1285] lt high) + (v(xarray.xbit13_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_2.q)[1285] gt low) + (v(xarray.xbit13_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit13_3.q)[1285] lt high) + (v(xarray.xbit13_3.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_0.q)[1285] lt high) + (v(xarray.xbit14_0.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_1.q)[1285] gt low) + (v(xarray.xbit14_1.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_2.q)[1285] lt high) + (v(xarray.xbit14_2.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit14_3.q)[1285] gt low) + (v(xarray.xbit14_3.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_0.q)[1285] gt low) + (v(xarray.xbit15_0.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_1.q)[1285] lt high) + (v(xarray.xbit15_1.qb)[1285] gt low)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_2.q)[1285] gt low) + (v(xarray.xbit15_2.qb)[1285] lt high)) gt 0)
let bit_errors = bit_errors + (((v(xarray.xbit15_3.q)[1285] lt high) + (v(xarray.xbit15_3.qb)[1285] gt low)) gt 0)

print bit_errors
.endc

.end
