v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=WBLB}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=RWL}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=QB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MPD0: pull-down twice the access device} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=QB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MPD1: pull-down twice the access device} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPU0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=QB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {MPU0: minimum pull-up, loses to the access device in a write} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=Q}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MPU1: minimum pull-up} 540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MPG0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=WBL}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=WWL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {MPG0: access device} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=WWL}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {MPG1: access device} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRW L=4.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=RBL}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=RWL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {MRW: long wordline device, current source saturated to 0.35 V with high Early voltage, area for matching} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MRS L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=mid}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=Q}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {MRS: storage switch, a few mV at 1.5 uA} 1340 50 0 0 0.15 0.15 {}
