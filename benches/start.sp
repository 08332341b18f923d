Heilo bias start-up from enable and from a supply ramp

* BIAS UNDER TEST
* Every output feeds its consumer's own input diode through a current probe.
.subckt start_bias vdd vss en vcm
xbias vdd vss en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias
vtia1 ib_tia1 d_tia1 0
vtia2 ib_tia2 d_tia2 0
vservo ib_servo d_servo 0
vg ib_g d_g 0
xd_tia1 d_tia1 d_tia1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_tia2 d_tia2 d_tia2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_servo1 d_servo d_servo vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_servo2 d_servo d_servo vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_g d_g d_g vss vss sky130_fd_pr__nfet_01v8 W=40 L=16 nf=10 ad=2.32 as=2.61 pd=18.64 ps=21.22
.ends

* START FROM ENABLE
* Supply steady, en rises at 2 us with a 5 ns edge.
vsupply_en supply_en 0 {vdd}
rsupply_en supply_en vdd_en 1
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_source en_en 200
xen vdd_en 0 en_en vcm_en start_bias

* START FROM A SUPPLY RAMP
* en is tied to the supply, which ramps from 0 at 2 us and reaches vdd at 12 us.
vsupply_ramp supply_ramp 0 pwl(0 0 2u 0 12u {vdd})
rsupply_ramp supply_ramp vdd_ramp 1
ren_ramp supply_ramp en_ramp 200
xramp vdd_ramp 0 en_ramp vcm_ramp start_bias

.save v(vcm_en) v(vcm_ramp)
.save i(v.xen.vtia1) i(v.xen.vtia2) i(v.xen.vservo) i(v.xen.vg)
.save i(v.xramp.vtia1) i(v.xramp.vtia2) i(v.xramp.vservo) i(v.xramp.vg)

.control
tran 10n 60u 0 20n

* SETTLING
* A signal has settled after the last sample that lies more than 5% from its value at the end of the run.
foreach start en ramp
  let t_last = 0
  foreach probe vtia1 vtia2 vservo vg
    let signal = i(v.x{$start}.{$probe})
    let final = signal[length(signal) - 1]
    let t_out = vecmax((abs(signal - final) gt 0.05 * abs(final)) * time)
    if t_out > t_last
      let t_last = t_out
    end
  end
  let signal = v(vcm_{$start})
  let final = signal[length(signal) - 1]
  let t_out = vecmax((abs(signal - final) gt 0.05 * abs(final)) * time)
  if t_out > t_last
    let t_last = t_out
  end
  let t_us = (t_last - 2u) * 1e6
  print t_us
end

* FINAL LEVELS
let ib_ua = i(v.xen.vtia1)[length(time) - 1] * 1e6
let vcm_v = v(vcm_en)[length(time) - 1]
print ib_ua
print vcm_v
.endc
.end
