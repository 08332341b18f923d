port vdd      inout
port vss      inout
port en       in
port ib_tia1  out
port ib_tia2  out
port ib_servo out
port ib_gm1   out
port ib_gm2   out
port ib_gm3   out
port ib_cmfb1 out
port ib_cmfb2 out
port vcm      out

section CORE
chain 2 pa mos {MPA[1:0]} pfet_01v8_lvt  ng  pg  vdd  vdd  W=4 L=8  {L = 16 um in two segments}
chain 2 pb mos {MPB[1:0]} pfet_01v8_lvt  pg  pg  vdd  vdd  W=4 L=8  {matched to MPA}
mos MNA                   nfet_01v8      ng  ng  vss  vss  W=4 L=8  {regular Vt against lvt}
mos {MNB[1:0]}            nfet_01v8_lvt  pg  ng  nrb  vss  W=4 L=8  {twice MNA, adds a PTAT part}
chain 27 rb res {RB[26:0]} nrb vss vss W=0.35 L=8  {27 segments, same cut as RV}

section START-UP
cap CX vdd sx W=10 L=10  {couples sx to a rising supply}
mos MXP pfet_01v8_lvt  sx  en  vdd  vdd  W=1 L=0.5  {precharges sx while en is low}
mos MXN nfet_01v8      sx  ng  vss  vss  W=1 L=0.5  {clears sx once the core runs}
mos MKS nfet_01v8      pg  sx  sk   vss  W=1 L=0.5  {kick, pulls pg down}
mos MKE nfet_01v8      sk  en  vss  vss  W=1 L=0.5  {kick only while enabled}

section ENABLE
mos MIP pfet_01v8_lvt  enb  en   vdd  vdd  W=1 L=0.5  {enable inverter}
mos MIN nfet_01v8      enb  en   vss  vss  W=1 L=0.5
mos MEP pfet_01v8_lvt  pg   en   vdd  vdd  W=1 L=0.5  {holds the core off}
mos MEN nfet_01v8      ng   enb  vss  vss  W=1 L=0.5  {clamps ng while en is low}

section VCM
chain 27 rv res {RV[26:0]} vdd vcm vss W=0.35 L=8  {drop of 4 I RV tracks a ratio}
mos {MNV[3:0]} nfet_01v8 vcm ng vss vss W=4.05 L=8  {W = 4.05 trims the drop to 0.505 V}
cap CV vdd vcm W=25 L=25  {filter returned to vdd}

section OUTPUTS
mos MNC                   nfet_01v8      po        ng  vss  vss  W=4 L=8    {copy of MNA}
chain 2 pd mos {MPD[1:0]} pfet_01v8_lvt  po        po  vdd  vdd  W=4 L=8    {output diode, off the core loop}
mos MEO                   pfet_01v8_lvt  po        en  vdd  vdd  W=1 L=0.5  {holds the outputs off}
chain 2 o1 mos {MO1[1:0]} pfet_01v8_lvt  ib_tia1   po  vdd  vdd  W=4 L=8    {64 um2 for matching}
chain 2 o2 mos {MO2[1:0]} pfet_01v8_lvt  ib_tia2   po  vdd  vdd  W=4 L=8
chain 2 o3 mos {MO3[1:0]} pfet_01v8_lvt  ib_servo  po  vdd  vdd  W=4 L=8
chain 2 o4 mos {MO4[1:0]} pfet_01v8_lvt  ib_gm1    po  vdd  vdd  W=4 L=8
chain 2 o5 mos {MO5[1:0]} pfet_01v8_lvt  ib_gm2    po  vdd  vdd  W=4 L=8
chain 2 o6 mos {MO6[1:0]} pfet_01v8_lvt  ib_gm3    po  vdd  vdd  W=4 L=8
chain 2 o7 mos {MO7[1:0]} pfet_01v8_lvt  ib_cmfb1  po  vdd  vdd  W=4 L=8
chain 2 o8 mos {MO8[1:0]} pfet_01v8_lvt  ib_cmfb2  po  vdd  vdd  W=4 L=8
