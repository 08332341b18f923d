v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1940 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1940 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -680 -590 0 0 {name=p3 lab=en}
C {ipin.sym} -40 -300 0 0 {name=p4 lab=vg}
C {ipin.sym} -980 -270 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1940 440 0 0 {name=p6 lab=ib}
C {opin.sym} 1220 -180 0 0 {name=p7 lab=o1}
C {opin.sym} 1460 -180 0 0 {name=p8 lab=o2}
C {opin.sym} 1700 -180 0 0 {name=p9 lab=o3}
C {opin.sym} 1940 -180 0 0 {name=p10 lab=o4}
C {opin.sym} 2180 -180 0 0 {name=p11 lab=o5}

T {SUPPLIES} -1940 -700 0 0 0.4 0.4 {}
N -1940 -640 -1500 -640 {}
N -1500 -640 -1180 -640 {}
N -1180 -640 -860 -640 {}
N -860 -640 -580 -640 {}
N -580 -640 -300 -640 {}
N -300 -640 300 -640 {}
N 300 -640 580 -640 {}
N 580 -640 860 -640 {}
N 860 -640 1220 -640 {}
N 1220 -640 1460 -640 {}
N 1460 -640 1700 -640 {}
N 1700 -640 1940 -640 {}
N 1940 -640 2180 -640 {}
N -1940 640 -1820 640 {}
N -1820 640 -1500 640 {}
N -1500 640 -1180 640 {}
N -1180 640 -860 640 {}
N -860 640 -580 640 {}
N -580 640 860 640 {}

T {BIAS} -1900 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1840 510 0 0 {name=MB01 W=40 L=8 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1840 590 0 0 {name=MB02 W=40 L=8 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1820 540 -1820 560 {}
C {lab_pin.sym} -1820 560 0 1 {name=l1 lab=mb0_1}
N -1820 620 -1820 640 {}
N -1880 510 -1860 510 {}
N -1880 590 -1860 590 {}
N -1880 510 -1880 590 {}
N -1820 480 -1820 440 {}
N -1940 440 -1880 440 {}
N -1880 440 -1820 440 {}
N -1880 440 -1880 510 {}
N -1820 440 -1560 440 {}
C {lab_pin.sym} -1820 510 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -1820 590 0 1 {name=l3 lab=vss}
T {ib diode, 0.5 uA in
40/16, 4 um fingers
as in every sink} -1900 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1520 -590 0 0 {name=MP02 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1520 -510 0 0 {name=MP01 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1500 -640 -1500 -620 {}
N -1500 -560 -1500 -540 {}
C {lab_pin.sym} -1500 -540 0 1 {name=l4 lab=mp0_1}
N -1560 -590 -1540 -590 {}
N -1560 -510 -1540 -510 {}
N -1560 -590 -1560 -510 {}
N -1560 -510 -1560 -440 {}
N -1560 -440 -1500 -440 {}
N -1500 -480 -1500 -440 {}
N -1500 -440 -1500 480 {}
C {lab_pin.sym} -1560 -440 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} -1500 -590 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -1500 -510 0 1 {name=l7 lab=vdd}
T {follower source
diode, 1/16 as
MPA and MPB} -1480 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1520 510 0 0 {name=MB11 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1520 590 0 0 {name=MB12 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1500 540 -1500 560 {}
C {lab_pin.sym} -1500 560 0 1 {name=l8 lab=mb1_1}
N -1500 620 -1500 640 {}
N -1560 510 -1540 510 {}
N -1560 590 -1540 590 {}
N -1560 510 -1560 590 {}
N -1560 440 -1560 510 {}
C {lab_pin.sym} -1500 510 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -1500 590 0 1 {name=l10 lab=vss}
T {100 nA, the
follower current} -1580 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -590 0 0 {name=MPC3 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -510 0 0 {name=MPC2 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -430 0 0 {name=MPC1 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1180 -640 -1180 -620 {}
N -1180 -560 -1180 -540 {}
C {lab_pin.sym} -1180 -540 0 1 {name=l11 lab=mpc_2}
N -1180 -480 -1180 -460 {}
C {lab_pin.sym} -1180 -460 0 1 {name=l12 lab=mpc_1}
N -1240 -590 -1220 -590 {}
N -1240 -510 -1220 -510 {}
N -1240 -430 -1220 -430 {}
N -1240 -590 -1240 -510 {}
N -1240 -510 -1240 -430 {}
N -1240 -430 -1240 -360 {}
N -1240 -360 -1180 -360 {}
N -1180 -400 -1180 -360 {}
N -1180 -360 -1180 480 {}
C {lab_pin.sym} -1240 -360 0 0 {name=l13 lab=pcasc}
C {lab_pin.sym} -1180 -590 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -1180 -510 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -1180 -430 0 1 {name=l16 lab=vdd}
T {cascode diode 1/24,
long so pcasc sits
low enough for MKC} -1160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 510 0 0 {name=MBC1 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1200 590 0 0 {name=MBC2 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1180 540 -1180 560 {}
C {lab_pin.sym} -1180 560 0 1 {name=l17 lab=mbc_1}
N -1180 620 -1180 640 {}
N -1240 510 -1220 510 {}
N -1240 590 -1220 590 {}
N -1240 510 -1240 590 {}
N -1240 440 -1240 510 {}
C {lab_pin.sym} -1240 440 0 0 {name=l18 lab=ib}
C {lab_pin.sym} -1180 510 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -1180 590 0 1 {name=l20 lab=vss}
T {100 nA for the
cascode bias} -1260 680 0 0 0.2 0.2 {}

T {FOLLOWER A} -920 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -590 0 0 {name=MPA2 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -510 0 0 {name=MPA1 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -860 -640 -860 -620 {}
N -860 -560 -860 -540 {}
C {lab_pin.sym} -860 -540 0 1 {name=l21 lab=mpa_1}
N -920 -590 -900 -590 {}
N -920 -510 -900 -510 {}
N -920 -590 -920 -510 {}
C {lab_pin.sym} -920 -510 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} -860 -590 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -860 -510 0 1 {name=l24 lab=vdd}
N -860 -480 -860 -400 {}
N -860 -400 -860 -380 {}
N -860 -400 -580 -400 {}
N -580 -400 -360 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 -350 0 0 {name=MFA1 W=24 L=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -880 -270 0 0 {name=MFA2 W=24 L=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -860 -320 -860 -300 {}
C {lab_pin.sym} -860 -300 0 1 {name=l25 lab=mfa_1}
N -920 -350 -900 -350 {}
N -920 -270 -900 -270 {}
N -920 -350 -920 -270 {}
N -980 -270 -920 -270 {}
C {lab_pin.sym} -860 -350 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -860 -270 0 1 {name=l27 lab=vss}
N -860 -240 -860 400 {}
N -860 400 -860 480 {}
N -860 400 -580 400 {}
N -580 400 -300 400 {}
C {lab_pin.sym} -300 400 0 1 {name=l28 lab=a}
T {wide follower 24/12,
eight times MFB at the
same current, so a sits
80 mV above b} -840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 510 0 0 {name=MSA1 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -880 590 0 0 {name=MSA2 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -860 540 -860 560 {}
C {lab_pin.sym} -860 560 0 1 {name=l29 lab=msa_1}
N -860 620 -860 640 {}
N -920 510 -900 510 {}
N -920 590 -900 590 {}
N -920 510 -920 590 {}
C {lab_pin.sym} -920 510 0 0 {name=l30 lab=ib}
C {lab_pin.sym} -860 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -860 590 0 1 {name=l32 lab=vss}
T {sink of a, 100 nA,
equal to the follower} -940 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -590 0 0 {name=MEA W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -580 -640 -580 -620 {}
N -580 -560 -580 -400 {}
N -680 -590 -620 -590 {}
C {lab_pin.sym} -580 -590 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -580 -560 0 1 {name=l34 lab=ga}
T {turns the outputs
off while en is low} -560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 510 0 0 {name=MSF1 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -600 590 0 0 {name=MSF2 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -580 540 -580 560 {}
C {lab_pin.sym} -580 560 0 1 {name=l35 lab=msf_1}
N -580 620 -580 640 {}
N -580 480 -580 400 {}
N -640 510 -620 510 {}
N -640 590 -620 590 {}
N -640 510 -640 590 {}
C {lab_pin.sym} -640 510 0 0 {name=l36 lab=ib}
C {lab_pin.sym} -580 510 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -580 590 0 1 {name=l38 lab=vss}
T {floor of about 12 nA,
keeps u above zero
at vtune = 0} -620 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -590 0 0 {name=MKA4 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -510 0 0 {name=MKA3 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -430 0 0 {name=MKA2 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -350 0 0 {name=MKA1 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -270 0 0 {name=MKCA W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -300 -640 -300 -620 {}
N -300 -560 -300 -540 {}
C {lab_pin.sym} -300 -540 0 1 {name=l39 lab=mka_3}
N -300 -480 -300 -460 {}
C {lab_pin.sym} -300 -460 0 1 {name=l40 lab=mka_2}
N -300 -400 -300 -380 {}
C {lab_pin.sym} -300 -380 0 1 {name=l41 lab=mka_1}
N -300 -320 -300 -300 {}
C {lab_pin.sym} -300 -300 0 1 {name=l42 lab=fa}
N -360 -590 -340 -590 {}
N -360 -510 -340 -510 {}
N -360 -430 -340 -430 {}
N -360 -350 -340 -350 {}
N -360 -590 -360 -510 {}
N -360 -510 -360 -430 {}
N -360 -430 -360 -400 {}
N -360 -400 -360 -350 {}
C {lab_pin.sym} -340 -270 0 0 {name=l43 lab=pcasc}
N -300 -240 -300 400 {}
C {lab_pin.sym} -300 -590 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -300 -510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -300 -430 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -300 -350 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -300 -270 0 1 {name=l48 lab=vdd}
T {carries Vr G plus the
floor: the unit u of
every copy, 4/32} -420 -200 0 0 0.2 0.2 {}

T {REPLICA TRIODE} -100 -780 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 20 -300 0 1 {name=l49 lab=a}
N 20 -220 20 -200 {}
C {lab_pin.sym} 20 -200 0 1 {name=l50 lab=mt_1}
N 20 -140 20 -120 {}
C {lab_pin.sym} 20 -120 0 1 {name=l51 lab=mt_2}
N 20 -60 20 -40 {}
C {lab_pin.sym} 20 -40 0 1 {name=l52 lab=mt_3}
N 20 20 20 40 {}
C {lab_pin.sym} 20 40 0 1 {name=l53 lab=mt_4}
N 20 100 20 120 {}
C {lab_pin.sym} 20 120 0 1 {name=l54 lab=mt_5}
N 20 180 20 200 {}
C {lab_pin.sym} 20 200 0 1 {name=l55 lab=mt_6}
N 20 260 20 280 {}
C {lab_pin.sym} 20 280 0 1 {name=l56 lab=mt_7}
N 20 340 20 360 {}
C {lab_pin.sym} 20 360 0 1 {name=l57 lab=b}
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
C {lab_pin.sym} 20 -250 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 20 -10 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 20 310 0 1 {name=l65 lab=vss}
T {replica of the cells'
triode, 1.7/58, so its
current is Vr G} -100 420 0 0 0.2 0.2 {}

T {FOLLOWER B} 780 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -590 0 1 {name=MKB2 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -510 0 1 {name=MKB1 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -270 0 1 {name=MKCB W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 -640 300 -620 {}
N 300 -560 300 -540 {}
C {lab_pin.sym} 300 -540 0 0 {name=l66 lab=mkb_1}
N 300 -480 300 -300 {}
C {lab_pin.sym} 300 -300 0 0 {name=l67 lab=fb}
N 360 -590 340 -590 {}
N 360 -510 340 -510 {}
N 360 -590 360 -510 {}
N 360 -510 360 -400 {}
C {lab_pin.sym} 340 -270 0 1 {name=l68 lab=pcasc}
N 300 -240 300 400 {}
C {lab_pin.sym} 300 -590 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 300 -510 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l71 lab=vdd}
T {feedback of b, 4/16,
carries 150 nA less
the triode current} 200 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -590 0 1 {name=MEB W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 580 -640 580 -620 {}
N 580 -560 580 -400 {}
N 360 -400 580 -400 {}
N 580 -400 860 -400 {}
C {lab_pin.sym} 620 -590 0 1 {name=l72 lab=en}
C {lab_pin.sym} 580 -590 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l74 lab=gb}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -590 0 1 {name=MPB2 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -510 0 1 {name=MPB1 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 860 -640 860 -620 {}
N 860 -560 860 -540 {}
C {lab_pin.sym} 860 -540 0 0 {name=l75 lab=mpb_1}
N 920 -590 900 -590 {}
N 920 -510 900 -510 {}
N 920 -590 920 -510 {}
C {lab_pin.sym} 920 -510 0 1 {name=l76 lab=pbias}
C {lab_pin.sym} 860 -590 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 860 -510 0 0 {name=l78 lab=vdd}
N 860 -480 860 -400 {}
N 860 -400 860 -380 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -350 0 1 {name=MFB1 W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 880 -270 0 1 {name=MFB2 W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 860 -320 860 -300 {}
C {lab_pin.sym} 860 -300 0 0 {name=l79 lab=mfb_1}
N 920 -350 900 -350 {}
N 920 -270 900 -270 {}
N 920 -350 920 -270 {}
N 980 -270 920 -270 {}
C {lab_pin.sym} 980 -270 0 1 {name=l80 lab=vcm}
C {lab_pin.sym} 860 -350 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 860 -270 0 0 {name=l82 lab=vss}
N 860 -240 860 400 {}
N 860 400 860 480 {}
N 300 400 860 400 {}
C {lab_pin.sym} 300 400 0 0 {name=l83 lab=b}
T {narrow follower 3/12} 900 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 510 0 1 {name=MSB1 W=20 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 880 590 0 1 {name=MSB2 W=20 L=8 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 860 540 860 560 {}
C {lab_pin.sym} 860 560 0 0 {name=l84 lab=msb_1}
N 860 620 860 640 {}
N 920 510 900 510 {}
N 920 590 900 590 {}
N 920 510 920 590 {}
C {lab_pin.sym} 920 510 0 1 {name=l85 lab=ib}
C {lab_pin.sym} 860 510 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 860 590 0 0 {name=l87 lab=vss}
T {sink of b, 250 nA, takes
the triode current, a ceiling
on the unit current} 700 680 0 0 0.2 0.2 {}

T {OUTPUTS} 1160 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -590 0 0 {name=MO14 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -510 0 0 {name=MO13 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -430 0 0 {name=MO12 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -350 0 0 {name=MO11 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -270 0 0 {name=MC1 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -640 1220 -620 {}
N 1220 -560 1220 -540 {}
C {lab_pin.sym} 1220 -540 0 1 {name=l88 lab=mo1_3}
N 1220 -480 1220 -460 {}
C {lab_pin.sym} 1220 -460 0 1 {name=l89 lab=mo1_2}
N 1220 -400 1220 -380 {}
C {lab_pin.sym} 1220 -380 0 1 {name=l90 lab=mo1_1}
N 1220 -320 1220 -300 {}
C {lab_pin.sym} 1220 -300 0 1 {name=l91 lab=m1}
N 1220 -240 1220 -180 {}
N 1160 -590 1180 -590 {}
N 1160 -510 1180 -510 {}
N 1160 -430 1180 -430 {}
N 1160 -350 1180 -350 {}
N 1160 -590 1160 -510 {}
N 1160 -510 1160 -430 {}
N 1160 -430 1160 -350 {}
C {lab_pin.sym} 1160 -350 0 0 {name=l92 lab=ga}
C {lab_pin.sym} 1180 -270 0 0 {name=l93 lab=pcasc}
C {lab_pin.sym} 1220 -590 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 -510 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 -430 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1220 -350 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1220 -270 0 1 {name=l98 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -590 0 0 {name=MO24 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -510 0 0 {name=MO23 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -430 0 0 {name=MO22 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -350 0 0 {name=MO21 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -270 0 0 {name=MC2 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1460 -640 1460 -620 {}
N 1460 -560 1460 -540 {}
C {lab_pin.sym} 1460 -540 0 1 {name=l99 lab=mo2_3}
N 1460 -480 1460 -460 {}
C {lab_pin.sym} 1460 -460 0 1 {name=l100 lab=mo2_2}
N 1460 -400 1460 -380 {}
C {lab_pin.sym} 1460 -380 0 1 {name=l101 lab=mo2_1}
N 1460 -320 1460 -300 {}
C {lab_pin.sym} 1460 -300 0 1 {name=l102 lab=m2}
N 1460 -240 1460 -180 {}
N 1400 -590 1420 -590 {}
N 1400 -510 1420 -510 {}
N 1400 -430 1420 -430 {}
N 1400 -350 1420 -350 {}
N 1400 -590 1400 -510 {}
N 1400 -510 1400 -430 {}
N 1400 -430 1400 -350 {}
C {lab_pin.sym} 1400 -350 0 0 {name=l103 lab=ga}
C {lab_pin.sym} 1420 -270 0 0 {name=l104 lab=pcasc}
C {lab_pin.sym} 1460 -590 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1460 -510 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1460 -430 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 -350 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1460 -270 0 1 {name=l109 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -590 0 0 {name=MO34 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -510 0 0 {name=MO33 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -430 0 0 {name=MO32 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -350 0 0 {name=MO31 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -270 0 0 {name=MC3 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1700 -640 1700 -620 {}
N 1700 -560 1700 -540 {}
C {lab_pin.sym} 1700 -540 0 1 {name=l110 lab=mo3_3}
N 1700 -480 1700 -460 {}
C {lab_pin.sym} 1700 -460 0 1 {name=l111 lab=mo3_2}
N 1700 -400 1700 -380 {}
C {lab_pin.sym} 1700 -380 0 1 {name=l112 lab=mo3_1}
N 1700 -320 1700 -300 {}
C {lab_pin.sym} 1700 -300 0 1 {name=l113 lab=m3}
N 1700 -240 1700 -180 {}
N 1640 -590 1660 -590 {}
N 1640 -510 1660 -510 {}
N 1640 -430 1660 -430 {}
N 1640 -350 1660 -350 {}
N 1640 -590 1640 -510 {}
N 1640 -510 1640 -430 {}
N 1640 -430 1640 -350 {}
C {lab_pin.sym} 1640 -350 0 0 {name=l114 lab=ga}
C {lab_pin.sym} 1660 -270 0 0 {name=l115 lab=pcasc}
C {lab_pin.sym} 1700 -590 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1700 -510 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1700 -430 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1700 -350 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1700 -270 0 1 {name=l120 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -590 0 0 {name=MO44 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -510 0 0 {name=MO43 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -430 0 0 {name=MO42 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -350 0 0 {name=MO41 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -270 0 0 {name=MC4 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1940 -640 1940 -620 {}
N 1940 -560 1940 -540 {}
C {lab_pin.sym} 1940 -540 0 1 {name=l121 lab=mo4_3}
N 1940 -480 1940 -460 {}
C {lab_pin.sym} 1940 -460 0 1 {name=l122 lab=mo4_2}
N 1940 -400 1940 -380 {}
C {lab_pin.sym} 1940 -380 0 1 {name=l123 lab=mo4_1}
N 1940 -320 1940 -300 {}
C {lab_pin.sym} 1940 -300 0 1 {name=l124 lab=m4}
N 1940 -240 1940 -180 {}
N 1880 -590 1900 -590 {}
N 1880 -510 1900 -510 {}
N 1880 -430 1900 -430 {}
N 1880 -350 1900 -350 {}
N 1880 -590 1880 -510 {}
N 1880 -510 1880 -430 {}
N 1880 -430 1880 -350 {}
C {lab_pin.sym} 1880 -350 0 0 {name=l125 lab=ga}
C {lab_pin.sym} 1900 -270 0 0 {name=l126 lab=pcasc}
C {lab_pin.sym} 1940 -590 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1940 -510 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1940 -430 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1940 -350 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1940 -270 0 1 {name=l131 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -590 0 0 {name=MO54 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -510 0 0 {name=MO53 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -430 0 0 {name=MO52 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -350 0 0 {name=MO51 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -270 0 0 {name=MC5 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2180 -640 2180 -620 {}
N 2180 -560 2180 -540 {}
C {lab_pin.sym} 2180 -540 0 1 {name=l132 lab=mo5_3}
N 2180 -480 2180 -460 {}
C {lab_pin.sym} 2180 -460 0 1 {name=l133 lab=mo5_2}
N 2180 -400 2180 -380 {}
C {lab_pin.sym} 2180 -380 0 1 {name=l134 lab=mo5_1}
N 2180 -320 2180 -300 {}
C {lab_pin.sym} 2180 -300 0 1 {name=l135 lab=m5}
N 2180 -240 2180 -180 {}
N 2120 -590 2140 -590 {}
N 2120 -510 2140 -510 {}
N 2120 -430 2140 -430 {}
N 2120 -350 2140 -350 {}
N 2120 -590 2120 -510 {}
N 2120 -510 2120 -430 {}
N 2120 -430 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 0 {name=l136 lab=ga}
C {lab_pin.sym} 2140 -270 0 0 {name=l137 lab=pcasc}
C {lab_pin.sym} 2180 -590 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2180 -510 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2180 -430 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 2180 -350 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2180 -270 0 1 {name=l142 lab=vdd}
T {five copies of MKA, 4/32 with cascodes
of 6/1: one unit current u for each cell
and each CMFB} 1160 -100 0 0 0.2 0.2 {}
