v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=p}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=n}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vcm}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ib}
C {code_shown.sym} -600 -130 0 0 {name=s1 only_toplevel=false value=".param branches=1"}
T {branches=4 on v1 (four gm outputs), 1 on vout} -600 -10 0 0 0.2 0.2 {}
T {REFERENCE} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB0 W=5 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {ib diode} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MTA W=5 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=ta}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vss}
T {tail 0.5 uA} 380 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MTB W=5 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 1 {name=l9 lab=tb}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vss}
T {tail 0.5 uA} 780 -355 0 0 0.2 0.2 {}
T {SENSE} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MIA1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -170 0 1 {name=l13 lab=y}
C {lab_pin.sym} -20 -140 0 0 {name=l14 lab=p}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=ta}
C {lab_pin.sym} 20 -140 0 1 {name=l16 lab=vss}
T {weak inversion for sensing gain} -20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MIA2 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -170 0 1 {name=l17 lab=z}
C {lab_pin.sym} 380 -140 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 420 -110 0 1 {name=l19 lab=ta}
C {lab_pin.sym} 420 -140 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MIB1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -170 0 1 {name=l21 lab=y}
C {lab_pin.sym} 780 -140 0 0 {name=l22 lab=n}
C {lab_pin.sym} 820 -110 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 820 -140 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MIB2 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 1 {name=l25 lab=z}
C {lab_pin.sym} 1180 -140 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 1220 -110 0 1 {name=l27 lab=tb}
C {lab_pin.sym} 1220 -140 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -140 0 0 {name=MPY W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -110 0 1 {name=l29 lab=y}
C {lab_pin.sym} 1580 -140 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1620 -170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 -140 0 1 {name=l32 lab=vdd}
T {short L keeps the loop poles high} 1580 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MPYM W=2.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=w}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vdd}
T {1.3:1 leaves 0.15 uA in the signal sinks} -20 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MPZ W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 1 {name=l37 lab=z}
C {lab_pin.sym} 380 100 0 0 {name=l38 lab=z}
C {lab_pin.sym} 420 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MPZM W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 1 {name=l41 lab=nz}
C {lab_pin.sym} 780 100 0 0 {name=l42 lab=z}
C {lab_pin.sym} 820 70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNZ W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=nz}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=nz}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNZM W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 70 0 1 {name=l49 lab=w}
C {lab_pin.sym} 1580 100 0 0 {name=l50 lab=nz}
C {lab_pin.sym} 1620 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=MPYF W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=f}
C {lab_pin.sym} -20 340 0 0 {name=l54 lab=y}
C {lab_pin.sym} 20 310 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l56 lab=vdd}
T {fixed-sink feed, off while the nodes are low} -20 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 340 0 0 {name=MCF W=5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 310 0 1 {name=l57 lab=f}
C {lab_pin.sym} 380 340 0 0 {name=l58 lab=f}
C {lab_pin.sym} 420 370 0 1 {name=l59 lab=r0}
C {lab_pin.sym} 420 340 0 1 {name=l60 lab=vss}
T {copies the sink cascode so the chain Vds match} 380 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MRF1 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 310 0 1 {name=l61 lab=r0}
C {lab_pin.sym} 780 340 0 0 {name=l62 lab=f}
C {lab_pin.sym} 820 370 0 1 {name=l63 lab=r1}
C {lab_pin.sym} 820 340 0 1 {name=l64 lab=vss}
T {fixed-sink diode 0.5 uA, same chain as the sinks} 780 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=MRF2 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 310 0 1 {name=l65 lab=r1}
C {lab_pin.sym} 1180 340 0 0 {name=l66 lab=f}
C {lab_pin.sym} 1220 370 0 1 {name=l67 lab=r2}
C {lab_pin.sym} 1220 340 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=MRF3 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 310 0 1 {name=l69 lab=r2}
C {lab_pin.sym} 1580 340 0 0 {name=l70 lab=f}
C {lab_pin.sym} 1620 370 0 1 {name=l71 lab=r3}
C {lab_pin.sym} 1620 340 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MRF4 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 550 0 1 {name=l73 lab=r3}
C {lab_pin.sym} -20 580 0 0 {name=l74 lab=f}
C {lab_pin.sym} 20 610 0 1 {name=l75 lab=r4}
C {lab_pin.sym} 20 580 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=MRF5 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 550 0 1 {name=l77 lab=r4}
C {lab_pin.sym} 380 580 0 0 {name=l78 lab=f}
C {lab_pin.sym} 420 610 0 1 {name=l79 lab=r5}
C {lab_pin.sym} 420 580 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MRF6 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 550 0 1 {name=l81 lab=r5}
C {lab_pin.sym} 780 580 0 0 {name=l82 lab=f}
C {lab_pin.sym} 820 610 0 1 {name=l83 lab=r6}
C {lab_pin.sym} 820 580 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=MRF7 W=8.6 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 550 0 1 {name=l85 lab=r6}
C {lab_pin.sym} 1180 580 0 0 {name=l86 lab=f}
C {lab_pin.sym} 1220 610 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 580 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 580 0 0 {name=MNW W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 550 0 1 {name=l89 lab=w}
C {lab_pin.sym} 1580 580 0 0 {name=l90 lab=w}
C {lab_pin.sym} 1620 610 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 580 0 1 {name=l92 lab=vss}
T {signal-sink diode} 1580 625 0 0 0.2 0.2 {}
T {SINK P} -60 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MCSP W='4*branches' L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=l93 lab=p}
C {lab_pin.sym} -20 840 0 0 {name=l94 lab=f}
C {lab_pin.sym} 20 870 0 1 {name=l95 lab=qp}
C {lab_pin.sym} 20 840 0 1 {name=l96 lab=vss}
T {cascode, scaled with branches} -20 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MSSP W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 810 0 1 {name=l97 lab=qp}
C {lab_pin.sym} 380 840 0 0 {name=l98 lab=w}
C {lab_pin.sym} 420 870 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 420 840 0 1 {name=l100 lab=vss}
T {signal sink 0.15 uA, short for loop phase} 380 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=MXP1 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 810 0 1 {name=l101 lab=qp}
C {lab_pin.sym} 780 840 0 0 {name=l102 lab=f}
C {lab_pin.sym} 820 870 0 1 {name=l103 lab=xp1}
C {lab_pin.sym} 820 840 0 1 {name=l104 lab=vss}
T {fixed sink 0.4*branches-0.15 uA, 226 um2 at branches=1} 780 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MXP2 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 810 0 1 {name=l105 lab=xp1}
C {lab_pin.sym} 1180 840 0 0 {name=l106 lab=f}
C {lab_pin.sym} 1220 870 0 1 {name=l107 lab=xp2}
C {lab_pin.sym} 1220 840 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 840 0 0 {name=MXP3 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 810 0 1 {name=l109 lab=xp2}
C {lab_pin.sym} 1580 840 0 0 {name=l110 lab=f}
C {lab_pin.sym} 1620 870 0 1 {name=l111 lab=xp3}
C {lab_pin.sym} 1620 840 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MXP4 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1050 0 1 {name=l113 lab=xp3}
C {lab_pin.sym} -20 1080 0 0 {name=l114 lab=f}
C {lab_pin.sym} 20 1110 0 1 {name=l115 lab=xp4}
C {lab_pin.sym} 20 1080 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=MXP5 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1050 0 1 {name=l117 lab=xp4}
C {lab_pin.sym} 380 1080 0 0 {name=l118 lab=f}
C {lab_pin.sym} 420 1110 0 1 {name=l119 lab=xp5}
C {lab_pin.sym} 420 1080 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1080 0 0 {name=MXP6 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1050 0 1 {name=l121 lab=xp5}
C {lab_pin.sym} 780 1080 0 0 {name=l122 lab=f}
C {lab_pin.sym} 820 1110 0 1 {name=l123 lab=xp6}
C {lab_pin.sym} 820 1080 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=MXP7 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1050 0 1 {name=l125 lab=xp6}
C {lab_pin.sym} 1180 1080 0 0 {name=l126 lab=f}
C {lab_pin.sym} 1220 1110 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1080 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1080 0 0 {name=MKP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1110 0 1 {name=l129 lab=p}
C {lab_pin.sym} 1580 1080 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1620 1050 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1080 0 1 {name=l132 lab=vdd}
T {parks the node at vdd while en is low} 1580 1125 0 0 0.2 0.2 {}
T {SINK N} -60 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1340 0 0 {name=MCSN W='4*branches' L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1310 0 1 {name=l133 lab=n}
C {lab_pin.sym} -20 1340 0 0 {name=l134 lab=f}
C {lab_pin.sym} 20 1370 0 1 {name=l135 lab=qn}
C {lab_pin.sym} 20 1340 0 1 {name=l136 lab=vss}
T {cascode, scaled with branches} -20 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1340 0 0 {name=MSSN W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1310 0 1 {name=l137 lab=qn}
C {lab_pin.sym} 380 1340 0 0 {name=l138 lab=w}
C {lab_pin.sym} 420 1370 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 420 1340 0 1 {name=l140 lab=vss}
T {signal sink 0.15 uA, short for loop phase} 380 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1340 0 0 {name=MXN1 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1310 0 1 {name=l141 lab=qn}
C {lab_pin.sym} 780 1340 0 0 {name=l142 lab=f}
C {lab_pin.sym} 820 1370 0 1 {name=l143 lab=xn1}
C {lab_pin.sym} 820 1340 0 1 {name=l144 lab=vss}
T {fixed sink 0.4*branches-0.15 uA, 226 um2 at branches=1} 780 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1340 0 0 {name=MXN2 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1310 0 1 {name=l145 lab=xn1}
C {lab_pin.sym} 1180 1340 0 0 {name=l146 lab=f}
C {lab_pin.sym} 1220 1370 0 1 {name=l147 lab=xn2}
C {lab_pin.sym} 1220 1340 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1340 0 0 {name=MXN3 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1310 0 1 {name=l149 lab=xn2}
C {lab_pin.sym} 1580 1340 0 0 {name=l150 lab=f}
C {lab_pin.sym} 1620 1370 0 1 {name=l151 lab=xn3}
C {lab_pin.sym} 1620 1340 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=MXN4 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1550 0 1 {name=l153 lab=xn3}
C {lab_pin.sym} -20 1580 0 0 {name=l154 lab=f}
C {lab_pin.sym} 20 1610 0 1 {name=l155 lab=xn4}
C {lab_pin.sym} 20 1580 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1580 0 0 {name=MXN5 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1550 0 1 {name=l157 lab=xn4}
C {lab_pin.sym} 380 1580 0 0 {name=l158 lab=f}
C {lab_pin.sym} 420 1610 0 1 {name=l159 lab=xn5}
C {lab_pin.sym} 420 1580 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1580 0 0 {name=MXN6 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1550 0 1 {name=l161 lab=xn5}
C {lab_pin.sym} 780 1580 0 0 {name=l162 lab=f}
C {lab_pin.sym} 820 1610 0 1 {name=l163 lab=xn6}
C {lab_pin.sym} 820 1580 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1580 0 0 {name=MXN7 W='0.86*(8*branches-3)' L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1550 0 1 {name=l165 lab=xn6}
C {lab_pin.sym} 1180 1580 0 0 {name=l166 lab=f}
C {lab_pin.sym} 1220 1610 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1220 1580 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1580 0 0 {name=MKN W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1610 0 1 {name=l169 lab=n}
C {lab_pin.sym} 1580 1580 0 0 {name=l170 lab=en}
C {lab_pin.sym} 1620 1550 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1620 1580 0 1 {name=l172 lab=vdd}
T {parks the node at vdd while en is low} 1580 1625 0 0 0.2 0.2 {}
