v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {opin.sym} -600 -310 0 0 {name=p4 lab=ib_tia1}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ib_tia2}
C {opin.sym} -600 -250 0 0 {name=p6 lab=ib_servo}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ib_g}
C {opin.sym} -600 -190 0 0 {name=p8 lab=vcm}
T {CORE} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPA[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=ng,pa}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=pa,vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {L = 16 um in two segments} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPB[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -370 0 1 {name=l5 lab=pg,pb}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 420 -430 0 1 {name=l7 lab=pb,vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vdd}
T {matched to MPA} 380 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MNA W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 820 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vss}
T {regular Vt against lvt} 780 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MNB[1:0] W=4 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -430 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 1220 -370 0 1 {name=l15 lab=nrb}
C {lab_pin.sym} 1220 -400 0 1 {name=l16 lab=vss}
T {twice MNA, adds a PTAT part} 1180 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=RB[26:0] W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -430 0 1 {name=l17 lab=nrb,rb[25:0]}
C {lab_pin.sym} 1600 -370 0 1 {name=l18 lab=rb[25:0],vss}
C {lab_pin.sym} 1580 -400 0 0 {name=l19 lab=vss}
T {27 segments, same cut as RV} 1580 -355 0 0 0.2 0.2 {}
T {START-UP} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -140 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -170 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 0 -110 0 1 {name=l21 lab=sx}
T {couples sx to a rising supply} -20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -140 0 0 {name=MXP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -110 0 1 {name=l22 lab=sx}
C {lab_pin.sym} 380 -140 0 0 {name=l23 lab=en}
C {lab_pin.sym} 420 -170 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 420 -140 0 1 {name=l25 lab=vdd}
T {precharges sx while en is low} 380 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MXN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -170 0 1 {name=l26 lab=sx}
C {lab_pin.sym} 780 -140 0 0 {name=l27 lab=ng}
C {lab_pin.sym} 820 -110 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 820 -140 0 1 {name=l29 lab=vss}
T {clears sx once the core runs} 780 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MKS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 1 {name=l30 lab=pg}
C {lab_pin.sym} 1180 -140 0 0 {name=l31 lab=sx}
C {lab_pin.sym} 1220 -110 0 1 {name=l32 lab=sk}
C {lab_pin.sym} 1220 -140 0 1 {name=l33 lab=vss}
T {kick, pulls pg down} 1180 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=MKE W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -170 0 1 {name=l34 lab=sk}
C {lab_pin.sym} 1580 -140 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1620 -110 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1620 -140 0 1 {name=l37 lab=vss}
T {kick only while enabled} 1580 -95 0 0 0.2 0.2 {}
T {ENABLE} -60 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 150 0 1 {name=l38 lab=enb}
C {lab_pin.sym} -20 120 0 0 {name=l39 lab=en}
C {lab_pin.sym} 20 90 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l41 lab=vdd}
T {enable inverter} -20 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MIN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 90 0 1 {name=l42 lab=enb}
C {lab_pin.sym} 380 120 0 0 {name=l43 lab=en}
C {lab_pin.sym} 420 150 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MEP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 150 0 1 {name=l46 lab=pg}
C {lab_pin.sym} 780 120 0 0 {name=l47 lab=en}
C {lab_pin.sym} 820 90 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 820 120 0 1 {name=l49 lab=vdd}
T {holds the core off} 780 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 90 0 1 {name=l50 lab=ng}
C {lab_pin.sym} 1180 120 0 0 {name=l51 lab=enb}
C {lab_pin.sym} 1220 150 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l53 lab=vss}
T {clamps ng while en is low} 1180 165 0 0 0.2 0.2 {}
T {VCM} -60 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=RV[26:0] W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 350 0 1 {name=l54 lab=vdd,rv[25:0]}
C {lab_pin.sym} 0 410 0 1 {name=l55 lab=rv[25:0],vcm}
C {lab_pin.sym} -20 380 0 0 {name=l56 lab=vss}
T {drop of 4 I RV tracks a ratio} -20 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MNV[3:0] W=4.05 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 350 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 380 380 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 420 410 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 380 0 1 {name=l60 lab=vss}
T {W = 4.05 trims the drop to 0.505 V} 380 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 380 0 0 {name=CV model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 350 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 800 410 0 1 {name=l62 lab=vcm}
T {filter returned to vdd} 780 425 0 0 0.2 0.2 {}
T {OUTPUTS} -60 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNC W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l63 lab=po}
C {lab_pin.sym} -20 640 0 0 {name=l64 lab=ng}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l66 lab=vss}
T {copy of MNA} -20 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=MPD[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 670 0 1 {name=l67 lab=po,pd}
C {lab_pin.sym} 380 640 0 0 {name=l68 lab=po}
C {lab_pin.sym} 420 610 0 1 {name=l69 lab=pd,vdd}
C {lab_pin.sym} 420 640 0 1 {name=l70 lab=vdd}
T {output diode, off the core loop} 380 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=MEO W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 670 0 1 {name=l71 lab=po}
C {lab_pin.sym} 780 640 0 0 {name=l72 lab=en}
C {lab_pin.sym} 820 610 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 820 640 0 1 {name=l74 lab=vdd}
T {holds the outputs off} 780 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=MO1[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 670 0 1 {name=l75 lab=ib_tia1,o1}
C {lab_pin.sym} 1180 640 0 0 {name=l76 lab=po}
C {lab_pin.sym} 1220 610 0 1 {name=l77 lab=o1,vdd}
C {lab_pin.sym} 1220 640 0 1 {name=l78 lab=vdd}
T {64 um2 for matching} 1180 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 640 0 0 {name=MO2[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 670 0 1 {name=l79 lab=ib_tia2,o2}
C {lab_pin.sym} 1580 640 0 0 {name=l80 lab=po}
C {lab_pin.sym} 1620 610 0 1 {name=l81 lab=o2,vdd}
C {lab_pin.sym} 1620 640 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MO3[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=ib_servo,o3}
C {lab_pin.sym} -20 880 0 0 {name=l84 lab=po}
C {lab_pin.sym} 20 850 0 1 {name=l85 lab=o3,vdd}
C {lab_pin.sym} 20 880 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 880 0 0 {name=MO4[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 910 0 1 {name=l87 lab=ib_g,o4}
C {lab_pin.sym} 380 880 0 0 {name=l88 lab=po}
C {lab_pin.sym} 420 850 0 1 {name=l89 lab=o4,vdd}
C {lab_pin.sym} 420 880 0 1 {name=l90 lab=vdd}
