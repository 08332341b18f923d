port vdd inout
port vss inout
port vg  in
port ip  in
port in  in
port o1p out
port o1n out
port o2p out
port o2n out
port ib  in

section BIAS
mos MB0 nfet_01v8      ib     ib     vss  vss  W=5   L=8 nf=5  {ib diode, 1 um fingers as in the sinks}
mos MB1 nfet_01v8      pbias  ib     vss  vss  W=5   L=8 nf=5  {feeds the p bias diode}
mos MP0 pfet_01v8_lvt  pbias  pbias  vdd  vdd  W=6.5 L=8       {52 um2 for flicker and matching}
mos MB2 nfet_01v8      pcasc  ib     vss  vss  W=2   L=8 nf=2  {0.2 uA for the cascode bias}
mos MPC pfet_01v8_lvt  pcasc  pcasc  vdd  vdd  W=1   L=8       {narrow, leaves 0.2 V across the mirrors}

foreach {side suffix} {p P n N} {
    section "SIDE $suffix"
    mos MF$suffix   nfet_01v8      g$side   i$side  x$side   vss  W=16  L=4       {follower, sets X = vcm - 0.6 V}
    mos MS$suffix   nfet_01v8      x$side   ib      vss      vss  W=9   L=8 nf=9  {X sink 0.9 uA, Vdsat near 0.1 V}
    mos MI$suffix   pfet_01v8_lvt  g$side   pbias   vdd      vdd  W=6.5 L=8       {follower current 0.5 uA, 52 um2}
    mos MK$suffix   pfet_01v8_lvt  f$side   g$side  vdd      vdd  W=13  L=4       {feedback, 52 um2, short L for loop bandwidth}
    mos MKC$suffix  pfet_01v8_lvt  x$side   pcasc   f$side   vdd  W=6   L=1       {matches Vds to the mirrors}
    mos MO1$suffix  pfet_01v8_lvt  m1$side  g$side  vdd      vdd  W=13  L=4       "output mirror, 1:1 with MK$suffix"
    mos MC1$suffix  pfet_01v8_lvt  o1$side  pcasc   m1$side  vdd  W=6   L=1       {output cascode, 2 nS out}
    mos MO2$suffix  pfet_01v8_lvt  m2$side  g$side  vdd      vdd  W=13  L=4       "output mirror, 1:1 with MK$suffix"
    mos MC2$suffix  pfet_01v8_lvt  o2$side  pcasc   m2$side  vdd  W=6   L=1       {output cascode, 2 nS out}
}

section TRIODE
chain 4 t mos MT nfet_g5v0d10v5 xp vg xn vss W=0.42 L=3.7  {W/L 1/35 in 4 segments, 1.7 kHz at vtune = 0}
