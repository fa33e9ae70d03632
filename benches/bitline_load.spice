* precharge devices as in rbl_precharge, and the array's own bitline load
* (sixteen read ports)
xpre0 rbl0 pre_n vref vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1 rbl1 pre_n vref vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre2 rbl2 pre_n vref vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre3 rbl3 pre_n vref vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprer rblr pre_n vref vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccell0 rbl0 0 8f
ccell1 rbl1 0 8f
ccell2 rbl2 0 8f
ccell3 rbl3 0 8f
ccellr rblr 0 8f
