port vdd inout
port vss inout
port en  in
port sp  in
port sn  in
port vcm in
port ref out
port ib  in

section BIAS
mos {MB[1:0]} nfet_01v8 ib ib vss vss W=1 L=8  {two units, 0.5 uA in}

section LOAD
mos MPY pfet_01v8_lvt  y    y  vdd  vdd  W=4 L=8  {long L for output resistance}
mos MPX pfet_01v8_lvt  ref  y  vdd  vdd  W=4 L=8

section "PAIR ON SP"
mos MA1   nfet_01v8_lvt  ref  sp   sa1  vss  W=4 L=4  {lvt for headroom at ss_cold}
mos MA2   nfet_01v8_lvt  y    vcm  sa2  vss  W=4 L=4
chain 54 ra res {RA[53:0]} sa1 sa2 vss W=0.35 L=8  {480 kOhm, linear over 0.12 V}
mos MTA1  nfet_01v8      sa1  ib   vss  vss  W=1 L=8  {one unit, 0.25 uA each}
mos MTA2  nfet_01v8      sa2  ib   vss  vss  W=1 L=8

section "PAIR ON SN"
mos MB1   nfet_01v8_lvt  ref  sn   sb1  vss  W=4 L=4
mos MB2   nfet_01v8_lvt  y    vcm  sb2  vss  W=4 L=4
chain 54 rb res {RB[53:0]} sb1 sb2 vss W=0.35 L=8
mos MTB1  nfet_01v8      sb1  ib   vss  vss  W=1 L=8
mos MTB2  nfet_01v8      sb2  ib   vss  vss  W=1 L=8

section COMPENSATION
cap {CR[1:0]} ref vss W=32 L=32  {4.1 pF, crossover near 150 kHz}

section ENABLE
mos MER pfet_01v8_lvt ref en vdd vdd W=1 L=0.5  {parks ref at vdd}
