v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=in}
C {opin.sym} -600 -280 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=ref}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ib}
T {BIAS} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {bias unit, 0.5 uA in} -20 -355 0 0 0.2 0.2 {}
T {INPUT STAGE} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=MP1 W=20 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=vdd}
T {160 um2, mirror share of the offset} -20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -140 0 0 {name=MP2 W=20 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -110 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 380 -140 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -140 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -140 0 0 {name=M1 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -170 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 780 -140 0 0 {name=l14 lab=in}
C {lab_pin.sym} 820 -110 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 820 -140 0 1 {name=l16 lab=vss}
T {lvt for headroom, 64 um2 for offset} 780 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -140 0 0 {name=M2 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 1 {name=l17 lab=o1}
C {lab_pin.sym} 1180 -140 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1220 -110 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1220 -140 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=MT[1:0] W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1580 -140 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1620 -110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 -140 0 1 {name=l24 lab=vss}
T {two units, 1 uA} 1580 -95 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -60 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MO W=30 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 20 90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=vdd}
T {carries bias plus photocurrent} -20 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MS[5:0] W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 90 0 1 {name=l29 lab=out}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 420 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l32 lab=vss}
T {six units, 3 uA} 380 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=RZ[7:0] W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 90 0 1 {name=l33 lab=o1,rz[6:0]}
C {lab_pin.sym} 800 150 0 1 {name=l34 lab=rz[6:0],nz}
C {lab_pin.sym} 780 120 0 0 {name=l35 lab=vss}
T {71 kOhm, zero into the left half plane} 780 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 120 0 0 {name=CC[1:0] model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l36 lab=nz}
C {lab_pin.sym} 1200 150 0 1 {name=l37 lab=out}
T {4.1 pF Miller capacitor} 1180 165 0 0 0.2 0.2 {}
T {FEEDBACK} -60 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=RF[13:0] W=1 L=7.63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 350 0 1 {name=l38 lab=out,rf[12:0]}
C {lab_pin.sym} 0 410 0 1 {name=l39 lab=rf[12:0],in}
C {lab_pin.sym} -20 380 0 0 {name=l40 lab=vss}
T {40.0 kOhm with the heads} -20 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 380 0 0 {name=CF[13:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 350 0 1 {name=l41 lab=out}
C {lab_pin.sym} 400 410 0 1 {name=l42 lab=in}
T {25.5 pF, pole at 156 kHz} 380 425 0 0 0.2 0.2 {}
T {ENABLE} -60 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MEO W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=out}
C {lab_pin.sym} -20 640 0 0 {name=l44 lab=en}
C {lab_pin.sym} 20 610 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l46 lab=vdd}
T {parks out at vdd} -20 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=MEG W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 670 0 1 {name=l47 lab=o1}
C {lab_pin.sym} 380 640 0 0 {name=l48 lab=en}
C {lab_pin.sym} 420 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l50 lab=vdd}
T {second stage off} 380 685 0 0 0.2 0.2 {}
