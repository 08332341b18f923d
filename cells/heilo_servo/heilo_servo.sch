v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=sp}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=sn}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vcm}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ref}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=ib}
T {BIAS} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB[1:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {two units, 0.5 uA in} -20 -355 0 0 0.2 0.2 {}
T {LOAD} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=MPY W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=y}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=vdd}
T {long L for output resistance} -20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -140 0 0 {name=MPX W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -110 0 1 {name=l9 lab=ref}
C {lab_pin.sym} 380 -140 0 0 {name=l10 lab=y}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -140 0 1 {name=l12 lab=vdd}
T {PAIR ON SP} -60 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MA1 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=ref}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=sp}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=sa1}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=vss}
T {lvt for headroom at ss_cold} -20 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MA2 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 90 0 1 {name=l17 lab=y}
C {lab_pin.sym} 380 120 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 420 150 0 1 {name=l19 lab=sa2}
C {lab_pin.sym} 420 120 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=RA[53:0] W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 90 0 1 {name=l21 lab=sa1,ra[52:0]}
C {lab_pin.sym} 800 150 0 1 {name=l22 lab=ra[52:0],sa2}
C {lab_pin.sym} 780 120 0 0 {name=l23 lab=vss}
T {480 kOhm, linear over 0.12 V} 780 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MTA1 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 90 0 1 {name=l24 lab=sa1}
C {lab_pin.sym} 1180 120 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 1220 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l27 lab=vss}
T {one unit, 0.25 uA each} 1180 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MTA2 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 90 0 1 {name=l28 lab=sa2}
C {lab_pin.sym} 1580 120 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 1620 150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l31 lab=vss}
T {PAIR ON SN} -60 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 380 0 0 {name=MB1 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 350 0 1 {name=l32 lab=ref}
C {lab_pin.sym} -20 380 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=sb1}
C {lab_pin.sym} 20 380 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 380 0 0 {name=MB2 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 350 0 1 {name=l36 lab=y}
C {lab_pin.sym} 380 380 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} 420 410 0 1 {name=l38 lab=sb2}
C {lab_pin.sym} 420 380 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 380 0 0 {name=RB[53:0] W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 350 0 1 {name=l40 lab=sb1,rb[52:0]}
C {lab_pin.sym} 800 410 0 1 {name=l41 lab=rb[52:0],sb2}
C {lab_pin.sym} 780 380 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=MTB1 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 350 0 1 {name=l43 lab=sb1}
C {lab_pin.sym} 1180 380 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 1220 410 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 380 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 380 0 0 {name=MTB2 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 350 0 1 {name=l47 lab=sb2}
C {lab_pin.sym} 1580 380 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 1620 410 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1620 380 0 1 {name=l50 lab=vss}
T {COMPENSATION} -60 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CR[1:0] model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l51 lab=ref}
C {lab_pin.sym} 0 670 0 1 {name=l52 lab=vss}
T {4.1 pF, crossover near 150 kHz} -20 685 0 0 0.2 0.2 {}
T {ENABLE} -60 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MER W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=ref}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=en}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vdd}
T {parks ref at vdd} -20 945 0 0 0.2 0.2 {}
