port vdd inout
port vss inout
port en  in
port in  inout
port out out
port ref in
port ib  in

section BIAS
mos MB nfet_01v8 ib ib vss vss W=2 L=8  {bias unit, 0.5 uA in}

section "INPUT STAGE"
mos MP1       pfet_01v8_lvt  d1    d1   vdd   vdd  W=20 L=8  {160 um2, mirror share of the offset}
mos MP2       pfet_01v8_lvt  o1    d1   vdd   vdd  W=20 L=8
mos M1        nfet_01v8_lvt  d1    in   tail  vss  W=8  L=8  {lvt for headroom, 64 um2 for offset}
mos M2        nfet_01v8_lvt  o1    ref  tail  vss  W=8  L=8
mos {MT[1:0]} nfet_01v8      tail  ib   vss   vss  W=2  L=8  {two units, 1 uA}

section "OUTPUT STAGE"
mos MO        pfet_01v8_lvt  out   o1   vdd   vdd  W=30 L=2  {carries bias plus photocurrent}
mos {MS[5:0]} nfet_01v8      out   ib   vss   vss  W=2  L=8  {six units, 3 uA}
chain 8 rz res {RZ[7:0]} o1 nz vss W=0.35 L=8  {71 kOhm, zero into the left half plane}
cap {CC[1:0]} nz out W=32 L=32  {4.1 pF Miller capacitor}

section FEEDBACK
chain 14 rf res {RF[13:0]} out in vss W=1 L=7.63  {40.0 kOhm with the heads}
cap {CF[13:0]} out in W=30 L=30  {25.5 pF, pole at 156 kHz}

section ENABLE
mos MEO pfet_01v8_lvt  out  en  vdd  vdd  W=1 L=0.5  {parks out at vdd}
mos MEG pfet_01v8_lvt  o1   en  vdd  vdd  W=1 L=0.5  {second stage off}
