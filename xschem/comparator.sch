v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MTAIL 1/0.5: weak tail, so the pair integrates at low overdrive before the latch takes over} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINP L=1 W=20 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=DIP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {MINP 20/1: input pair: 20 um2 each for about 1 mV offset sigma} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MINN L=1 W=20 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=DIN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {MINN 20/1: input pair, its own instance for its own mismatch draw} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MLNP L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=SAN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=SAP}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=DIP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {MLNP 2/0.5: latch NMOS: L above minimum for matching} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLNN L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=SAP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=SAN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=DIN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {MLNN 2/0.5: latch NMOS} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MLPP L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=SAP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=SAN}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {MLPP 2/0.5: latch PMOS: L above minimum for matching} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MLPN L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=SAN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=SAP}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {MLPN 2/0.5: latch PMOS} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MRSP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=CLKC}
C {devices/lab_pin.sym} 320 330 0 1 {name=l31 lab=SAN}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 lab=VDD}
T {MRSP 1/0.15: output reset: small, the latch sees its drain} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MRSN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=CLKC}
C {devices/lab_pin.sym} 620 330 0 1 {name=l35 lab=SAP}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=VDD}
T {MRSN 1/0.15: output reset} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=CLKC}
C {devices/lab_pin.sym} 920 330 0 1 {name=l39 lab=DIP}
C {devices/lab_pin.sym} 920 300 0 1 {name=l40 lab=VDD}
T {MRIP 1/0.15: inner-node reset: clears memory of the last decision} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MRIN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=CLKC}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l43 lab=DIN}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 lab=VDD}
T {MRIN 1/0.15: inner-node reset} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MBPA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=SAN}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l47 lab=SANB}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l48 lab=VDD}
T {MBPA 1/0.15: buffer: same load on both latch outputs whatever the last decision} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBNA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=SANB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=SAN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {MBNA 0.5/0.15: buffer} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MBPB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=SANB}
C {devices/lab_pin.sym} 320 630 0 1 {name=l55 lab=SANI}
C {devices/lab_pin.sym} 320 600 0 1 {name=l56 lab=VDD}
T {MBPB 1/0.15: buffer} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MBNB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l57 lab=SANI}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=SANB}
C {devices/lab_pin.sym} 620 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l60 lab=VSS}
T {MBNB 0.5/0.15: buffer} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MBPC L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=SAP}
C {devices/lab_pin.sym} 920 630 0 1 {name=l63 lab=SAPB}
C {devices/lab_pin.sym} 920 600 0 1 {name=l64 lab=VDD}
T {MBPC 1/0.15: buffer} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBNC L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l65 lab=SAPB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=SAP}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l68 lab=VSS}
T {MBNC 0.5/0.15: buffer} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MBPD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=SAPB}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l71 lab=SAPI}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l72 lab=VDD}
T {MBPD 1/0.15: buffer} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MBND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=SAPI}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=SAPB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {MBND 0.5/0.15: buffer} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MSPA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l78 lab=SANI}
C {devices/lab_pin.sym} 320 930 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 320 900 0 1 {name=l80 lab=VDD}
T {MSPA 1/0.15: SR latch: minimum-class gates, load is one flop} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MSPB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=l82 lab=OUTN}
C {devices/lab_pin.sym} 620 930 0 1 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 620 900 0 1 {name=l84 lab=VDD}
T {MSPB 1/0.15: SR latch} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MSNA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 880 900 0 0 {name=l86 lab=SANI}
C {devices/lab_pin.sym} 920 930 0 1 {name=l87 lab=SRP}
C {devices/lab_pin.sym} 920 900 0 1 {name=l88 lab=VSS}
T {MSNA 1/0.15: SR latch NAND, series pair} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSNB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l89 lab=SRP}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l90 lab=OUTN}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l92 lab=VSS}
T {MSNB 1/0.15: SR latch} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MSPC L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l94 lab=SAPI}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l96 lab=VDD}
T {MSPC 1/0.15: SR latch} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSPD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=OUTP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
T {MSPD 1/0.15: SR latch} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSNC L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 lab=SAPI}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l103 lab=SRN}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l104 lab=VSS}
T {MSNC 1/0.15: SR latch} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MSND L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l105 lab=SRN}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 lab=OUTP}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l108 lab=VSS}
T {MSND 1/0.15: SR latch} 540 1250 0 0 0.2 0.2 {}
