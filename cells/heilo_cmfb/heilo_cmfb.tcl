port vdd inout
port vss inout
port en  in
port p   inout right
port n   inout right
port vcm in
port ib  in

parameter branches 1  {branches=4 on v1 (four gm outputs), 1 on vout}

section REFERENCE
mos MB0 nfet_01v8 ib ib vss vss W=5 L=8 nf=5  {ib diode}
mos MTA nfet_01v8 ta ib vss vss W=5 L=8 nf=5  {tail 0.5 uA}
mos MTB nfet_01v8 tb ib vss vss W=5 L=8 nf=5  {tail 0.5 uA}

section SENSE
mos MIA1 nfet_01v8      y   p    ta   vss  W=10  L=2    {weak inversion for sensing gain}
mos MIA2 nfet_01v8      z   vcm  ta   vss  W=10  L=2
mos MIB1 nfet_01v8      y   n    tb   vss  W=10  L=2
mos MIB2 nfet_01v8      z   vcm  tb   vss  W=10  L=2
mos MPY  pfet_01v8_lvt  y   y    vdd  vdd  W=2   L=2    {short L keeps the loop poles high}
mos MPYM pfet_01v8_lvt  w   y    vdd  vdd  W=2.6 L=2    {1.3:1 leaves 0.15 uA in the signal sinks}
mos MPZ  pfet_01v8_lvt  z   z    vdd  vdd  W=2   L=2
mos MPZM pfet_01v8_lvt  nz  z    vdd  vdd  W=2   L=2
mos MNZ  nfet_01v8      nz  nz   vss  vss  W=2   L=2
mos MNZM nfet_01v8      w   nz   vss  vss  W=2   L=2
mos MPYF pfet_01v8_lvt  f   y    vdd  vdd  W=2   L=2    {fixed-sink feed, off while the nodes are low}
mos MCF  nfet_01v8_lvt  f   f    r0   vss  W=5   L=1    {copies the sink cascode so the chain Vds match}
chain 7 r mos MRF nfet_01v8 r0 f vss vss W=8.6 L=7.5  {fixed-sink diode 0.5 uA, same chain as the sinks}
mos MNW  nfet_01v8      w   w    vss  vss  W=2   L=4    {signal-sink diode}

# Widths that use branches stay in single quotes, because braces break xschem properties
foreach {node suffix} {p P n N} {
    section "SINK $suffix"
    mos MCS$suffix  nfet_01v8_lvt  $node   f   q$node  vss  W='4*branches'  L=1    {cascode, scaled with branches}
    mos MSS$suffix  nfet_01v8      q$node  w   vss     vss  W=2             L=4    {signal sink 0.15 uA, short for loop phase}
    chain 7 x$node mos MX$suffix nfet_01v8 q$node f vss vss W='0.86*(8*branches-3)' L=7.5  {fixed sink 0.4*branches-0.15 uA, 226 um2 at branches=1}
    mos MK$suffix   pfet_01v8      $node   en  vdd     vdd  W=0.42          L=0.5  {parks the node at vdd while en is low}
}
