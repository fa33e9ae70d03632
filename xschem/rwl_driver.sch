v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ACT}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=RDEN}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VRWL}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=RWL}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_act L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ACT_N}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ACT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP_act L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=ACT_N}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=ACT}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN_sel_0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=sel_s0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=ACT}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN_sel_1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=SEL_N}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=sel_s0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=RDEN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_sel_0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=SEL_N}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=ACT}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP_sel_1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=SEL_N}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=RDEN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN_sel L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=SEL}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=SEL_N}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP_sel L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=SEL}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=SEL_N}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN_dum_0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=dum_s0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=ACT_N}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN_dum_1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=DUM_N}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l38 lab=dum_s0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=RDEN}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP_dum_0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l42 lab=DUM_N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l43 lab=ACT_N}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP_dum_1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l46 lab=DUM_N}
C {devices/lab_pin.sym} 180 200 0 0 {name=l47 lab=RDEN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_dum L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l49 lab=DUM}
C {devices/lab_pin.sym} 420 230 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l51 lab=DUM_N}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP_dum L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l54 lab=DUM}
C {devices/lab_pin.sym} 580 200 0 0 {name=l55 lab=DUM_N}
C {devices/lab_pin.sym} 620 200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MTN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l57 lab=RWL}
C {devices/lab_pin.sym} 820 230 0 0 {name=l58 lab=VRWL}
C {devices/lab_pin.sym} 780 200 0 0 {name=l59 lab=SEL}
C {devices/lab_pin.sym} 820 200 0 0 {name=l60 lab=VSS}
T {MTN: low threshold, passes 0.6 to 0.9 V} 740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MTP L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l61 lab=VRWL}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l62 lab=RWL}
C {devices/lab_pin.sym} 980 200 0 0 {name=l63 lab=SEL_N}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l64 lab=VDD}
T {MTP: helps the pass device near 0.9 V, minimum length of the low-threshold PMOS} 940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MOFF L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l65 lab=RWL}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l67 lab=SEL_N}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l68 lab=VSS}
T {MOFF: holds an idle wordline at VSS} 1140 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l69 lab=DMY}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l70 lab=VRWL}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l71 lab=DUM}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l72 lab=VSS}
T {MDN: same switch as the wordline side} 1340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MDP L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l73 lab=VRWL}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l74 lab=DMY}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l75 lab=DUM_N}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l76 lab=VDD}
T {MDP: same switch as the wordline side} 1540 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MDOFF L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l77 lab=DMY}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l79 lab=DUM_N}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l80 lab=VSS}
T {MDOFF: empties the dummy between reads} 1740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDL0 L=2.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 430 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l83 lab=DMY}
C {devices/lab_pin.sym} 20 400 0 0 {name=l84 lab=VSS}
T {MDL0: stands for one read port of an idle row. L=2 against the port's 4: a port in saturation shows only part of its gate, and 2 matched the V_RWL droop best at 1.1 IBIAS (doc/failures/dummy_row_load.rst)} -60 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MDL1 L=2.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 220 430 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l87 lab=DMY}
C {devices/lab_pin.sym} 220 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDL2 L=2.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l91 lab=DMY}
C {devices/lab_pin.sym} 420 400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MDL3 L=2.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 620 430 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l95 lab=DMY}
C {devices/lab_pin.sym} 620 400 0 0 {name=l96 lab=VSS}
T {C estimate: a row wordline across four cells is about 4 fF, left to the array} 740 400 0 0 0.2 0.2 {}
