v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
T {vdd} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
T {vss} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
T {en} -75 -46 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_tia1 dir=out}
T {ib_tia1} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ib_tia2 dir=out}
T {ib_tia2} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_servo dir=out}
T {ib_servo} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ib_g dir=out}
T {ib_g} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=out}
T {vcm} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 25 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -125 0 0 0.25 0.25 {hcenter=true}
