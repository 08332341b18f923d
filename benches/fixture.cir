* HEILO FIXTURE
.param vtune_set=0 ipd_dc=2.5u iset_dc=2.5u ac_pd=0
.param tone1=0 freq1=2k tone2=0 freq2=5k counter1=0
.param clock_on=1 en_start=0 en_rise=1u en_fall=1 en_back=2

xdut vdd 0 en clk vtune pin_pd pin_set outp outn vgate heilo

* PIN CURRENT PROBES
* i(vpin_pd) and i(vpin_set) are the currents drawn out of the two input pins.
vpin_pd pin_pd ipd 0
vpin_set pin_set iset 0

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* ENABLE AND CLOCK
ven en_source 0 pwl(0 {en_start} {en_rise} {en_start} {en_rise+5n} {vdd} {en_fall} {vdd} {en_fall+5n} 0 {en_back} 0 {en_back+5n} {vdd})
ren en_source en 200
vclock clock_source 0 pulse(0 {vdd*clock_on} 0.5u 5n 5n 0.995u 2u)
rclock clock_source clk 200

* TUNING
vtune tune_source 0 {vtune_set}
rtune tune_source vtune 10k

* PHOTODIODE
ipd ipd 0 dc {ipd_dc} ac {ac_pd}
ipd1 ipd 0 dc 0 sin(0 {tone1} {freq1})
ipd2 ipd 0 dc 0 sin(0 {tone2} {freq2})
cpd ipd 0 10p
rpd ipd 0 1g

* SETPOINT
iset iset 0 dc {iset_dc}
iset1 iset 0 dc 0 sin(0 {counter1} {freq1} 0 0 180)
cset iset 0 1p
rset iset 0 10meg

* OUTPUT LOAD
cloadp outp 0 1p
cloadn outn 0 1p
