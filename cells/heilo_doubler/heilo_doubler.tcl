port vdd  inout
port vss  inout
port en   in
port vin  in
port vout out
port ph1  in
port ph2  in
port ph1b in
port ph2b in

section "PLATE DRIVERS"
mos MPA pfet_01v8  plate_a  ph1b  vdd  vdd  W=2 L=0.15  {plates float in the gap, ns edges into 1 pF}
mos MNA nfet_01v8  plate_a  ph2   vss  vss  W=1 L=0.15
mos MPB pfet_01v8  plate_b  ph2b  vdd  vdd  W=2 L=0.15
mos MNB nfet_01v8  plate_b  ph1   vss  vss  W=1 L=0.15

section "FLYING AND HOLD CAPACITORS"
cap CFA top_a plate_a  W=22.4 L=22.4  {1 pF, sets the settling speed}
cap CFB top_b plate_b  W=22.4 L=22.4
cap CH1 vout  vss      W=30   L=30    {3.6 pF in all, ripple against settling}
cap CH2 vout  vss      W=30   L=30

section "CROSS-COUPLED SWITCHES"
mos MNSA nfet_g5v0d10v5  vin    top_b  top_a  vss   W=1 L=0.5  {min L, about 23k on at ss_cold with vin = VDD}
mos MNSB nfet_g5v0d10v5  vin    top_a  top_b  vss   W=1 L=0.5
mos MPSA pfet_g5v0d10v5  top_a  top_b  vout   vout  W=1 L=0.5  {well on vout, about 34k on at ss_cold}
mos MPSB pfet_g5v0d10v5  top_b  top_a  vout   vout  W=1 L=0.5

section PARK
mos MPE  pfet_01v8       en_b     en    vdd  vdd  W=0.84 L=0.15
mos MNE  nfet_01v8       en_b     en    vss  vss  W=0.42 L=0.15
mos MKA  nfet_01v8       plate_a  en_b  vss  vss  W=0.42 L=0.15
mos MKB  nfet_01v8       plate_b  en_b  vss  vss  W=0.42 L=0.15
mos MKTA nfet_g5v0d10v5  top_a    en_b  vss  vss  W=0.42 L=1     {tops to vss, so no well diode is forward}
mos MKTB nfet_g5v0d10v5  top_b    en_b  vss  vss  W=0.42 L=1
mos MKO  nfet_g5v0d10v5  vout     en_b  vss  vss  W=0.42 L=1     {parks vout, long L for low leakage}
