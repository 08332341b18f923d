* Heilo: monitor-photodiode error channel

.subckt heilo vdd vss en clk vtune ipd iset outp outn vgate

* BIAS AND FRONT
xbias vdd vss en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias
xfront vdd vss en ipd iset vtp vtn vcm ib_tia1 ib_tia2 ib_servo heilo_front

* FILTER
xcore vdd vss en clk vtune vgate vtp vtn v1p v1n outp outn vcm ib_g ib_cmfb1 ib_cmfb2 heilo_core
* v1 carries three times the DC current of vout
xcmfb1 vdd vss en vgate v1p v1n vcm ib_cmfb1 heilo_cmfb load=3
xcmfb2 vdd vss en vgate outp outn vcm ib_cmfb2 heilo_cmfb load=1
xcaps v1p v1n outp outn vss heilo_caps

* WIRE LOADS
* 0.1 fF per um of route between blocks, lengths estimated from the floor plan
cw_vtp vtp vss 30f        $ 300 um, front to core
cw_vtn vtn vss 30f
cw_vcm vcm vss 60f        $ 600 um, bias to servo, core and both CMFB cells
cw_ib_tia1 ib_tia1 vss 20f
cw_ib_tia2 ib_tia2 vss 20f
cw_ib_servo ib_servo vss 20f
cw_ib_g ib_g vss 30f
cw_ib_cmfb1 ib_cmfb1 vss 30f
cw_ib_cmfb2 ib_cmfb2 vss 30f
cw_outp outp vss 50f      $ 500 um, core to the output pins
cw_outn outn vss 50f

* CORE PORT LOADS
* The core's own routes go with its extraction; these are the estimates at its ports while
* this level simulates the schematic core.
cw_vgate vgate vss 40f    $ 400 um to three cells, the replica, the probe pin and both CMFB cells
cw_v1p v1p vss 30f        $ 300 um, four outputs, two inputs and the caps
cw_v1n v1n vss 30f
cw_voutp outp vss 20f     $ 200 um, one output, one input and the caps
cw_voutn outn vss 20f
.ends
