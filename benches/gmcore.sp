Drawn core: transconductance of gm_fb against gm_fwd at a fixed triode gate

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcm 0 {vdd-0.5}
iib vdd ib 0.5u
vcmfb1 ib_cmfb1 0 0.6
vcmfb2 ib_cmfb2 0 0.6

* HELD DOUBLER
* The clock is still and vgate is set through its probe pin, so the operating point exists.
vclk clk 0 0
vtune vtune 0 0
vg vgate 0 {1.5*vdd}

* INPUTS AT VCM
vtp vtp vcm 0
vtn vtn vcm 0

* INTEGRATOR NODES HELD ABOUT VCM, WITH AMMETERS
vd1 d1 0 0
vd2 d2 0 0
e1p s1p 0 vol='v(vcm) + 0.5*v(d1)'
e1n s1n 0 vol='v(vcm) - 0.5*v(d1)'
e2p s2p 0 vol='v(vcm) + 0.5*v(d2)'
e2n s2n 0 vol='v(vcm) - 0.5*v(d2)'
vm1p s1p v1p 0
vm1n s1n v1n 0
vm2p s2p voutp 0
vm2n s2n voutn 0

xcore vdd 0 en clk vtune vgate vtp vtn v1p v1n voutp voutn vcm ib ib_cmfb1 ib_cmfb2 heilo_core

.control
save i(vm1p) i(vm1n) i(vm2p) i(vm2n)

* gm_fwd: v1 differential in, current into vout
dc vd1 -0.01 0.01 0.02
let fwd = i(vm2p) - i(vm2n)
let g_fwd_us = 1e6*abs(fwd[1] - fwd[0])/(2*0.02)

* gm_fb: vout differential in, current into v1, where gm_in and the damping pair see no input
dc vd2 -0.01 0.01 0.02
let fb = dc2.i(vm1p) - dc2.i(vm1n)
let g_fb_us = 1e6*abs(fb[1] - fb[0])/(2*0.02)

let g_fwd_us = dc1.g_fwd_us
let g_ratio_pct = 100*(g_fb_us/g_fwd_us - 1)
print g_fwd_us g_fb_us g_ratio_pct
.endc
.end
