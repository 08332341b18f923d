v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=v1p}
C {iopin.sym} 900 -280 0 0 {name=p2 lab=v1n}
C {iopin.sym} -200 40 0 1 {name=p3 lab=v2p}
C {iopin.sym} 1700 160 0 0 {name=p4 lab=v2n}
C {iopin.sym} -200 900 0 1 {name=p5 lab=vss}

T {C1 FLOATING} -60 -500 0 0 0.4 0.4 {}
N -200 -400 -100 -400 {}
N -100 -400 0 -400 {}
N -100 -400 -100 -160 {}
N -100 -160 0 -160 {}
N 0 -400 160 -400 {}
N 160 -400 320 -400 {}
N 320 -400 480 -400 {}
N 480 -400 640 -400 {}
N 0 -160 160 -160 {}
N 160 -160 320 -160 {}
N 320 -160 480 -160 {}
N 480 -160 640 -160 {}
N 0 -280 160 -280 {}
N 160 -280 320 -280 {}
N 320 -280 480 -280 {}
N 480 -280 640 -280 {}
N 640 -280 900 -280 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=C1 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -340 0 0 {name=C2 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -340 0 0 {name=C3 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -340 0 0 {name=C4 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -340 0 0 {name=C5 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
N 0 -400 0 -370 {}
N 160 -400 160 -370 {}
N 320 -400 320 -370 {}
N 480 -400 480 -370 {}
N 640 -400 640 -370 {}
N 0 -310 0 -280 {}
N 160 -310 160 -280 {}
N 320 -310 320 -280 {}
N 480 -310 480 -280 {}
N 640 -310 640 -280 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -220 0 0 {name=C6 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -220 0 0 {name=C7 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -220 0 0 {name=C8 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -220 0 0 {name=C9 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -220 0 0 {name=C10 model=cap_mim_m3_1 W=26.1 L=26.1 MF=1 spiceprefix=X}
N 0 -280 0 -250 {}
N 160 -280 160 -250 {}
N 320 -280 320 -250 {}
N 480 -280 480 -250 {}
N 640 -280 640 -250 {}
N 0 -190 0 -160 {}
N 160 -190 160 -160 {}
N 320 -190 320 -160 {}
N 480 -190 480 -160 {}
N 640 -190 640 -160 {}
T {ten units of 26.1 um, half with the top plate on each
side so both nodes see the same plate parasitics} 720 -400 0 0 0.2 0.2 {}

T {C2 FLOATING} -60 -60 0 0 0.4 0.4 {}
N -200 40 -100 40 {}
N -100 40 0 40 {}
N -100 40 -100 280 {}
N -100 280 0 280 {}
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
N 1440 160 1700 160 {}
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
load included, for Q = 0.707} 1520 40 0 0 0.2 0.2 {}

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
N 0 780 0 810 {}
N 100 780 100 810 {}
C {lab_pin.sym} 100 780 0 1 {name=l5 lab=gv1p}
C {lab_pin.sym} -20 470 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 630 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -20 710 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=C31 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 840 0 0 {name=C32 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 0 870 0 900 {}
N 100 870 100 900 {}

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
N 400 780 400 810 {}
N 500 780 500 810 {}
C {lab_pin.sym} 500 780 0 1 {name=l14 lab=gv1n}
C {lab_pin.sym} 380 470 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 380 550 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 380 630 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 380 710 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 840 0 0 {name=C33 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 840 0 0 {name=C34 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 400 870 400 900 {}
N 500 870 500 900 {}
T {100 kOhm in four segments
of 38.5 um, zero near 400 kHz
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
N 800 780 800 810 {}
N 900 780 900 810 {}
C {lab_pin.sym} 900 780 0 1 {name=l23 lab=gv2p}
C {lab_pin.sym} 780 470 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 780 550 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 780 630 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 780 710 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 840 0 0 {name=C35 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 840 0 0 {name=C36 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 800 870 800 900 {}
N 900 870 900 900 {}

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
N 1200 780 1200 810 {}
N 1300 780 1300 810 {}
C {lab_pin.sym} 1300 780 0 1 {name=l32 lab=gv2n}
C {lab_pin.sym} 1180 470 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1180 550 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1180 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1180 710 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 840 0 0 {name=C37 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 840 0 0 {name=C38 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
N 1200 870 1200 900 {}
N 1300 870 1300 900 {}
T {50 kOhm in four segments
of 19.25 um, the same lead
for the vout loop} 920 380 0 0 0.2 0.2 {}
T {two units of 30.67 um on every node} 1400 820 0 0 0.2 0.2 {}

N -200 900 0 900 {}
N 0 900 100 900 {}
N 100 900 400 900 {}
N 400 900 500 900 {}
N 500 900 800 900 {}
N 800 900 900 900 {}
N 900 900 1200 900 {}
N 1200 900 1300 900 {}
