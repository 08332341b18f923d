v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 1 {name=p1 lab=v1p}
C {iopin.sym} 1900 -280 0 0 {name=p2 lab=v1n}
C {iopin.sym} -800 40 0 1 {name=p3 lab=v2p}
C {iopin.sym} 1900 160 0 0 {name=p4 lab=v2n}
C {iopin.sym} -200 900 0 1 {name=p5 lab=vss}

T {C1 FLOATING} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -720 -400 1 0 {name=RC1P1 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -640 -400 1 0 {name=RC1P2 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -560 -400 1 0 {name=RC1P3 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -480 -400 1 0 {name=RC1P4 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -400 1 0 {name=RC1P5 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -320 -400 1 0 {name=RC1P6 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -240 -400 1 0 {name=RC1P7 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -160 -400 1 0 {name=RC1P8 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
N -800 -400 -750 -400 {}
N -690 -400 -680 -400 {}
N -680 -400 -670 -400 {}
C {lab_pin.sym} -680 -400 3 0 {name=l37 lab=rc1p_1}
N -610 -400 -600 -400 {}
N -600 -400 -590 -400 {}
C {lab_pin.sym} -600 -400 3 0 {name=l38 lab=rc1p_2}
N -530 -400 -520 -400 {}
N -520 -400 -510 -400 {}
C {lab_pin.sym} -520 -400 3 0 {name=l39 lab=rc1p_3}
N -450 -400 -440 -400 {}
N -440 -400 -430 -400 {}
C {lab_pin.sym} -440 -400 3 0 {name=l40 lab=rc1p_4}
N -370 -400 -360 -400 {}
N -360 -400 -350 -400 {}
C {lab_pin.sym} -360 -400 3 0 {name=l41 lab=rc1p_5}
N -290 -400 -280 -400 {}
N -280 -400 -270 -400 {}
C {lab_pin.sym} -280 -400 3 0 {name=l42 lab=rc1p_6}
N -210 -400 -200 -400 {}
N -200 -400 -190 -400 {}
C {lab_pin.sym} -200 -400 3 0 {name=l43 lab=rc1p_7}
N -130 -400 -100 -400 {}
C {lab_pin.sym} -720 -420 1 0 {name=l44 lab=vss}
C {lab_pin.sym} -640 -420 1 0 {name=l45 lab=vss}
C {lab_pin.sym} -560 -420 1 0 {name=l46 lab=vss}
C {lab_pin.sym} -480 -420 1 0 {name=l47 lab=vss}
C {lab_pin.sym} -400 -420 1 0 {name=l48 lab=vss}
C {lab_pin.sym} -320 -420 1 0 {name=l49 lab=vss}
C {lab_pin.sym} -240 -420 1 0 {name=l50 lab=vss}
C {lab_pin.sym} -160 -420 1 0 {name=l51 lab=vss}
T {series 20 kOhm a side in eight segments of 6.54 um,
a zero near 310 kHz that cancels the cells' excess phase} -800 -560 0 0 0.2 0.2 {}
N -100 -400 0 -400 {}
N -100 -400 -100 -160 {}
N -100 -160 0 -160 {}
C {lab_pin.sym} -100 -160 0 0 {name=l52 lab=c1p}
N 0 -400 160 -400 {}
N 160 -400 320 -400 {}
N 320 -400 480 -400 {}
N 0 -160 160 -160 {}
N 160 -160 320 -160 {}
N 320 -160 480 -160 {}
N 0 -280 160 -280 {}
N 160 -280 320 -280 {}
N 320 -280 480 -280 {}
N 480 -280 640 -280 {}
N 640 -280 690 -280 {}
N 690 -280 730 -280 {}
C {lab_pin.sym} 690 -280 1 0 {name=l53 lab=c1n}
C {sky130_fd_pr/res_high_po.sym} 760 -280 3 0 {name=RC1N8 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 -280 3 0 {name=RC1N7 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 920 -280 3 0 {name=RC1N6 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 -280 3 0 {name=RC1N5 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -280 3 0 {name=RC1N4 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1160 -280 3 0 {name=RC1N3 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1240 -280 3 0 {name=RC1N2 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1320 -280 3 0 {name=RC1N1 W=1 L=6.54 model=res_high_po spiceprefix=X mult=1}
N 790 -280 800 -280 {}
N 800 -280 810 -280 {}
C {lab_pin.sym} 800 -280 1 0 {name=l54 lab=rc1n_7}
N 870 -280 880 -280 {}
N 880 -280 890 -280 {}
C {lab_pin.sym} 880 -280 1 0 {name=l55 lab=rc1n_6}
N 950 -280 960 -280 {}
N 960 -280 970 -280 {}
C {lab_pin.sym} 960 -280 1 0 {name=l56 lab=rc1n_5}
N 1030 -280 1040 -280 {}
N 1040 -280 1050 -280 {}
C {lab_pin.sym} 1040 -280 1 0 {name=l57 lab=rc1n_4}
N 1110 -280 1120 -280 {}
N 1120 -280 1130 -280 {}
C {lab_pin.sym} 1120 -280 1 0 {name=l58 lab=rc1n_3}
N 1190 -280 1200 -280 {}
N 1200 -280 1210 -280 {}
C {lab_pin.sym} 1200 -280 1 0 {name=l59 lab=rc1n_2}
N 1270 -280 1280 -280 {}
N 1280 -280 1290 -280 {}
C {lab_pin.sym} 1280 -280 1 0 {name=l60 lab=rc1n_1}
N 1350 -280 1900 -280 {}
C {lab_pin.sym} 760 -260 3 0 {name=l61 lab=vss}
C {lab_pin.sym} 840 -260 3 0 {name=l62 lab=vss}
C {lab_pin.sym} 920 -260 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 1000 -260 3 0 {name=l64 lab=vss}
C {lab_pin.sym} 1080 -260 3 0 {name=l65 lab=vss}
C {lab_pin.sym} 1160 -260 3 0 {name=l66 lab=vss}
C {lab_pin.sym} 1240 -260 3 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 -260 3 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=C1 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -340 0 0 {name=C2 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -340 0 0 {name=C3 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -340 0 0 {name=C4 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
N 0 -400 0 -370 {}
N 160 -400 160 -370 {}
N 320 -400 320 -370 {}
N 480 -400 480 -370 {}
N 0 -310 0 -280 {}
N 160 -310 160 -280 {}
N 320 -310 320 -280 {}
N 480 -310 480 -280 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -220 0 0 {name=C6 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -220 0 0 {name=C7 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -220 0 0 {name=C8 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -220 0 0 {name=C9 model=cap_mim_m3_1 W=23.77 L=23.77 MF=1 spiceprefix=X}
N 0 -280 0 -250 {}
N 160 -280 160 -250 {}
N 320 -280 320 -250 {}
N 480 -280 480 -250 {}
N 0 -190 0 -160 {}
N 160 -190 160 -160 {}
N 320 -190 320 -160 {}
N 480 -190 480 -160 {}
T {eight units of 23.77 um, sized with C2 and the
grounded units on v1 for Q = 0.707, half with the
top plate on each side so both nodes see the same
plate parasitics} 720 -500 0 0 0.2 0.2 {}

T {C2 FLOATING} -60 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -400 40 1 0 {name=RC2P1 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -320 40 1 0 {name=RC2P2 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -240 40 1 0 {name=RC2P3 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -160 40 1 0 {name=RC2P4 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
N -800 40 -430 40 {}
N -370 40 -360 40 {}
N -360 40 -350 40 {}
C {lab_pin.sym} -360 40 3 0 {name=l69 lab=rc2p_1}
N -290 40 -280 40 {}
N -280 40 -270 40 {}
C {lab_pin.sym} -280 40 3 0 {name=l70 lab=rc2p_2}
N -210 40 -200 40 {}
N -200 40 -190 40 {}
C {lab_pin.sym} -200 40 3 0 {name=l71 lab=rc2p_3}
N -130 40 -100 40 {}
C {lab_pin.sym} -400 20 1 0 {name=l72 lab=vss}
C {lab_pin.sym} -320 20 1 0 {name=l73 lab=vss}
C {lab_pin.sym} -240 20 1 0 {name=l74 lab=vss}
C {lab_pin.sym} -160 20 1 0 {name=l75 lab=vss}
T {series 8.4 kOhm a side in four segments of 5.4 um,
a zero near 260 kHz that cancels the cells' excess phase} -800 -120 0 0 0.2 0.2 {}
N -100 40 0 40 {}
N -100 40 -100 280 {}
N -100 280 0 280 {}
C {lab_pin.sym} -100 280 0 0 {name=l76 lab=c2p}
N 0 40 160 40 {}
N 160 40 320 40 {}
N 320 40 480 40 {}
N 480 40 640 40 {}
N 640 40 800 40 {}
N 800 40 960 40 {}
N 960 40 1120 40 {}
N 1120 40 1280 40 {}
N 1280 40 1440 40 {}
N 0 280 160 280 {}
N 160 280 320 280 {}
N 320 280 480 280 {}
N 480 280 640 280 {}
N 640 280 800 280 {}
N 800 280 960 280 {}
N 960 280 1120 280 {}
N 1120 280 1280 280 {}
N 1280 280 1440 280 {}
N 0 160 160 160 {}
N 160 160 320 160 {}
N 320 160 480 160 {}
N 480 160 640 160 {}
N 640 160 800 160 {}
N 800 160 960 160 {}
N 960 160 1120 160 {}
N 1120 160 1280 160 {}
N 1280 160 1440 160 {}
N 1440 160 1490 160 {}
N 1490 160 1530 160 {}
C {lab_pin.sym} 1490 160 1 0 {name=l77 lab=c2n}
C {sky130_fd_pr/res_high_po.sym} 1560 160 3 0 {name=RC2N4 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1640 160 3 0 {name=RC2N3 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 160 3 0 {name=RC2N2 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 160 3 0 {name=RC2N1 W=1 L=5.4 model=res_high_po spiceprefix=X mult=1}
N 1590 160 1600 160 {}
N 1600 160 1610 160 {}
C {lab_pin.sym} 1600 160 1 0 {name=l78 lab=rc2n_3}
N 1670 160 1680 160 {}
N 1680 160 1690 160 {}
C {lab_pin.sym} 1680 160 1 0 {name=l79 lab=rc2n_2}
N 1750 160 1760 160 {}
N 1760 160 1770 160 {}
C {lab_pin.sym} 1760 160 1 0 {name=l80 lab=rc2n_1}
N 1830 160 1900 160 {}
C {lab_pin.sym} 1560 180 3 0 {name=l81 lab=vss}
C {lab_pin.sym} 1640 180 3 0 {name=l82 lab=vss}
C {lab_pin.sym} 1720 180 3 0 {name=l83 lab=vss}
C {lab_pin.sym} 1800 180 3 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 100 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 100 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 100 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 100 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 40 0 70 {}
N 160 40 160 70 {}
N 320 40 320 70 {}
N 480 40 480 70 {}
N 640 40 640 70 {}
N 800 40 800 70 {}
N 960 40 960 70 {}
N 1120 40 1120 70 {}
N 1280 40 1280 70 {}
N 1440 40 1440 70 {}
N 0 130 0 160 {}
N 160 130 160 160 {}
N 320 130 320 160 {}
N 480 130 480 160 {}
N 640 130 640 160 {}
N 800 130 800 160 {}
N 960 130 960 160 {}
N 1120 130 1120 160 {}
N 1280 130 1280 160 {}
N 1440 130 1440 160 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 220 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 220 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 220 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 220 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 220 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 220 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 220 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 220 0 0 {name=C29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 220 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 160 0 190 {}
N 160 160 160 190 {}
N 320 160 320 190 {}
N 480 160 480 190 {}
N 640 160 640 190 {}
N 800 160 800 190 {}
N 960 160 960 190 {}
N 1120 160 1120 190 {}
N 1280 160 1280 190 {}
N 1440 160 1440 190 {}
N 0 250 0 280 {}
N 160 250 160 280 {}
N 320 250 320 280 {}
N 480 250 480 280 {}
N 640 250 640 280 {}
N 800 250 800 280 {}
N 960 250 960 280 {}
N 1120 250 1120 280 {}
N 1280 250 1280 280 {}
N 1440 250 1440 280 {}
T {twenty units of 30 um, about twice C1 with the
load included, for Q = 0.707} 1520 -40 0 0 0.2 0.2 {}

T {GROUNDED LEADS} -60 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 470 2 1 {name=R1P1 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 550 2 1 {name=R1P2 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 630 2 1 {name=R1P3 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 710 2 1 {name=R1P4 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 400 0 1 {name=l1 lab=v1p}
N 0 400 0 440 {}
N 0 500 0 520 {}
C {lab_pin.sym} 0 520 0 1 {name=l2 lab=r1p_1}
N 0 580 0 600 {}
C {lab_pin.sym} 0 600 0 1 {name=l3 lab=r1p_2}
N 0 660 0 680 {}
C {lab_pin.sym} 0 680 0 1 {name=l4 lab=r1p_3}
N 0 740 0 780 {}
N 0 780 100 780 {}
N 100 780 200 780 {}
N 200 780 300 780 {}
N 0 780 0 810 {}
N 100 780 100 810 {}
N 200 780 200 810 {}
N 300 780 300 810 {}
C {lab_pin.sym} 100 780 0 1 {name=l5 lab=gv1p}
C {lab_pin.sym} -20 470 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 630 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -20 710 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=C31 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 840 0 0 {name=C32 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 840 0 0 {name=C33 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 840 0 0 {name=C34 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 0 870 0 900 {}
N 100 870 100 900 {}
N 200 870 200 900 {}
N 300 870 300 900 {}

C {sky130_fd_pr/res_high_po.sym} 400 470 2 1 {name=R1N1 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 550 2 1 {name=R1N2 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 630 2 1 {name=R1N3 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 710 2 1 {name=R1N4 W=0.5 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 400 0 1 {name=l10 lab=v1n}
N 400 400 400 440 {}
N 400 500 400 520 {}
C {lab_pin.sym} 400 520 0 1 {name=l11 lab=r1n_1}
N 400 580 400 600 {}
C {lab_pin.sym} 400 600 0 1 {name=l12 lab=r1n_2}
N 400 660 400 680 {}
C {lab_pin.sym} 400 680 0 1 {name=l13 lab=r1n_3}
N 400 740 400 780 {}
N 400 780 500 780 {}
N 500 780 600 780 {}
N 600 780 700 780 {}
N 400 780 400 810 {}
N 500 780 500 810 {}
N 600 780 600 810 {}
N 700 780 700 810 {}
C {lab_pin.sym} 500 780 0 1 {name=l14 lab=gv1n}
C {lab_pin.sym} 380 470 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 380 550 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 380 630 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 380 710 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 840 0 0 {name=C35 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 840 0 0 {name=C36 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 840 0 0 {name=C37 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 840 0 0 {name=C38 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 400 870 400 900 {}
N 500 870 500 900 {}
N 600 870 600 900 {}
N 700 870 700 900 {}
T {100 kOhm in four segments
of 38.5 um, zero near 105 kHz
for the v1 common-mode loop} 120 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 470 2 1 {name=R2P1 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 550 2 1 {name=R2P2 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 630 2 1 {name=R2P3 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 710 2 1 {name=R2P4 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 400 0 1 {name=l19 lab=v2p}
N 800 400 800 440 {}
N 800 500 800 520 {}
C {lab_pin.sym} 800 520 0 1 {name=l20 lab=r2p_1}
N 800 580 800 600 {}
C {lab_pin.sym} 800 600 0 1 {name=l21 lab=r2p_2}
N 800 660 800 680 {}
C {lab_pin.sym} 800 680 0 1 {name=l22 lab=r2p_3}
N 800 740 800 780 {}
N 800 780 900 780 {}
N 900 780 1000 780 {}
N 1000 780 1100 780 {}
N 800 780 800 810 {}
N 900 780 900 810 {}
N 1000 780 1000 810 {}
N 1100 780 1100 810 {}
C {lab_pin.sym} 900 780 0 1 {name=l23 lab=gv2p}
C {lab_pin.sym} 780 470 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 780 550 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 780 630 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 780 710 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 840 0 0 {name=C39 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 840 0 0 {name=C40 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 840 0 0 {name=C41 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 840 0 0 {name=C42 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 800 870 800 900 {}
N 900 870 900 900 {}
N 1000 870 1000 900 {}
N 1100 870 1100 900 {}

C {sky130_fd_pr/res_high_po.sym} 1200 470 2 1 {name=R2N1 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 550 2 1 {name=R2N2 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 630 2 1 {name=R2N3 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 710 2 1 {name=R2N4 W=0.5 L=19.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 400 0 1 {name=l28 lab=v2n}
N 1200 400 1200 440 {}
N 1200 500 1200 520 {}
C {lab_pin.sym} 1200 520 0 1 {name=l29 lab=r2n_1}
N 1200 580 1200 600 {}
C {lab_pin.sym} 1200 600 0 1 {name=l30 lab=r2n_2}
N 1200 660 1200 680 {}
C {lab_pin.sym} 1200 680 0 1 {name=l31 lab=r2n_3}
N 1200 740 1200 780 {}
N 1200 780 1300 780 {}
N 1300 780 1400 780 {}
N 1400 780 1500 780 {}
N 1200 780 1200 810 {}
N 1300 780 1300 810 {}
N 1400 780 1400 810 {}
N 1500 780 1500 810 {}
C {lab_pin.sym} 1300 780 0 1 {name=l32 lab=gv2n}
C {lab_pin.sym} 1180 470 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1180 550 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1180 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1180 710 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 840 0 0 {name=C43 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 840 0 0 {name=C44 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 840 0 0 {name=C45 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 840 0 0 {name=C46 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 1200 870 1200 900 {}
N 1300 870 1300 900 {}
N 1400 870 1400 900 {}
N 1500 870 1500 900 {}
T {50 kOhm in four segments
of 19.25 um, zero near 400 kHz
for the vout loop} 920 380 0 0 0.2 0.2 {}
T {eight units of 30.67 um on
each v1 node (15.2 pF) and four
on each vout node (7.6 pF). The
v1 units take part of C1, so the
v1 common-mode loop sees twice
the capacitance and crosses low} 1600 800 0 0 0.2 0.2 {}

N -200 900 0 900 {}
N 0 900 100 900 {}
N 100 900 200 900 {}
N 200 900 300 900 {}
N 300 900 400 900 {}
N 400 900 500 900 {}
N 500 900 600 900 {}
N 600 900 700 900 {}
N 700 900 800 900 {}
N 800 900 900 900 {}
N 900 900 1000 900 {}
N 1000 900 1100 900 {}
N 1100 900 1200 900 {}
N 1200 900 1300 900 {}
N 1300 900 1400 900 {}
N 1400 900 1500 900 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C47 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 960 0 0 {name=C48 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 960 0 0 {name=C49 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 960 0 0 {name=C50 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N -40 920 0 920 {}
N 0 920 100 920 {}
N 100 920 200 920 {}
N 200 920 300 920 {}
N 0 920 0 930 {}
N 0 990 0 1020 {}
N 100 920 100 930 {}
N 100 990 100 1020 {}
N 200 920 200 930 {}
N 200 990 200 1020 {}
N 300 920 300 930 {}
N 300 990 300 1020 {}
C {lab_pin.sym} -40 920 0 0 {name=l85 lab=gv1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=C51 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 960 0 0 {name=C52 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 960 0 0 {name=C53 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 960 0 0 {name=C54 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 360 920 400 920 {}
N 400 920 500 920 {}
N 500 920 600 920 {}
N 600 920 700 920 {}
N 400 920 400 930 {}
N 400 990 400 1020 {}
N 500 920 500 930 {}
N 500 990 500 1020 {}
N 600 920 600 930 {}
N 600 990 600 1020 {}
N 700 920 700 930 {}
N 700 990 700 1020 {}
C {lab_pin.sym} 360 920 0 0 {name=l86 lab=gv1n}
N -200 1020 0 1020 {}
N 0 1020 100 1020 {}
N 100 1020 200 1020 {}
N 200 1020 300 1020 {}
N 300 1020 400 1020 {}
N 400 1020 500 1020 {}
N 500 1020 600 1020 {}
N 600 1020 700 1020 {}
N -200 900 -200 1020 {}
