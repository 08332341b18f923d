.subckt heilo_front vdd vss en ipd iset vtp vtn vcm ib_tia1 ib_tia2 ib_servo

* TRANSIMPEDANCE STAGES
xtia1 vdd vss en ipd vtp ref ib_tia1 heilo_tia
xtia2 vdd vss en iset vtn ref ib_tia2 heilo_tia

* SERVO
xservo vdd vss en vtp vtn vcm ref ib_servo heilo_servo

* WIRE LOADS
* 0.1 fF per um of route inside the front
cw_ipd ipd vss 10f      $ 100 um, pad side to the first stage
cw_iset iset vss 10f    $ 100 um
cw_vtp vtp vss 10f      $ 100 um, first stage to the servo
cw_vtn vtn vss 10f      $ 100 um
cw_ref ref vss 20f      $ 200 um, servo to both stages
cw_vcm vcm vss 10f      $ 100 um, pin to the servo
cw_en en vss 20f        $ 200 um, pin to all three cells
.ends
