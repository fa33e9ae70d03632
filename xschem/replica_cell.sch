v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=RWL}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VSS}
T {read port of the data cell with the storage gate on VDD, always on from power-up} -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MRW L=4.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=RWL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {MRW: long wordline device, current source saturated to 0.35 V with high Early voltage, area for matching} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRS L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {MRS: storage switch, a few mV at 1.5 uA} 340 50 0 0 0.15 0.15 {}
