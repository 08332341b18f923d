Heilo DC transresistance at vtune = VDD, doubler running
.include spice/heilo_front.spice
.include spice/heilo_core.spice
.include spice/heilo.spice
.include benches/fixture.cir
.param vtune_set={vdd} ipd_dc=0.5u iset_dc=2.5u

* STEPS OF 2 UA ON IPD
ipdstep ipd 0 pwl(0 0 0.5m 0 0.505m 2u 1.0m 2u 1.005m 4u)

.control
save v(outp) v(outn)
tran 50n 1.5m 0 50n
meas tran low avg v(outp,outn) from=0.4m to=0.5m
meas tran middle avg v(outp,outn) from=0.9m to=1.0m
meas tran high avg v(outp,outn) from=1.4m to=1.5m
let rt_kohm = (middle - low) / 2u / 1k
print rt_kohm
let rt_kohm = (high - middle) / 2u / 1k
print rt_kohm
.endc
.end
