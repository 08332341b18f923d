port v1p inout
port v1n inout
port v2p inout right
port v2n inout right
port vss inout

section "C1 FLOATING"
repeat 1 5 cap C v1p v1n W=30.64 L=30.64  {C1 half, top plate on v1p, 5 units of 1.90 pF}
repeat 6 10 cap C v1n v1p W=30.64 L=30.64  {C1 half, top plate on v1n, 5 units of 1.90 pF}

section "C2 FLOATING"
repeat 11 20 cap C v2p v2n W=30.85 L=30.85  {C2 half, top plate on v2p, 10 units of 1.92 pF}
repeat 21 30 cap C v2n v2p W=30.85 L=30.85  {C2 half, top plate on v2n, 10 units of 1.92 pF}

section "COMMON MODE"
cap C31 v1p vss W=30.67 L=30.67  {sets the common-mode loop pole}
cap C32 v1n vss W=30.67 L=30.67
cap C33 v2p vss W=30.67 L=30.67
cap C34 v2n vss W=30.67 L=30.67
