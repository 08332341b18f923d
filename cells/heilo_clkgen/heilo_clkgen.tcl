port vdd  inout
port vss  inout
port en   in
port clk  in
port ph1  out
port ph2  out
port ph1b out
port ph2b out

proc inverter {name input output {nwidth 0.42} {pwidth 0.84} {note ""}} {
    mos MN$name nfet_01v8 $output $input vss vss W=$nwidth L=0.15 $note
    mos MP$name pfet_01v8 $output $input vdd vdd W=$pwidth L=0.15
}

section "INPUT GATE"
mos MN1 nfet_01v8  clk_inv     clk  gate_stack  vss  W=0.84 L=0.15  {clock stops while en is low}
mos MN2 nfet_01v8  gate_stack  en   vss         vss  W=0.84 L=0.15
mos MP1 pfet_01v8  clk_inv     clk  vdd         vdd  W=0.84 L=0.15
mos MP2 pfet_01v8  clk_inv     en   vdd         vdd  W=0.84 L=0.15
inverter 3 clk_inv clk_buf

foreach {phase clock other} {1 clk_buf 2  2 clk_inv 1} {
    section "PHASE $phase LATCH"
    mos MN${phase}1 nfet_01v8  phase${phase}_n  $clock      stack${phase}_a  vss  W=0.84 L=0.15  "low while phase $phase is active"
    mos MN${phase}2 nfet_01v8  stack${phase}_a  en          stack${phase}_b  vss  W=0.84 L=0.15
    mos MN${phase}3 nfet_01v8  stack${phase}_b  done$other  vss              vss  W=0.84 L=0.15
    mos MP${phase}1 pfet_01v8  phase${phase}_n  $clock      vdd              vdd  W=0.84 L=0.15
    mos MP${phase}2 pfet_01v8  phase${phase}_n  en          vdd              vdd  W=0.84 L=0.15
    mos MP${phase}3 pfet_01v8  phase${phase}_n  done$other  vdd              vdd  W=0.84 L=0.15

    section "PHASE $phase GAP DELAY"
    inverter ${phase}4 phase${phase}_n phase$phase
    inverter ${phase}5 phase$phase ramp${phase}_drive 1 2 {drives the RC}
    chain 6 ramp${phase}_ res R$phase ramp${phase}_drive ramp$phase vss W=0.35 L=5.7  {six 5.7 um segments, about 40k}
    cap C$phase ramp$phase vss W=22.4 L=22.4  {1 pF, gap set by RC on the rising ramp}
    inverter ${phase}6 ramp$phase ramp${phase}_b
    inverter ${phase}7 ramp${phase}_b done$phase

    section "PHASE $phase DRIVERS"
    inverter ${phase}8 phase$phase ph${phase}b
    inverter ${phase}9 ph${phase}b ph$phase
}
