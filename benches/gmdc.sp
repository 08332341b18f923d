heilo_gm operating point: follower sources and X-sink margin

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias
* The unused bias outputs are held at 0.6 V, as by their own diodes, so that their mirrors stay in saturation.
vtia1 ib_tia1 0 0.6
vtia2 ib_tia2 0 0.6
vservo ib_servo 0 0.6

* TRACKING BIAS
* Near the 6 kHz setting for the X level, at the top of the tuning range for the sink margin.
vgmid vgmid 0 {vdd+0.35}
vgtop vgtop 0 {1.94*vdd}
xtrack_mid vdd 0 en vgmid vcm ib_g ib_mid t2 t3 t4 t5 heilo_gbias
xtrack_top vdd 0 en vgtop vcm ib_g2 ib_top u2 u3 u4 u5 heilo_gbias
xbias2 vdd 0 en s1 s2 s3 ib_g2 vcm2 heilo_bias
vs1 s1 0 0.6
vs2 s2 0 0.6
vs3 s3 0 0.6
vt2 t2 0 0.6
vt3 t3 0 0.6
vt4 t4 0 0.6
vt5 t5 0 0.6
vu2 u2 0 0.6
vu3 u3 0 0.6
vu4 u4 0 0.6
vu5 u5 0 0.6

* INPUTS AT VCM, OUTPUTS HELD AT VCM
xgm vdd 0 vgmid vcm vcm o1p o1n o2p o2n ib_mid heilo_gm sink=4
e1p o1p 0 vcm 0 1
e1n o1n 0 vcm 0 1
e2p o2p 0 vcm 0 1
e2n o2n 0 vcm 0 1

* INPUTS 80 MV BELOW VCM, TOP OF THE TUNING RANGE
vdown vcm low 80m
xlow vdd 0 vgtop low low l1p l1n l2p l2n ib_top heilo_gm sink=4
el1p l1p 0 vcm 0 1
el1n l1n 0 vcm 0 1
el2p l2p 0 vcm 0 1
el2n l2n 0 vcm 0 1

.control
save v(xgm.xp) v(xgm.xn) v(vcm)
save @m.xlow.xmsp1.msky130_fd_pr__nfet_01v8[vdsat] @m.xlow.xmsn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlow.xmsp1.msky130_fd_pr__nfet_01v8[vds] @m.xlow.xmsn1.msky130_fd_pr__nfet_01v8[vds]
op
let x_mv = 1000*v(xgm.xp)
print x_mv
let x_mv = 1000*v(xgm.xn)
print x_mv

* The sink is a chain of two segments; it leaves saturation when its drain-side segment does.
let margin_p = @m.xlow.xmsp1.msky130_fd_pr__nfet_01v8[vds] - @m.xlow.xmsp1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = @m.xlow.xmsn1.msky130_fd_pr__nfet_01v8[vds] - @m.xlow.xmsn1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = margin_p
if margin_n < margin_p
  let margin = margin_n
end
let sink_margin_mv = 1000*margin
print sink_margin_mv
.endc
.end
