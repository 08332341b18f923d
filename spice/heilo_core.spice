* Heilo core: clock generator, bias doubler, tracking bias and the three triode transconductors

.subckt heilo_core vdd vss en clk vtune vgate vtp vtn v1p v1n voutp voutn vcm ib ib_cmfb1 ib_cmfb2

* DOUBLER
xclock vdd vss en clk ph1 ph2 ph1b ph2b heilo_clkgen
xpump vdd vss en vtune vgate ph1 ph2 ph1b ph2b heilo_doubler

* TRACKING BIAS
* Each cell's unit current is the replica triode's current at 80 mV, so it follows G.
xtrack vdd vss en vgate vcm ib ib_gm1 ib_gm2 ib_gm3 ib_cmfb1 ib_cmfb2 heilo_gbias

* BIQUAD CELLS
* gm_in: both pairs into v1, so H(0) = 2
xgmin vdd vss vgate vtp vtn v1p v1n v1p v1n ib_gm1 heilo_gm sink=2.5
* gm_fwd: v1 to vout, second pair crossed back onto v1 as damping
xgmfwd vdd vss vgate v1p v1n voutp voutn v1n v1p ib_gm2 heilo_gm sink=4
* gm_fb: vout crossed back onto v1, second pair unused
xgmfb vdd vss vgate voutp voutn v1n v1p vdd vdd ib_gm3 heilo_gm sink=4

.ends
