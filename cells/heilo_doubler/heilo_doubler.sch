v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vin}
C {opin.sym} -600 -280 0 0 {name=p5 lab=vout}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=ph1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ph2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=ph2b}
T {PLATE DRIVERS} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=plate_a}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ph1b}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {plates float in the gap, ns edges into 1 pF} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=plate_a}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=ph2}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -370 0 1 {name=l9 lab=plate_b}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=ph2b}
C {lab_pin.sym} 820 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -430 0 1 {name=l13 lab=plate_b}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 lab=ph1}
C {lab_pin.sym} 1220 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l16 lab=vss}
T {FLYING AND HOLD CAPACITORS} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -140 0 0 {name=CFA model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -170 0 1 {name=l17 lab=top_a}
C {lab_pin.sym} 0 -110 0 1 {name=l18 lab=plate_a}
T {1 pF, sets the settling speed} -20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -140 0 0 {name=CFB model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -170 0 1 {name=l19 lab=top_b}
C {lab_pin.sym} 400 -110 0 1 {name=l20 lab=plate_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -140 0 0 {name=CH1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -170 0 1 {name=l21 lab=vout}
C {lab_pin.sym} 800 -110 0 1 {name=l22 lab=vss}
T {3.6 pF in all, ripple against settling} 780 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -140 0 0 {name=CH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -170 0 1 {name=l23 lab=vout}
C {lab_pin.sym} 1200 -110 0 1 {name=l24 lab=vss}
T {CROSS-COUPLED SWITCHES} -60 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MNSA W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=l25 lab=vin}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=top_b}
C {lab_pin.sym} 20 150 0 1 {name=l27 lab=top_a}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=vss}
T {min L, about 23k on at ss_cold with vin = VDD} -20 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 120 0 0 {name=MNSB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 90 0 1 {name=l29 lab=vin}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=top_a}
C {lab_pin.sym} 420 150 0 1 {name=l31 lab=top_b}
C {lab_pin.sym} 420 120 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 120 0 0 {name=MPSA W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 150 0 1 {name=l33 lab=top_a}
C {lab_pin.sym} 780 120 0 0 {name=l34 lab=top_b}
C {lab_pin.sym} 820 90 0 1 {name=l35 lab=vout}
C {lab_pin.sym} 820 120 0 1 {name=l36 lab=vout}
T {well on vout, about 34k on at ss_cold} 780 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 120 0 0 {name=MPSB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 150 0 1 {name=l37 lab=top_b}
C {lab_pin.sym} 1180 120 0 0 {name=l38 lab=top_a}
C {lab_pin.sym} 1220 90 0 1 {name=l39 lab=vout}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=vout}
T {PARK} -60 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=en_b}
C {lab_pin.sym} -20 380 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 350 0 1 {name=l45 lab=en_b}
C {lab_pin.sym} 380 380 0 0 {name=l46 lab=en}
C {lab_pin.sym} 420 410 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 380 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=MKA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 350 0 1 {name=l49 lab=plate_a}
C {lab_pin.sym} 780 380 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 820 410 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=MKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 350 0 1 {name=l53 lab=plate_b}
C {lab_pin.sym} 1180 380 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 1220 410 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 380 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 380 0 0 {name=MKTA W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 350 0 1 {name=l57 lab=top_a}
C {lab_pin.sym} 1580 380 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 1620 410 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 380 0 1 {name=l60 lab=vss}
T {tops to vss, so no well diode is forward} 1580 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 620 0 0 {name=MKTB W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 590 0 1 {name=l61 lab=top_b}
C {lab_pin.sym} -20 620 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 20 650 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 620 0 0 {name=MKO W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 590 0 1 {name=l65 lab=vout}
C {lab_pin.sym} 380 620 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 420 650 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 620 0 1 {name=l68 lab=vss}
T {parks vout, long L for low leakage} 380 665 0 0 0.2 0.2 {}
