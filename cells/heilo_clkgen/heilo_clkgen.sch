v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=clk}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ph1}
C {opin.sym} -600 -250 0 0 {name=p6 lab=ph2}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ph1b}
C {opin.sym} -600 -190 0 0 {name=p8 lab=ph2b}
T {INPUT GATE} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=clk_inv}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=gate_stack}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {clock stops while en is low} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=gate_stack}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -370 0 1 {name=l9 lab=clk_inv}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 820 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -370 0 1 {name=l13 lab=clk_inv}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 -430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -430 0 1 {name=l17 lab=clk_buf}
C {lab_pin.sym} 1580 -400 0 0 {name=l18 lab=clk_inv}
C {lab_pin.sym} 1620 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=clk_buf}
C {lab_pin.sym} -20 -160 0 0 {name=l22 lab=clk_inv}
C {lab_pin.sym} 20 -190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l24 lab=vdd}
T {PHASE 1 LATCH} -60 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=phase1_n}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=clk_buf}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=stack1_a}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
T {low while phase 1 is active} -20 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 1 {name=l29 lab=stack1_a}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=en}
C {lab_pin.sym} 420 130 0 1 {name=l31 lab=stack1_b}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 1 {name=l33 lab=stack1_b}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=done2}
C {lab_pin.sym} 820 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 130 0 1 {name=l37 lab=phase1_n}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=clk_buf}
C {lab_pin.sym} 1220 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 130 0 1 {name=l41 lab=phase1_n}
C {lab_pin.sym} 1580 100 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1620 70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=phase1_n}
C {lab_pin.sym} -20 340 0 0 {name=l46 lab=done2}
C {lab_pin.sym} 20 310 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l48 lab=vdd}
T {PHASE 1 GAP DELAY} -60 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=phase1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=phase1_n}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=phase1}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=phase1_n}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=ramp1_drive}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=phase1}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
T {drives the RC} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=ramp1_drive}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=phase1}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R11 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l65 lab=ramp1_drive}
C {lab_pin.sym} 1600 630 0 1 {name=l66 lab=ramp1_1}
C {lab_pin.sym} 1580 600 0 0 {name=l67 lab=vss}
T {six 5.7 um segments, about 40k} 1580 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=R12 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l68 lab=ramp1_1}
C {lab_pin.sym} 0 870 0 1 {name=l69 lab=ramp1_2}
C {lab_pin.sym} -20 840 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 840 0 0 {name=R13 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 810 0 1 {name=l71 lab=ramp1_2}
C {lab_pin.sym} 400 870 0 1 {name=l72 lab=ramp1_3}
C {lab_pin.sym} 380 840 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 840 0 0 {name=R14 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 810 0 1 {name=l74 lab=ramp1_3}
C {lab_pin.sym} 800 870 0 1 {name=l75 lab=ramp1_4}
C {lab_pin.sym} 780 840 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 840 0 0 {name=R15 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 810 0 1 {name=l77 lab=ramp1_4}
C {lab_pin.sym} 1200 870 0 1 {name=l78 lab=ramp1_5}
C {lab_pin.sym} 1180 840 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 840 0 0 {name=R16 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 810 0 1 {name=l80 lab=ramp1_5}
C {lab_pin.sym} 1600 870 0 1 {name=l81 lab=ramp1}
C {lab_pin.sym} 1580 840 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1080 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 1 {name=l83 lab=ramp1}
C {lab_pin.sym} 0 1110 0 1 {name=l84 lab=vss}
T {1 pF, gap set by RC on the rising ramp} -20 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1050 0 1 {name=l85 lab=ramp1_b}
C {lab_pin.sym} 380 1080 0 0 {name=l86 lab=ramp1}
C {lab_pin.sym} 420 1110 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 1080 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1080 0 0 {name=MP16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1110 0 1 {name=l89 lab=ramp1_b}
C {lab_pin.sym} 780 1080 0 0 {name=l90 lab=ramp1}
C {lab_pin.sym} 820 1050 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 820 1080 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=MN17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1050 0 1 {name=l93 lab=done1}
C {lab_pin.sym} 1180 1080 0 0 {name=l94 lab=ramp1_b}
C {lab_pin.sym} 1220 1110 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1080 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1080 0 0 {name=MP17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1110 0 1 {name=l97 lab=done1}
C {lab_pin.sym} 1580 1080 0 0 {name=l98 lab=ramp1_b}
C {lab_pin.sym} 1620 1050 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 1080 0 1 {name=l100 lab=vdd}
T {PHASE 1 DRIVERS} -60 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1310 0 1 {name=l101 lab=ph1b}
C {lab_pin.sym} -20 1340 0 0 {name=l102 lab=phase1}
C {lab_pin.sym} 20 1370 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1340 0 0 {name=MP18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1370 0 1 {name=l105 lab=ph1b}
C {lab_pin.sym} 380 1340 0 0 {name=l106 lab=phase1}
C {lab_pin.sym} 420 1310 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 1340 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1340 0 0 {name=MN19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1310 0 1 {name=l109 lab=ph1}
C {lab_pin.sym} 780 1340 0 0 {name=l110 lab=ph1b}
C {lab_pin.sym} 820 1370 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1340 0 0 {name=MP19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1370 0 1 {name=l113 lab=ph1}
C {lab_pin.sym} 1180 1340 0 0 {name=l114 lab=ph1b}
C {lab_pin.sym} 1220 1310 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 1340 0 1 {name=l116 lab=vdd}
T {PHASE 2 LATCH} -60 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l117 lab=phase2_n}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=clk_inv}
C {lab_pin.sym} 20 1630 0 1 {name=l119 lab=stack2_a}
C {lab_pin.sym} 20 1600 0 1 {name=l120 lab=vss}
T {low while phase 2 is active} -20 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MN22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1570 0 1 {name=l121 lab=stack2_a}
C {lab_pin.sym} 380 1600 0 0 {name=l122 lab=en}
C {lab_pin.sym} 420 1630 0 1 {name=l123 lab=stack2_b}
C {lab_pin.sym} 420 1600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MN23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1570 0 1 {name=l125 lab=stack2_b}
C {lab_pin.sym} 780 1600 0 0 {name=l126 lab=done1}
C {lab_pin.sym} 820 1630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MP21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1630 0 1 {name=l129 lab=phase2_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l130 lab=clk_inv}
C {lab_pin.sym} 1220 1570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MP22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1630 0 1 {name=l133 lab=phase2_n}
C {lab_pin.sym} 1580 1600 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1620 1570 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1620 1600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MP23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1870 0 1 {name=l137 lab=phase2_n}
C {lab_pin.sym} -20 1840 0 0 {name=l138 lab=done1}
C {lab_pin.sym} 20 1810 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1840 0 1 {name=l140 lab=vdd}
T {PHASE 2 GAP DELAY} -60 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 1 {name=l141 lab=phase2}
C {lab_pin.sym} -20 2100 0 0 {name=l142 lab=phase2_n}
C {lab_pin.sym} 20 2130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MP24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2130 0 1 {name=l145 lab=phase2}
C {lab_pin.sym} 380 2100 0 0 {name=l146 lab=phase2_n}
C {lab_pin.sym} 420 2070 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 420 2100 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MN25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2070 0 1 {name=l149 lab=ramp2_drive}
C {lab_pin.sym} 780 2100 0 0 {name=l150 lab=phase2}
C {lab_pin.sym} 820 2130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l152 lab=vss}
T {drives the RC} 780 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MP25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2130 0 1 {name=l153 lab=ramp2_drive}
C {lab_pin.sym} 1180 2100 0 0 {name=l154 lab=phase2}
C {lab_pin.sym} 1220 2070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R21 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2070 0 1 {name=l157 lab=ramp2_drive}
C {lab_pin.sym} 1600 2130 0 1 {name=l158 lab=ramp2_1}
C {lab_pin.sym} 1580 2100 0 0 {name=l159 lab=vss}
T {six 5.7 um segments, about 40k} 1580 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2340 0 0 {name=R22 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2310 0 1 {name=l160 lab=ramp2_1}
C {lab_pin.sym} 0 2370 0 1 {name=l161 lab=ramp2_2}
C {lab_pin.sym} -20 2340 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2340 0 0 {name=R23 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2310 0 1 {name=l163 lab=ramp2_2}
C {lab_pin.sym} 400 2370 0 1 {name=l164 lab=ramp2_3}
C {lab_pin.sym} 380 2340 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2340 0 0 {name=R24 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2310 0 1 {name=l166 lab=ramp2_3}
C {lab_pin.sym} 800 2370 0 1 {name=l167 lab=ramp2_4}
C {lab_pin.sym} 780 2340 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2340 0 0 {name=R25 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2310 0 1 {name=l169 lab=ramp2_4}
C {lab_pin.sym} 1200 2370 0 1 {name=l170 lab=ramp2_5}
C {lab_pin.sym} 1180 2340 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2340 0 0 {name=R26 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2310 0 1 {name=l172 lab=ramp2_5}
C {lab_pin.sym} 1600 2370 0 1 {name=l173 lab=ramp2}
C {lab_pin.sym} 1580 2340 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2580 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2550 0 1 {name=l175 lab=ramp2}
C {lab_pin.sym} 0 2610 0 1 {name=l176 lab=vss}
T {1 pF, gap set by RC on the rising ramp} -20 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2580 0 0 {name=MN26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2550 0 1 {name=l177 lab=ramp2_b}
C {lab_pin.sym} 380 2580 0 0 {name=l178 lab=ramp2}
C {lab_pin.sym} 420 2610 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 420 2580 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2580 0 0 {name=MP26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2610 0 1 {name=l181 lab=ramp2_b}
C {lab_pin.sym} 780 2580 0 0 {name=l182 lab=ramp2}
C {lab_pin.sym} 820 2550 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 820 2580 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2580 0 0 {name=MN27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2550 0 1 {name=l185 lab=done2}
C {lab_pin.sym} 1180 2580 0 0 {name=l186 lab=ramp2_b}
C {lab_pin.sym} 1220 2610 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1220 2580 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2580 0 0 {name=MP27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2610 0 1 {name=l189 lab=done2}
C {lab_pin.sym} 1580 2580 0 0 {name=l190 lab=ramp2_b}
C {lab_pin.sym} 1620 2550 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1620 2580 0 1 {name=l192 lab=vdd}
T {PHASE 2 DRIVERS} -60 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=MN28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2810 0 1 {name=l193 lab=ph2b}
C {lab_pin.sym} -20 2840 0 0 {name=l194 lab=phase2}
C {lab_pin.sym} 20 2870 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2840 0 0 {name=MP28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2870 0 1 {name=l197 lab=ph2b}
C {lab_pin.sym} 380 2840 0 0 {name=l198 lab=phase2}
C {lab_pin.sym} 420 2810 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 420 2840 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2840 0 0 {name=MN29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2810 0 1 {name=l201 lab=ph2}
C {lab_pin.sym} 780 2840 0 0 {name=l202 lab=ph2b}
C {lab_pin.sym} 820 2870 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 820 2840 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2840 0 0 {name=MP29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2870 0 1 {name=l205 lab=ph2}
C {lab_pin.sym} 1180 2840 0 0 {name=l206 lab=ph2b}
C {lab_pin.sym} 1220 2810 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1220 2840 0 1 {name=l208 lab=vdd}
