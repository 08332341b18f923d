v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vg}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ip}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=in}
C {opin.sym} -600 -250 0 0 {name=p6 lab=o1p}
C {opin.sym} -600 -220 0 0 {name=p7 lab=o1n}
C {opin.sym} -600 -190 0 0 {name=p8 lab=o2p}
C {opin.sym} -600 -160 0 0 {name=p9 lab=o2n}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=ib}
T {BIAS} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB0 W=5 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {ib diode, 1 um fingers as in the sinks} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MB1 W=5 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vss}
T {feeds the p bias diode} 380 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP0 W=6.5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -370 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
T {52 um2 for flicker and matching} 780 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MB2 W=2 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -430 0 1 {name=l13 lab=pcasc}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l16 lab=vss}
T {0.2 uA for the cascode bias} 1180 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MPC W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -370 0 1 {name=l17 lab=pcasc}
C {lab_pin.sym} 1580 -400 0 0 {name=l18 lab=pcasc}
C {lab_pin.sym} 1620 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l20 lab=vdd}
T {narrow, leaves 0.2 V across the mirrors} 1580 -355 0 0 0.2 0.2 {}
T {SIDE P} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MFP W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=gp}
C {lab_pin.sym} -20 -140 0 0 {name=l22 lab=ip}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 20 -140 0 1 {name=l24 lab=vss}
T {follower, sets X = vcm - 0.6 V} -20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MSP W=9 L=8 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -170 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 380 -140 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 420 -110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 -140 0 1 {name=l28 lab=vss}
T {X sink 0.9 uA, Vdsat near 0.1 V} 380 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -140 0 0 {name=MIP W=6.5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -110 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 780 -140 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 -140 0 1 {name=l32 lab=vdd}
T {follower current 0.5 uA, 52 um2} 780 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -140 0 0 {name=MKP W=13 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -110 0 1 {name=l33 lab=fp}
C {lab_pin.sym} 1180 -140 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -140 0 1 {name=l36 lab=vdd}
T {feedback, 52 um2, short L for loop bandwidth} 1180 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -140 0 0 {name=MKCP W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -110 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 1580 -140 0 0 {name=l38 lab=pcasc}
C {lab_pin.sym} 1620 -170 0 1 {name=l39 lab=fp}
C {lab_pin.sym} 1620 -140 0 1 {name=l40 lab=vdd}
T {matches Vds to the mirrors} 1580 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MO1P W=13 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l41 lab=m1p}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 20 70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=vdd}
T {output mirror, 1:1 with MKP} -20 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MC1P W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 1 {name=l45 lab=o1p}
C {lab_pin.sym} 380 100 0 0 {name=l46 lab=pcasc}
C {lab_pin.sym} 420 70 0 1 {name=l47 lab=m1p}
C {lab_pin.sym} 420 100 0 1 {name=l48 lab=vdd}
T {output cascode, 2 nS out} 380 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MO2P W=13 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 1 {name=l49 lab=m2p}
C {lab_pin.sym} 780 100 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 820 70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l52 lab=vdd}
T {output mirror, 1:1 with MKP} 780 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MC2P W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 130 0 1 {name=l53 lab=o2p}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=pcasc}
C {lab_pin.sym} 1220 70 0 1 {name=l55 lab=m2p}
C {lab_pin.sym} 1220 100 0 1 {name=l56 lab=vdd}
T {output cascode, 2 nS out} 1180 145 0 0 0.2 0.2 {}
T {SIDE N} -60 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MFN W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 1 {name=l57 lab=gn}
C {lab_pin.sym} -20 360 0 0 {name=l58 lab=in}
C {lab_pin.sym} 20 390 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 20 360 0 1 {name=l60 lab=vss}
T {follower, sets X = vcm - 0.6 V} -20 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MSN W=9 L=8 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 330 0 1 {name=l61 lab=xn}
C {lab_pin.sym} 380 360 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 420 390 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l64 lab=vss}
T {X sink 0.9 uA, Vdsat near 0.1 V} 380 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 360 0 0 {name=MIN W=6.5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 390 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 780 360 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 820 330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 820 360 0 1 {name=l68 lab=vdd}
T {follower current 0.5 uA, 52 um2} 780 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 360 0 0 {name=MKN W=13 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 390 0 1 {name=l69 lab=fn}
C {lab_pin.sym} 1180 360 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 1220 330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 360 0 1 {name=l72 lab=vdd}
T {feedback, 52 um2, short L for loop bandwidth} 1180 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 360 0 0 {name=MKCN W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 390 0 1 {name=l73 lab=xn}
C {lab_pin.sym} 1580 360 0 0 {name=l74 lab=pcasc}
C {lab_pin.sym} 1620 330 0 1 {name=l75 lab=fn}
C {lab_pin.sym} 1620 360 0 1 {name=l76 lab=vdd}
T {matches Vds to the mirrors} 1580 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MO1N W=13 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l77 lab=m1n}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 20 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l80 lab=vdd}
T {output mirror, 1:1 with MKN} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MC1N W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 630 0 1 {name=l81 lab=o1n}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=pcasc}
C {lab_pin.sym} 420 570 0 1 {name=l83 lab=m1n}
C {lab_pin.sym} 420 600 0 1 {name=l84 lab=vdd}
T {output cascode, 2 nS out} 380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MO2N W=13 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 630 0 1 {name=l85 lab=m2n}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=gn}
C {lab_pin.sym} 820 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=vdd}
T {output mirror, 1:1 with MKN} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MC2N W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 630 0 1 {name=l89 lab=o2n}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=pcasc}
C {lab_pin.sym} 1220 570 0 1 {name=l91 lab=m2n}
C {lab_pin.sym} 1220 600 0 1 {name=l92 lab=vdd}
T {output cascode, 2 nS out} 1180 645 0 0 0.2 0.2 {}
T {TRIODE} -60 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 860 0 0 {name=MT1 W=0.42 L=3.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 1 {name=l93 lab=xp}
C {lab_pin.sym} -20 860 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 20 890 0 1 {name=l95 lab=t1}
C {lab_pin.sym} 20 860 0 1 {name=l96 lab=vss}
T {W/L 1/35 in 4 segments, 1.7 kHz at vtune = 0} -20 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 860 0 0 {name=MT2 W=0.42 L=3.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 830 0 1 {name=l97 lab=t1}
C {lab_pin.sym} 380 860 0 0 {name=l98 lab=vg}
C {lab_pin.sym} 420 890 0 1 {name=l99 lab=t2}
C {lab_pin.sym} 420 860 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 860 0 0 {name=MT3 W=0.42 L=3.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 830 0 1 {name=l101 lab=t2}
C {lab_pin.sym} 780 860 0 0 {name=l102 lab=vg}
C {lab_pin.sym} 820 890 0 1 {name=l103 lab=t3}
C {lab_pin.sym} 820 860 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 860 0 0 {name=MT4 W=0.42 L=3.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 830 0 1 {name=l105 lab=t3}
C {lab_pin.sym} 1180 860 0 0 {name=l106 lab=vg}
C {lab_pin.sym} 1220 890 0 1 {name=l107 lab=xn}
C {lab_pin.sym} 1220 860 0 1 {name=l108 lab=vss}
