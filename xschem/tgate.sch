v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN W=0.5 L=0.15: one unit switch for one 18 fF capacitor unit, scaled by m with its capacitor; W near the lvt minimum keeps injection small} -60 80 0 0 0.25 0.25 {}
T {MP W=0.42 L=0.35: both at the pfet_01v8_lvt minimum; its channel charge at 1.4 V is what the bottom plate keeps when TRKB opens} -60 110 0 0 0.25 0.25 {}
T {bodies on the rails, junctions of one stripe each side} -60 140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -130 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -70 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -10 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
