v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=v1p}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=v1n}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=v2p}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=v2n}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
T {C1 FLOATING} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=v1p}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=v1n}
T {C1 half, top plate on v1p, 5 units of 1.90 pF} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C2 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l3 lab=v1p}
C {lab_pin.sym} 400 -370 0 1 {name=l4 lab=v1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C3 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l5 lab=v1p}
C {lab_pin.sym} 800 -370 0 1 {name=l6 lab=v1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C4 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l7 lab=v1p}
C {lab_pin.sym} 1200 -370 0 1 {name=l8 lab=v1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=C5 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=l9 lab=v1p}
C {lab_pin.sym} 1600 -370 0 1 {name=l10 lab=v1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=C6 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -190 0 1 {name=l11 lab=v1n}
C {lab_pin.sym} 0 -130 0 1 {name=l12 lab=v1p}
T {C1 half, top plate on v1n, 5 units of 1.90 pF} -20 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -160 0 0 {name=C7 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -190 0 1 {name=l13 lab=v1n}
C {lab_pin.sym} 400 -130 0 1 {name=l14 lab=v1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -160 0 0 {name=C8 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -190 0 1 {name=l15 lab=v1n}
C {lab_pin.sym} 800 -130 0 1 {name=l16 lab=v1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -160 0 0 {name=C9 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -190 0 1 {name=l17 lab=v1n}
C {lab_pin.sym} 1200 -130 0 1 {name=l18 lab=v1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -160 0 0 {name=C10 model=cap_mim_m3_1 W=30.64 L=30.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -190 0 1 {name=l19 lab=v1n}
C {lab_pin.sym} 1600 -130 0 1 {name=l20 lab=v1p}
T {C2 FLOATING} -60 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C11 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l21 lab=v2p}
C {lab_pin.sym} 0 130 0 1 {name=l22 lab=v2n}
T {C2 half, top plate on v2p, 10 units of 1.92 pF} -20 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C12 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l23 lab=v2p}
C {lab_pin.sym} 400 130 0 1 {name=l24 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C13 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l25 lab=v2p}
C {lab_pin.sym} 800 130 0 1 {name=l26 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C14 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l27 lab=v2p}
C {lab_pin.sym} 1200 130 0 1 {name=l28 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=C15 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l29 lab=v2p}
C {lab_pin.sym} 1600 130 0 1 {name=l30 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 340 0 0 {name=C16 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l31 lab=v2p}
C {lab_pin.sym} 0 370 0 1 {name=l32 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 340 0 0 {name=C17 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 310 0 1 {name=l33 lab=v2p}
C {lab_pin.sym} 400 370 0 1 {name=l34 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 340 0 0 {name=C18 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 310 0 1 {name=l35 lab=v2p}
C {lab_pin.sym} 800 370 0 1 {name=l36 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 340 0 0 {name=C19 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 310 0 1 {name=l37 lab=v2p}
C {lab_pin.sym} 1200 370 0 1 {name=l38 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 340 0 0 {name=C20 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 310 0 1 {name=l39 lab=v2p}
C {lab_pin.sym} 1600 370 0 1 {name=l40 lab=v2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 580 0 0 {name=C21 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=l41 lab=v2n}
C {lab_pin.sym} 0 610 0 1 {name=l42 lab=v2p}
T {C2 half, top plate on v2n, 10 units of 1.92 pF} -20 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 580 0 0 {name=C22 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 550 0 1 {name=l43 lab=v2n}
C {lab_pin.sym} 400 610 0 1 {name=l44 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 580 0 0 {name=C23 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l45 lab=v2n}
C {lab_pin.sym} 800 610 0 1 {name=l46 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 580 0 0 {name=C24 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 550 0 1 {name=l47 lab=v2n}
C {lab_pin.sym} 1200 610 0 1 {name=l48 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 580 0 0 {name=C25 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 550 0 1 {name=l49 lab=v2n}
C {lab_pin.sym} 1600 610 0 1 {name=l50 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 820 0 0 {name=C26 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 790 0 1 {name=l51 lab=v2n}
C {lab_pin.sym} 0 850 0 1 {name=l52 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 820 0 0 {name=C27 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 790 0 1 {name=l53 lab=v2n}
C {lab_pin.sym} 400 850 0 1 {name=l54 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 820 0 0 {name=C28 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 790 0 1 {name=l55 lab=v2n}
C {lab_pin.sym} 800 850 0 1 {name=l56 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 820 0 0 {name=C29 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 790 0 1 {name=l57 lab=v2n}
C {lab_pin.sym} 1200 850 0 1 {name=l58 lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 820 0 0 {name=C30 model=cap_mim_m3_1 W=30.85 L=30.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 790 0 1 {name=l59 lab=v2n}
C {lab_pin.sym} 1600 850 0 1 {name=l60 lab=v2p}
T {COMMON MODE} -60 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1080 0 0 {name=C31 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 1 {name=l61 lab=v1p}
C {lab_pin.sym} 0 1110 0 1 {name=l62 lab=vss}
T {sets the common-mode loop pole} -20 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1080 0 0 {name=C32 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1050 0 1 {name=l63 lab=v1n}
C {lab_pin.sym} 400 1110 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1080 0 0 {name=C33 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1050 0 1 {name=l65 lab=v2p}
C {lab_pin.sym} 800 1110 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1080 0 0 {name=C34 model=cap_mim_m3_1 W=30.67 L=30.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1050 0 1 {name=l67 lab=v2n}
C {lab_pin.sym} 1200 1110 0 1 {name=l68 lab=vss}
