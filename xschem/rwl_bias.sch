v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=BOOST}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VRWL}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
T {IBIAS mirror, the testbench sinks about 1.5 uA out of the IBIAS pin} -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPIN L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {MPIN: input diode, long for mirror matching} -60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPREP L=2 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 220 130 0 0 {name=l7 lab=VG}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=VDD}
T {MPREP: 1.1 IBIAS into the replica stack, so a read port draws 1.1 IBIAS. At 1:1 the measured SUM wiring of the drawn core left 5.97 mV a LSB at ss_cold (doc/failures/lsb_sum_wiring.rst)} 140 150 0 0 0.15 0.15 {}
T {replica stack: VG = VD + Vgs of one follower unit at IBIAS} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MFR L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VG}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VG}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=VD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {MFR: follower unit, low Vt for headroom at 1.7 V, short to keep VG light at start-up} -60 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MRD L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l13 lab=VD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l14 lab=VD}
C {devices/lab_pin.sym} 220 430 0 0 {name=l15 lab=md}
C {devices/lab_pin.sym} 220 400 0 0 {name=l16 lab=VSS}
T {MRD: wordline device of the read port, sets V_RWL for IBIAS} 140 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MRDS L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l17 lab=md}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 430 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l20 lab=VSS}
T {MRDS: storage switch of the read port} 340 450 0 0 0.15 0.15 {}
T {follower from VDD to V_RWL, always-on unit and its read-port load} -60 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MF0 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l22 lab=VG}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 lab=VRWL}
C {devices/lab_pin.sym} 20 700 0 0 {name=l24 lab=VSS}
T {MF0: as MFR, so V_RWL = VD at equal current density} -60 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=ML0 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l25 lab=VRWL}
C {devices/lab_pin.sym} 180 700 0 0 {name=l26 lab=VRWL}
C {devices/lab_pin.sym} 220 730 0 0 {name=l27 lab=ml0}
C {devices/lab_pin.sym} 220 700 0 0 {name=l28 lab=VSS}
T {ML0: as MRD, load at IBIAS} 140 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MLS0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l29 lab=ml0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 420 730 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 0 {name=l32 lab=VSS}
T {MLS0: as MRDS} 340 750 0 0 0.15 0.15 {}
T {boost units, on while BOOST is high: the follower runs at 16 times IBIAS} -60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l33 lab=BOOST_N}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l34 lab=BOOST}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l36 lab=VSS}
T {MNB, MPB: BOOST inverter, minimum size} -60 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l38 lab=BOOST}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l39 lab=BOOST_N}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPSW L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l42 lab=BOOST_N}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l43 lab=fb}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l44 lab=VDD}
T {MPSW: drain switch of the boost units, wide for a few mV at the refill peak} 340 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MF1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l45 lab=fb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l46 lab=VG}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l47 lab=VRWL}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l48 lab=VSS}
T {MF1: as MFR} 540 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=ML1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l49 lab=VRWL}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l50 lab=VRWL}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l51 lab=ml1}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l52 lab=VSS}
T {ML1: as MRD} 740 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MLS1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l53 lab=ml1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l54 lab=BOOST}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l56 lab=VSS}
T {MLS1: as MRDS} 940 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MF2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l57 lab=fb}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l58 lab=VG}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l59 lab=VRWL}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l60 lab=VSS}
T {MF2: as MFR} 1140 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=ML2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l61 lab=VRWL}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l62 lab=VRWL}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l63 lab=ml2}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l64 lab=VSS}
T {ML2: as MRD} 1340 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MLS2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l65 lab=ml2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l66 lab=BOOST}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l68 lab=VSS}
T {MLS2: as MRDS} 1540 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MF3 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l69 lab=fb}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l70 lab=VG}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l71 lab=VRWL}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l72 lab=VSS}
T {MF3: as MFR} 1740 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 lab=VRWL}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 lab=VRWL}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l75 lab=ml3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l76 lab=VSS}
T {ML3: as MRD} -60 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MLS3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l77 lab=ml3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l78 lab=BOOST}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l80 lab=VSS}
T {MLS3: as MRDS} 140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MF4 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l81 lab=fb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l82 lab=VG}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l83 lab=VRWL}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l84 lab=VSS}
T {MF4: as MFR} 340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=ML4 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l85 lab=VRWL}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l86 lab=VRWL}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l87 lab=ml4}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l88 lab=VSS}
T {ML4: as MRD} 540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MLS4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l89 lab=ml4}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l90 lab=BOOST}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l92 lab=VSS}
T {MLS4: as MRDS} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MF5 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l93 lab=fb}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l94 lab=VG}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l95 lab=VRWL}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l96 lab=VSS}
T {MF5: as MFR} 940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=ML5 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l97 lab=VRWL}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l98 lab=VRWL}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l99 lab=ml5}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l100 lab=VSS}
T {ML5: as MRD} 1140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MLS5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l101 lab=ml5}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l102 lab=BOOST}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l104 lab=VSS}
T {MLS5: as MRDS} 1340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MF6 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l105 lab=fb}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l106 lab=VG}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l107 lab=VRWL}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l108 lab=VSS}
T {MF6: as MFR} 1540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=ML6 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l109 lab=VRWL}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l110 lab=VRWL}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l111 lab=ml6}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l112 lab=VSS}
T {ML6: as MRD} 1740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MLS6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l113 lab=ml6}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=BOOST}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l116 lab=VSS}
T {MLS6: as MRDS} -60 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=MF7 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l117 lab=fb}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l118 lab=VG}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l119 lab=VRWL}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l120 lab=VSS}
T {MF7: as MFR} 140 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=ML7 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l121 lab=VRWL}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l122 lab=VRWL}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l123 lab=ml7}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l124 lab=VSS}
T {ML7: as MRD} 340 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MLS7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l125 lab=ml7}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l126 lab=BOOST}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l128 lab=VSS}
T {MLS7: as MRDS} 540 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MF8 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l129 lab=fb}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l130 lab=VG}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l131 lab=VRWL}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l132 lab=VSS}
T {MF8: as MFR} 740 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=ML8 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l133 lab=VRWL}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l134 lab=VRWL}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l135 lab=ml8}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l136 lab=VSS}
T {ML8: as MRD} 940 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MLS8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l137 lab=ml8}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l138 lab=BOOST}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l140 lab=VSS}
T {MLS8: as MRDS} 1140 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MF9 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l141 lab=fb}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l142 lab=VG}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l143 lab=VRWL}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l144 lab=VSS}
T {MF9: as MFR} 1340 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=ML9 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l145 lab=VRWL}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l146 lab=VRWL}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l147 lab=ml9}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l148 lab=VSS}
T {ML9: as MRD} 1540 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MLS9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l149 lab=ml9}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l150 lab=BOOST}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l152 lab=VSS}
T {MLS9: as MRDS} 1740 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MF10 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l153 lab=fb}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l154 lab=VG}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l155 lab=VRWL}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l156 lab=VSS}
T {MF10: as MFR} -60 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=ML10 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l157 lab=VRWL}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l158 lab=VRWL}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l159 lab=ml10}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l160 lab=VSS}
T {ML10: as MRD} 140 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MLS10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l161 lab=ml10}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l162 lab=BOOST}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l164 lab=VSS}
T {MLS10: as MRDS} 340 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=MF11 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l165 lab=fb}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l166 lab=VG}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l167 lab=VRWL}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l168 lab=VSS}
T {MF11: as MFR} 540 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=ML11 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l169 lab=VRWL}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l170 lab=VRWL}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l171 lab=ml11}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l172 lab=VSS}
T {ML11: as MRD} 740 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MLS11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l173 lab=ml11}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l174 lab=BOOST}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l176 lab=VSS}
T {MLS11: as MRDS} 940 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MF12 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l177 lab=fb}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l178 lab=VG}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l179 lab=VRWL}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l180 lab=VSS}
T {MF12: as MFR} 1140 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=ML12 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l181 lab=VRWL}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l182 lab=VRWL}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l183 lab=ml12}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l184 lab=VSS}
T {ML12: as MRD} 1340 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MLS12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l185 lab=ml12}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l186 lab=BOOST}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l188 lab=VSS}
T {MLS12: as MRDS} 1540 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1600 0 0 {name=MF13 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l189 lab=fb}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l190 lab=VG}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l191 lab=VRWL}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l192 lab=VSS}
T {MF13: as MFR} 1740 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=ML13 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=VRWL}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l194 lab=VRWL}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l195 lab=ml13}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l196 lab=VSS}
T {ML13: as MRD} -60 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MLS13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l197 lab=ml13}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l198 lab=BOOST}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l200 lab=VSS}
T {MLS13: as MRDS} 140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MF14 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l201 lab=fb}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l202 lab=VG}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l203 lab=VRWL}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l204 lab=VSS}
T {MF14: as MFR} 340 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=ML14 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l205 lab=VRWL}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l206 lab=VRWL}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l207 lab=ml14}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l208 lab=VSS}
T {ML14: as MRD} 540 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MLS14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l209 lab=ml14}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l210 lab=BOOST}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l212 lab=VSS}
T {MLS14: as MRDS} 740 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1800 0 0 {name=MF15 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l213 lab=fb}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l214 lab=VG}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l215 lab=VRWL}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l216 lab=VSS}
T {MF15: as MFR} 940 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=ML15 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l217 lab=VRWL}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l218 lab=VRWL}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l219 lab=ml15}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l220 lab=VSS}
T {ML15: as MRD} 1140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MLS15 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l221 lab=ml15}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l222 lab=BOOST}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l224 lab=VSS}
T {MLS15: as MRDS} 1340 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CDEC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l225 lab=VRWL}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l226 lab=VSS}
T {CDEC: about 0.85 pF, takes the first step of wordline charge, small so that V_RWL settles in tens of ns} -60 2050 0 0 0.15 0.15 {}
