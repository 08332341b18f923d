Heilo supply current with no input current and the clock running
.include spice/heilo_front.spice
.include spice/heilo.spice
.include benches/fixture.cir
.option klu
.param vtune_set={vdd} ipd_dc=0 iset_dc=0

.control
save i(vsupply)
tran 50n 0.3m 0 50n
meas tran supply avg i(vsupply) from=0.2m to=0.3m
let idd_ua = -supply / 1u
print idd_ua
.endc
.end
