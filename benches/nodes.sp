heilo_gm and heilo_cmfb output conductance on the integrator nodes

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias
* The unused bias outputs are held at 0.6 V, as by their own diodes, so that their mirrors stay in saturation.
vtia1 ib_tia1 0 0.6
vtia2 ib_tia2 0 0.6
vservo ib_servo 0 0.6
vgm2 ib_gm2 0 0.6
vgm3 ib_gm3 0 0.6

* BOTTOM OF THE TUNING RANGE
* The least G and the least bias current give the worst ratio of node loss to G.
vg vg 0 {0.97*vdd}
xtrack vdd 0 en vg vcm ib_g ib_gm1 ib_gm2 ib_gm3 ib_cmfb1 ib_cmfb2 heilo_gbias

* TRANSCONDUCTOR
xgm vdd 0 vg vcm vcm o1p o1n o2p o2n ib_gm1 heilo_gm sink=4

* CMFB COPIES FOR V1 AND VOUT
xcm1 vdd 0 en vg v1p v1n vcm ib_cmfb1 heilo_cmfb load=3
xcm2 vdd 0 en vg vop von vcm ib_cmfb2 heilo_cmfb load=1

* NODES HELD AT VCM, DIFFERENTIAL AC OF 1 V
ecm hold 0 vcm 0 1
vo1p o1p hold dc 0 ac 0.5
vo1n o1n hold dc 0 ac 0.5 180
vo2p o2p hold dc 0 ac 0.5
vo2n o2n hold dc 0 ac 0.5 180
vv1p v1p hold dc 0 ac 0.5
vv1n v1n hold dc 0 ac 0.5 180
vvop vop hold dc 0 ac 0.5
vvon von hold dc 0 ac 0.5 180

.control
save i(vo1p) i(vo1n) i(vo2p) i(vo2n) i(vv1p) i(vv1n) i(vvop) i(vvon)
ac lin 1 1 1

* per side: current drawn from each node over its own 0.5 V
let g_out = -real(i(vo1p))/0.5
let g_each = -real(i(vo1n))/(-0.5)
if g_each > g_out
  let g_out = g_each
end
let g_each = -real(i(vo2p))/0.5
if g_each > g_out
  let g_out = g_each
end
let g_each = -real(i(vo2n))/(-0.5)
if g_each > g_out
  let g_out = g_each
end

let g_cm1 = -real(i(vv1p))/0.5
let g_each = -real(i(vv1n))/(-0.5)
if g_each > g_cm1
  let g_cm1 = g_each
end
let g_cm2 = -real(i(vvop))/0.5
let g_each = -real(i(vvon))/(-0.5)
if g_each > g_cm2
  let g_cm2 = g_each
end

let g_out_ns = 1e9*g_out
let g_cmfb1_ns = 1e9*g_cm1
let g_cmfb2_ns = 1e9*g_cm2
let g_v1_ns = 4*g_out_ns + g_cmfb1_ns
let g_vout_ns = g_out_ns + g_cmfb2_ns
print g_out_ns g_cmfb1_ns g_cmfb2_ns
print g_v1_ns g_vout_ns
.endc
.end
