v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=WBL}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=D_N}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN_d: data complement} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP_d L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=D_N}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN_bl_0 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=bl_s0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MN_bl_0: pulls the bitline of 16 access devices low against the cell pull-up} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN_bl_1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=WBL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=bl_s0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=D_N}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_bl_0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=WBL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP_bl_1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=WBL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=D_N}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN_blb_0 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=blb_s0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {MN_blb_0: same as the true side} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN_blb_1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=WBLB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=blb_s0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP_blb_0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l34 lab=WBLB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=EN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP_blb_1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l38 lab=WBLB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=D}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VDD}
