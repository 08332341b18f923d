v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2300 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2300 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 -300 0 0 {name=p3 lab=vg}
C {ipin.sym} -1300 -30 0 0 {name=p4 lab=ip}
C {ipin.sym} 1300 -30 0 1 {name=p5 lab=in}
C {opin.sym} -540 -260 0 0 {name=p6 lab=o1p}
C {opin.sym} 540 -260 0 1 {name=p7 lab=o1n}
C {opin.sym} -220 -260 0 0 {name=p8 lab=o2p}
C {opin.sym} 220 -260 0 1 {name=p9 lab=o2n}
C {ipin.sym} -2300 440 0 0 {name=p10 lab=ib}
C {code_shown.sym} -2300 -900 0 0 {name=s1 only_toplevel=false value=".param sink=4"}
T {sink sets the X sink in units of u: 2.5 for gm_in, 4 for gm_fwd and gm_fb} -2300 -860 0 0 0.2 0.2 {}

T {SUPPLIES} -2300 -700 0 0 0.4 0.4 {}
N -2300 -640 -1820 -640 {}
N -1820 -640 -1500 -640 {}
N -1500 -640 -1180 -640 {}
N -1180 -640 -860 -640 {}
N -860 -640 -540 -640 {}
N -540 -640 -220 -640 {}
N -220 -640 220 -640 {}
N 220 -640 540 -640 {}
N 540 -640 860 -640 {}
N 860 -640 1180 -640 {}
N -2300 640 -2140 640 {}
N -2140 640 -1820 640 {}
N -1820 640 -1500 640 {}
N -1500 640 -1180 640 {}
N -1180 640 1180 640 {}

T {BIAS} -2260 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -2160 510 0 0 {name=MB01 W=4 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -2160 590 0 0 {name=MB02 W=4 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -2140 540 -2140 560 {}
C {lab_pin.sym} -2140 560 0 1 {name=l1 lab=mb0_1}
N -2140 620 -2140 640 {}
N -2200 510 -2180 510 {}
N -2200 590 -2180 590 {}
N -2200 510 -2200 590 {}
N -2140 480 -2140 440 {}
N -2300 440 -2200 440 {}
N -2200 440 -2140 440 {}
N -2200 440 -2200 510 {}
N -2140 440 -1880 440 {}
C {lab_pin.sym} -2140 510 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -2140 590 0 1 {name=l3 lab=vss}
T {ib diode, one unit:
4/16 in 2 um fingers,
so the sinks' ratios hold} -2220 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -590 0 0 {name=MP06 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -510 0 0 {name=MP05 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -430 0 0 {name=MP04 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -350 0 0 {name=MP03 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -270 0 0 {name=MP02 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -190 0 0 {name=MP01 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1820 -640 -1820 -620 {}
N -1820 -560 -1820 -540 {}
C {lab_pin.sym} -1820 -540 0 1 {name=l4 lab=mp0_5}
N -1820 -480 -1820 -460 {}
C {lab_pin.sym} -1820 -460 0 1 {name=l5 lab=mp0_4}
N -1820 -400 -1820 -380 {}
C {lab_pin.sym} -1820 -380 0 1 {name=l6 lab=mp0_3}
N -1820 -320 -1820 -300 {}
C {lab_pin.sym} -1820 -300 0 1 {name=l7 lab=mp0_2}
N -1820 -240 -1820 -220 {}
C {lab_pin.sym} -1820 -220 0 1 {name=l8 lab=mp0_1}
N -1880 -590 -1860 -590 {}
N -1880 -510 -1860 -510 {}
N -1880 -430 -1860 -430 {}
N -1880 -350 -1860 -350 {}
N -1880 -270 -1860 -270 {}
N -1880 -190 -1860 -190 {}
N -1880 -590 -1880 -510 {}
N -1880 -510 -1880 -430 {}
N -1880 -430 -1880 -350 {}
N -1880 -350 -1880 -270 {}
N -1880 -270 -1880 -190 {}
N -1880 -190 -1880 -120 {}
N -1880 -120 -1820 -120 {}
N -1820 -160 -1820 -120 {}
N -1820 -120 -1820 480 {}
C {lab_pin.sym} -1880 -120 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -1820 -590 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -1820 -510 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -1820 -430 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -1820 -350 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -1820 -270 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -1820 -190 0 1 {name=l15 lab=vdd}
T {follower source diode,
3/48 as MI} -1780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1840 510 0 0 {name=MB11 W=4 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1840 590 0 0 {name=MB12 W=4 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1820 540 -1820 560 {}
C {lab_pin.sym} -1820 560 0 1 {name=l16 lab=mb1_1}
N -1820 620 -1820 640 {}
N -1880 510 -1860 510 {}
N -1880 590 -1860 590 {}
N -1880 510 -1880 590 {}
N -1880 440 -1880 510 {}
C {lab_pin.sym} -1820 510 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -1820 590 0 1 {name=l18 lab=vss}
T {one unit, so each
follower carries u} -1900 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1520 -590 0 0 {name=MPC2 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1520 -510 0 0 {name=MPC1 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1500 -640 -1500 -620 {}
N -1500 -560 -1500 -540 {}
C {lab_pin.sym} -1500 -540 0 1 {name=l19 lab=mpc_1}
N -1560 -590 -1540 -590 {}
N -1560 -510 -1540 -510 {}
N -1560 -590 -1560 -510 {}
N -1560 -510 -1560 -440 {}
N -1560 -440 -1500 -440 {}
N -1500 -480 -1500 -440 {}
N -1500 -440 -1500 480 {}
C {lab_pin.sym} -1560 -440 0 0 {name=l20 lab=pcasc}
C {lab_pin.sym} -1500 -590 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -1500 -510 0 1 {name=l22 lab=vdd}
T {cascode bias diode,
short stack leaves
headroom for the mirrors} -1460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1520 510 0 0 {name=MB21 W=12 L=8 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1520 590 0 0 {name=MB22 W=12 L=8 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1500 540 -1500 560 {}
C {lab_pin.sym} -1500 560 0 1 {name=l23 lab=mb2_1}
N -1500 620 -1500 640 {}
N -1560 510 -1540 510 {}
N -1560 590 -1540 590 {}
N -1560 510 -1560 590 {}
N -1560 440 -1560 510 {}
C {lab_pin.sym} -1560 440 0 0 {name=l24 lab=ib}
C {lab_pin.sym} -1500 510 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -1500 590 0 1 {name=l26 lab=vss}
T {three units, 3u
for the cascode bias} -1580 680 0 0 0.2 0.2 {}

T {SIDE P} -1260 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -590 0 0 {name=MIP6 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -510 0 0 {name=MIP5 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -430 0 0 {name=MIP4 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -350 0 0 {name=MIP3 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -270 0 0 {name=MIP2 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -190 0 0 {name=MIP1 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1180 -640 -1180 -620 {}
N -1180 -560 -1180 -540 {}
C {lab_pin.sym} -1180 -540 0 1 {name=l27 lab=mip_5}
N -1180 -480 -1180 -460 {}
C {lab_pin.sym} -1180 -460 0 1 {name=l28 lab=mip_4}
N -1180 -400 -1180 -380 {}
C {lab_pin.sym} -1180 -380 0 1 {name=l29 lab=mip_3}
N -1180 -320 -1180 -300 {}
C {lab_pin.sym} -1180 -300 0 1 {name=l30 lab=mip_2}
N -1180 -240 -1180 -220 {}
C {lab_pin.sym} -1180 -220 0 1 {name=l31 lab=mip_1}
N -1240 -590 -1220 -590 {}
N -1240 -510 -1220 -510 {}
N -1240 -430 -1220 -430 {}
N -1240 -350 -1220 -350 {}
N -1240 -270 -1220 -270 {}
N -1240 -190 -1220 -190 {}
N -1240 -590 -1240 -510 {}
N -1240 -510 -1240 -430 {}
N -1240 -430 -1240 -350 {}
N -1240 -350 -1240 -270 {}
N -1240 -270 -1240 -190 {}
C {lab_pin.sym} -1240 -190 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} -1180 -590 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -1180 -510 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -1180 -430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -1180 -350 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -1180 -270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -1180 -190 0 1 {name=l38 lab=vdd}
T {follower source u,
3/48 for matching,
lvt for headroom} -1400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -110 0 0 {name=MFP1 W=10 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -30 0 0 {name=MFP2 W=10 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1180 -160 -1180 -150 {}
N -1180 -150 -1180 -140 {}
N -1180 -80 -1180 -60 {}
C {lab_pin.sym} -1180 -60 0 1 {name=l39 lab=mfp_1}
N -1240 -110 -1220 -110 {}
N -1240 -30 -1220 -30 {}
N -1240 -110 -1240 -30 {}
N -1300 -30 -1240 -30 {}
N -1180 0 -1180 400 {}
N -1180 400 -1180 480 {}
C {lab_pin.sym} -1180 -110 0 1 {name=l40 lab=vss}
C {lab_pin.sym} -1180 -30 0 1 {name=l41 lab=vss}
T {follower 10/12,
long for flicker} -1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 510 0 0 {name=MSP1 W='4*sink' L=8 nf='2*sink' mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1200 590 0 0 {name=MSP2 W='4*sink' L=8 nf='2*sink' mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1180 540 -1180 560 {}
C {lab_pin.sym} -1180 560 0 1 {name=l42 lab=msp_1}
N -1180 620 -1180 640 {}
N -1240 510 -1220 510 {}
N -1240 590 -1220 590 {}
N -1240 510 -1240 590 {}
C {lab_pin.sym} -1240 510 0 0 {name=l43 lab=ib}
C {lab_pin.sym} -1180 510 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -1180 590 0 1 {name=l45 lab=vss}
T {X sink, sink units,
2 um fingers so
ratios hold} -1260 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -590 0 0 {name=MKP3 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -510 0 0 {name=MKP2 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -430 0 0 {name=MKP1 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -350 0 0 {name=MKCP W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -860 -640 -860 -620 {}
N -860 -560 -860 -540 {}
C {lab_pin.sym} -860 -540 0 1 {name=l46 lab=mkp_2}
N -860 -480 -860 -460 {}
C {lab_pin.sym} -860 -460 0 1 {name=l47 lab=mkp_1}
N -860 -400 -860 -380 {}
C {lab_pin.sym} -860 -380 0 1 {name=l48 lab=fp}
N -920 -590 -900 -590 {}
N -920 -510 -900 -510 {}
N -920 -430 -900 -430 {}
N -920 -590 -920 -510 {}
N -920 -510 -920 -430 {}
N -920 -430 -1000 -430 {}
N -1000 -430 -1000 -150 {}
N -1180 -150 -1000 -150 {}
C {lab_pin.sym} -900 -350 0 0 {name=l49 lab=pcasc}
N -860 -320 -860 400 {}
N -1180 400 -860 400 {}
C {lab_pin.sym} -860 -590 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -860 -510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -860 -430 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -860 -350 0 1 {name=l53 lab=vdd}
T {flipped follower,
(sink - 1) u, 8/21} -960 -250 0 0 0.2 0.2 {}
T {cascode 16/2, sets
the Vds of MK as in
the output copies} -960 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -590 0 0 {name=MO1P3 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -510 0 0 {name=MO1P2 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -430 0 0 {name=MO1P1 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -350 0 0 {name=MC1P W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -540 -640 -540 -620 {}
N -540 -560 -540 -540 {}
C {lab_pin.sym} -540 -540 0 1 {name=l54 lab=mo1p_2}
N -540 -480 -540 -460 {}
C {lab_pin.sym} -540 -460 0 1 {name=l55 lab=mo1p_1}
N -540 -400 -540 -380 {}
C {lab_pin.sym} -540 -380 0 1 {name=l56 lab=m1p}
N -600 -590 -580 -590 {}
N -600 -510 -580 -510 {}
N -600 -430 -580 -430 {}
N -600 -590 -600 -510 {}
N -600 -510 -600 -430 {}
N -600 -430 -600 -400 {}
C {lab_pin.sym} -600 -400 0 0 {name=l57 lab=gp}
C {lab_pin.sym} -580 -350 0 0 {name=l58 lab=pcasc}
N -540 -320 -540 -260 {}
C {lab_pin.sym} -540 -590 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -540 -510 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -540 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -540 -350 0 1 {name=l62 lab=vdd}
T {output copy of MK,
same 8/21 and 16/2} -620 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -590 0 0 {name=MO2P3 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -510 0 0 {name=MO2P2 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -430 0 0 {name=MO2P1 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -350 0 0 {name=MC2P W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -220 -640 -220 -620 {}
N -220 -560 -220 -540 {}
C {lab_pin.sym} -220 -540 0 1 {name=l63 lab=mo2p_2}
N -220 -480 -220 -460 {}
C {lab_pin.sym} -220 -460 0 1 {name=l64 lab=mo2p_1}
N -220 -400 -220 -380 {}
C {lab_pin.sym} -220 -380 0 1 {name=l65 lab=m2p}
N -280 -590 -260 -590 {}
N -280 -510 -260 -510 {}
N -280 -430 -260 -430 {}
N -280 -590 -280 -510 {}
N -280 -510 -280 -430 {}
N -280 -430 -280 -400 {}
C {lab_pin.sym} -280 -400 0 0 {name=l66 lab=gp}
C {lab_pin.sym} -260 -350 0 0 {name=l67 lab=pcasc}
N -220 -320 -220 -260 {}
C {lab_pin.sym} -220 -590 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} -220 -510 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -220 -430 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -220 -350 0 1 {name=l71 lab=vdd}

T {TRIODE} -60 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -250 0 0 {name=MT1 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -170 0 0 {name=MT2 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -90 0 0 {name=MT3 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -10 0 0 {name=MT4 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 70 0 0 {name=MT5 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MT6 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 230 0 0 {name=MT7 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 310 0 0 {name=MT8 W=1.7 L=7.25 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -280 20 -300 {}
C {lab_pin.sym} 20 -300 0 1 {name=l72 lab=xp}
N 20 -220 20 -200 {}
C {lab_pin.sym} 20 -200 0 1 {name=l73 lab=mt_1}
N 20 -140 20 -120 {}
C {lab_pin.sym} 20 -120 0 1 {name=l74 lab=mt_2}
N 20 -60 20 -40 {}
C {lab_pin.sym} 20 -40 0 1 {name=l75 lab=mt_3}
N 20 20 20 40 {}
C {lab_pin.sym} 20 40 0 1 {name=l76 lab=mt_4}
N 20 100 20 120 {}
C {lab_pin.sym} 20 120 0 1 {name=l77 lab=mt_5}
N 20 180 20 200 {}
C {lab_pin.sym} 20 200 0 1 {name=l78 lab=mt_6}
N 20 260 20 280 {}
C {lab_pin.sym} 20 280 0 1 {name=l79 lab=mt_7}
N 20 340 20 360 {}
C {lab_pin.sym} 20 360 0 1 {name=l80 lab=xn}
N -40 -250 -20 -250 {}
N -40 -170 -20 -170 {}
N -40 -90 -20 -90 {}
N -40 -10 -20 -10 {}
N -40 70 -20 70 {}
N -40 150 -20 150 {}
N -40 230 -20 230 {}
N -40 310 -20 310 {}
N -40 -300 -40 -250 {}
N -40 -250 -40 -170 {}
N -40 -170 -40 -90 {}
N -40 -90 -40 -10 {}
N -40 -10 -40 70 {}
N -40 70 -40 150 {}
N -40 150 -40 230 {}
N -40 230 -40 310 {}
C {lab_pin.sym} 20 -250 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 -10 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 310 0 1 {name=l88 lab=vss}
T {W/L 1.7/58 in eight
segments of 7.25 um,
puts 3 to 6 kHz high
in the vtune range} -100 420 0 0 0.2 0.2 {}

T {SIDE N} 1100 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -590 0 1 {name=MO2N3 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -510 0 1 {name=MO2N2 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -430 0 1 {name=MO2N1 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -350 0 1 {name=MC2N W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -640 220 -620 {}
N 220 -560 220 -540 {}
C {lab_pin.sym} 220 -540 0 0 {name=l89 lab=mo2n_2}
N 220 -480 220 -460 {}
C {lab_pin.sym} 220 -460 0 0 {name=l90 lab=mo2n_1}
N 220 -400 220 -380 {}
C {lab_pin.sym} 220 -380 0 0 {name=l91 lab=m2n}
N 280 -590 260 -590 {}
N 280 -510 260 -510 {}
N 280 -430 260 -430 {}
N 280 -590 280 -510 {}
N 280 -510 280 -430 {}
N 280 -430 280 -400 {}
C {lab_pin.sym} 280 -400 0 1 {name=l92 lab=gn}
C {lab_pin.sym} 260 -350 0 1 {name=l93 lab=pcasc}
N 220 -320 220 -260 {}
C {lab_pin.sym} 220 -590 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 220 -510 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 220 -430 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 220 -350 0 0 {name=l97 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -590 0 1 {name=MO1N3 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -510 0 1 {name=MO1N2 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -430 0 1 {name=MO1N1 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -350 0 1 {name=MC1N W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 -640 540 -620 {}
N 540 -560 540 -540 {}
C {lab_pin.sym} 540 -540 0 0 {name=l98 lab=mo1n_2}
N 540 -480 540 -460 {}
C {lab_pin.sym} 540 -460 0 0 {name=l99 lab=mo1n_1}
N 540 -400 540 -380 {}
C {lab_pin.sym} 540 -380 0 0 {name=l100 lab=m1n}
N 600 -590 580 -590 {}
N 600 -510 580 -510 {}
N 600 -430 580 -430 {}
N 600 -590 600 -510 {}
N 600 -510 600 -430 {}
N 600 -430 600 -400 {}
C {lab_pin.sym} 600 -400 0 1 {name=l101 lab=gn}
C {lab_pin.sym} 580 -350 0 1 {name=l102 lab=pcasc}
N 540 -320 540 -260 {}
C {lab_pin.sym} 540 -590 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 -510 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 540 -430 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 540 -350 0 0 {name=l106 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -590 0 1 {name=MKN3 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -510 0 1 {name=MKN2 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -430 0 1 {name=MKN1 W=8 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -350 0 1 {name=MKCN W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 860 -640 860 -620 {}
N 860 -560 860 -540 {}
C {lab_pin.sym} 860 -540 0 0 {name=l107 lab=mkn_2}
N 860 -480 860 -460 {}
C {lab_pin.sym} 860 -460 0 0 {name=l108 lab=mkn_1}
N 860 -400 860 -380 {}
C {lab_pin.sym} 860 -380 0 0 {name=l109 lab=fn}
N 920 -590 900 -590 {}
N 920 -510 900 -510 {}
N 920 -430 900 -430 {}
N 920 -590 920 -510 {}
N 920 -510 920 -430 {}
N 920 -430 1000 -430 {}
N 1000 -430 1000 -150 {}
N 1180 -150 1000 -150 {}
C {lab_pin.sym} 900 -350 0 1 {name=l110 lab=pcasc}
N 860 -320 860 400 {}
N 1180 400 860 400 {}
C {lab_pin.sym} 860 -590 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 860 -510 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 860 -430 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 860 -350 0 0 {name=l114 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -590 0 1 {name=MIN6 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -510 0 1 {name=MIN5 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -430 0 1 {name=MIN4 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -350 0 1 {name=MIN3 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -270 0 1 {name=MIN2 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -190 0 1 {name=MIN1 W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 -640 1180 -620 {}
N 1180 -560 1180 -540 {}
C {lab_pin.sym} 1180 -540 0 0 {name=l115 lab=min_5}
N 1180 -480 1180 -460 {}
C {lab_pin.sym} 1180 -460 0 0 {name=l116 lab=min_4}
N 1180 -400 1180 -380 {}
C {lab_pin.sym} 1180 -380 0 0 {name=l117 lab=min_3}
N 1180 -320 1180 -300 {}
C {lab_pin.sym} 1180 -300 0 0 {name=l118 lab=min_2}
N 1180 -240 1180 -220 {}
C {lab_pin.sym} 1180 -220 0 0 {name=l119 lab=min_1}
N 1240 -590 1220 -590 {}
N 1240 -510 1220 -510 {}
N 1240 -430 1220 -430 {}
N 1240 -350 1220 -350 {}
N 1240 -270 1220 -270 {}
N 1240 -190 1220 -190 {}
N 1240 -590 1240 -510 {}
N 1240 -510 1240 -430 {}
N 1240 -430 1240 -350 {}
N 1240 -350 1240 -270 {}
N 1240 -270 1240 -190 {}
C {lab_pin.sym} 1240 -190 0 1 {name=l120 lab=pbias}
C {lab_pin.sym} 1180 -590 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1180 -510 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1180 -430 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1180 -350 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1180 -270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1180 -190 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -110 0 1 {name=MFN1 W=10 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -30 0 1 {name=MFN2 W=10 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 -160 1180 -150 {}
N 1180 -150 1180 -140 {}
N 1180 -80 1180 -60 {}
C {lab_pin.sym} 1180 -60 0 0 {name=l127 lab=mfn_1}
N 1240 -110 1220 -110 {}
N 1240 -30 1220 -30 {}
N 1240 -110 1240 -30 {}
N 1300 -30 1240 -30 {}
N 1180 0 1180 400 {}
N 1180 400 1180 480 {}
C {lab_pin.sym} 1180 -110 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1180 -30 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 510 0 1 {name=MSN1 W='4*sink' L=8 nf='2*sink' mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 590 0 1 {name=MSN2 W='4*sink' L=8 nf='2*sink' mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 540 1180 560 {}
C {lab_pin.sym} 1180 560 0 0 {name=l130 lab=msn_1}
N 1180 620 1180 640 {}
N 1240 510 1220 510 {}
N 1240 590 1220 590 {}
N 1240 510 1240 590 {}
C {lab_pin.sym} 1240 510 0 1 {name=l131 lab=ib}
C {lab_pin.sym} 1180 510 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1180 590 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -1000 -150 0 1 {name=l134 lab=gp}
C {lab_pin.sym} -860 400 0 1 {name=l135 lab=xp}
C {lab_pin.sym} 1000 -150 0 0 {name=l136 lab=gn}
C {lab_pin.sym} 860 400 0 0 {name=l137 lab=xn}
