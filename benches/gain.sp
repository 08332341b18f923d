Heilo DC transresistance near the 6 kHz setting, doubler running
.include spice/heilo_front.spice
.include spice/heilo.spice
.include benches/fixture.cir
.option klu

* vtune at a fifth of VDD sits near the 6 kHz setting at every corner. At vtune = VDD the
* cells' gm is three times larger and a 160 mV output would drive them past their bias.
.param vtune_set={0.2*vdd} ipd_dc=0.5u iset_dc=2.5u

* STEPS OF 2 UA ON IPD
ipdstep ipd 0 pwl(0 0 0.4m 0 0.405m 2u 0.8m 2u 0.805m 4u)

.control
save v(outp) v(outn)
tran 50n 1.2m 0 50n
let vd = v(outp) - v(outn)
meas tran low avg vd from=0.3m to=0.4m
meas tran middle avg vd from=0.7m to=0.8m
meas tran high avg vd from=1.1m to=1.2m
let rt_kohm = (middle - low) / 2u / 1k
print rt_kohm
let rt_kohm = (high - middle) / 2u / 1k
print rt_kohm
.endc
.end
