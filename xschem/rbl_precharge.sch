v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=PRE_N}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPRE: restores 0.68 pF within a few ns, small enough for little injection} -60 50 0 0 0.15 0.15 {}
