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

* WIRE LOADS
* 0.1 fF per um of route, lengths estimated for a core of 250 x 250 um
cw_vgate vgate vss 40f    $ 400 um to three cells, the replica and the probe pin
cw_ph1 ph1 vss 10f        $ 100 um, clock generator to doubler
cw_ph2 ph2 vss 10f
cw_ph1b ph1b vss 10f
cw_ph2b ph2b vss 10f
cw_v1p v1p vss 30f        $ 300 um, four outputs, two inputs and the caps
cw_v1n v1n vss 30f
cw_voutp voutp vss 20f    $ 200 um, one output, one input and the caps
cw_voutn voutn vss 20f
cw_ib_gm1 ib_gm1 vss 10f
cw_ib_gm2 ib_gm2 vss 10f
cw_ib_gm3 ib_gm3 vss 10f
.ends
