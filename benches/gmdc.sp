heilo_gm operating point: follower sources and X-sink margin

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_gm1 ib_gm2 ib_gm3 ib_cmfb1 ib_cmfb2 vcm heilo_bias
* The unused bias outputs are held at 0.6 V, as by their own diodes, so that their mirrors stay in saturation.
vtia1 ib_tia1 0 0.6
vtia2 ib_tia2 0 0.6
vservo ib_servo 0 0.6
vgm3 ib_gm3 0 0.6
vcmfb1 ib_cmfb1 0 0.6
vcmfb2 ib_cmfb2 0 0.6

* TRIODE GATE AT THE BOTTOM OF THE TUNING RANGE
vg vg 0 {vdd}

* INPUTS AT VCM, OUTPUTS HELD AT VCM
xgm vdd 0 vg vcm vcm o1p o1n o2p o2n ib_gm1 heilo_gm
e1p o1p 0 vcm 0 1
e1n o1n 0 vcm 0 1
e2p o2p 0 vcm 0 1
e2n o2n 0 vcm 0 1

* INPUTS 80 MV BELOW VCM
vdown vcm low 80m
xlow vdd 0 vg low low l1p l1n l2p l2n ib_gm2 heilo_gm
el1p l1p 0 vcm 0 1
el1n l1n 0 vcm 0 1
el2p l2p 0 vcm 0 1
el2n l2n 0 vcm 0 1

.control
save v(xgm.xp) v(xgm.xn) v(xlow.xp) v(xlow.xn) v(vcm)
save @m.xlow.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xlow.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
op
let x_mv = 1000*v(xgm.xp)
print x_mv
let x_mv = 1000*v(xgm.xn)
print x_mv
let margin_p = v(xlow.xp) - @m.xlow.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = v(xlow.xn) - @m.xlow.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let margin = margin_p
if margin_n < margin_p
  let margin = margin_n
end
let sink_margin_mv = 1000*margin
print sink_margin_mv
.endc
.end
