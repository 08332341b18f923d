Heilo bias doubler at both tuning ends

* SUPPLIES
vsup_lo supply_lo 0 {vdd}
rsup_lo supply_lo vdd_lo 1
vsup_hi supply_hi 0 {vdd}
rsup_hi supply_hi vdd_hi 1

* CLOCK AND ENABLE
vclk clk_src 0 pulse(0 {vdd} 0.3u 5n 5n 995n 2u)
rclk_lo clk_src clk_lo 200
rclk_hi clk_src clk_hi 200
ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
ren_lo en_src en_lo 200
ren_hi en_src en_hi 200

* TUNING INPUTS
vtune_lo tune_lo_src 0 0
rtune_lo tune_lo_src vtune_lo 10k
vtune_hi tune_hi_src 0 {vdd}
rtune_hi tune_hi_src vtune_hi 10k

* DOUBLERS
xclk_lo vdd_lo 0 en_lo clk_lo ph1_lo ph2_lo ph1b_lo ph2b_lo heilo_clkgen
xpump_lo vdd_lo 0 en_lo vtune_lo vgate_lo ph1_lo ph2_lo ph1b_lo ph2b_lo heilo_doubler
xclk_hi vdd_hi 0 en_hi clk_hi ph1_hi ph2_hi ph1b_hi ph2b_hi heilo_clkgen
xpump_hi vdd_hi 0 en_hi vtune_hi vgate_hi ph1_hi ph2_hi ph1b_hi ph2b_hi heilo_doubler

* TRIODE GATE LOAD
* Each doubler drives the triode gates of the three cells, of the tracking bias's replica and
* of both CMFB cells, biased as in the channel from
* their own supply, so that the doubler's supply current stays its own. Their bias is
* enabled from the start, so the doubler starts into cells already at their operating point.
vsup_load supply_load 0 {vdd}
rsup_load supply_load vdd_load 1
ven_load en_load_src 0 {vdd}
ren_load en_load_src en_load 200

xbias_lo vdd_load 0 en_load ib_tia1_lo ib_tia2_lo ib_servo_lo ib_g_lo vcm_lo heilo_bias
xtrack_lo vdd_load 0 en_load vgate_lo vcm_lo ib_g_lo ib_gm1_lo ib_gm2_lo ib_gm3_lo ib_cmfb1_lo ib_cmfb2_lo heilo_gbias
xgmin_lo vdd_load 0 vgate_lo vcm_lo vcm_lo hold_lo hold_lo hold_lo hold_lo ib_gm1_lo heilo_gm sink=2.5
xgmfwd_lo vdd_load 0 vgate_lo vcm_lo vcm_lo hold_lo hold_lo hold_lo hold_lo ib_gm2_lo heilo_gm sink=4
xgmfb_lo vdd_load 0 vgate_lo vcm_lo vcm_lo hold_lo hold_lo vdd_load vdd_load ib_gm3_lo heilo_gm sink=4
xcmfb1_lo vdd_load 0 en_load vgate_lo hold_lo hold_lo vcm_lo ib_cmfb1_lo heilo_cmfb load=3
xcmfb2_lo vdd_load 0 en_load vgate_lo hold_lo hold_lo vcm_lo ib_cmfb2_lo heilo_cmfb load=1

xbias_hi vdd_load 0 en_load ib_tia1_hi ib_tia2_hi ib_servo_hi ib_g_hi vcm_hi heilo_bias
xtrack_hi vdd_load 0 en_load vgate_hi vcm_hi ib_g_hi ib_gm1_hi ib_gm2_hi ib_gm3_hi ib_cmfb1_hi ib_cmfb2_hi heilo_gbias
xgmin_hi vdd_load 0 vgate_hi vcm_hi vcm_hi hold_hi hold_hi hold_hi hold_hi ib_gm1_hi heilo_gm sink=2.5
xgmfwd_hi vdd_load 0 vgate_hi vcm_hi vcm_hi hold_hi hold_hi hold_hi hold_hi ib_gm2_hi heilo_gm sink=4
xgmfb_hi vdd_load 0 vgate_hi vcm_hi vcm_hi hold_hi hold_hi vdd_load vdd_load ib_gm3_hi heilo_gm sink=4
xcmfb1_hi vdd_load 0 en_load vgate_hi hold_hi hold_hi vcm_hi ib_cmfb1_hi heilo_cmfb load=3
xcmfb2_hi vdd_load 0 en_load vgate_hi hold_hi hold_hi vcm_hi ib_cmfb2_hi heilo_cmfb load=1

* OUTPUTS HELD AT VCM
* The common-mode feedback holds the integrator nodes at vcm in the channel.
ehold_lo hold_lo 0 vcm_lo 0 1
ehold_hi hold_hi 0 vcm_hi 0 1

* UNUSED BIAS OUTPUTS
* Held at 0.6 V, as by their own diodes, so that their mirrors stay in saturation.
vtia1_lo ib_tia1_lo 0 0.6
vtia2_lo ib_tia2_lo 0 0.6
vservo_lo ib_servo_lo 0 0.6
vtia1_hi ib_tia1_hi 0 0.6
vtia2_hi ib_tia2_hi 0 0.6
vservo_hi ib_servo_hi 0 0.6

.control
save v(vgate_lo) v(vgate_hi) v(ph1_hi) v(ph2_hi) v(vdd_hi) i(vsup_hi) i(vtune_hi)
tran 10n 100u
* start-up waveforms for make plots
write pump.raw v(vgate_lo) v(vgate_hi)

* LEVELS AND RIPPLE
meas tran level_lo avg v(vgate_lo) from=90u to=100u
meas tran level_hi avg v(vgate_hi) from=90u to=100u
meas tran pp_lo pp v(vgate_lo) from=90u to=100u
meas tran pp_hi pp v(vgate_hi) from=90u to=100u

* PARKED STATE
meas tran park_lo avg v(vgate_lo) from=5u to=9u
meas tran park_hi avg v(vgate_hi) from=5u to=9u
meas tran iin_park avg i(vtune_hi) from=5u to=9u
meas tran idd_park avg i(vsup_hi) from=5u to=9u

* SUPPLY CURRENT
meas tran idd_run avg i(vsup_hi) from=80u to=100u

* NON-OVERLAP GAP
meas tran rail avg v(vdd_hi) from=80u to=100u
let half = rail/2
meas tran fall1 when v(ph1_hi)=$&half fall=last
meas tran rise2 when v(ph2_hi)=$&half rise=last
meas tran fall2 when v(ph2_hi)=$&half fall=last
meas tran rise1 when v(ph1_hi)=$&half rise=last

* SETTLING
* The last sample outside 1% of the final level marks the settling time.
let late_lo = time * (abs(v(vgate_lo) - level_lo) gt 0.01*level_lo)
let late_hi = time * (abs(v(vgate_hi) - level_hi) gt 0.01*level_hi)
let settle_lo_us = (vecmax(late_lo) - 10u)*1e6
let settle_hi_us = (vecmax(late_hi) - 10u)*1e6

* FIGURES
* Ripple and settling are the worse of the two pairs, the gap the shorter of the two.
let vgate_lo_v = level_lo
let vgate_hi_v = level_hi
let ripple_lo_mv = pp_lo*1e3
let ripple_hi_mv = pp_hi*1e3
let ripple_mv = (ripple_lo_mv + ripple_hi_mv + abs(ripple_lo_mv - ripple_hi_mv))/2
let settle_us = (settle_lo_us + settle_hi_us + abs(settle_lo_us - settle_hi_us))/2
let idd_ua = -idd_run*1e6
let gap_a = rise2 - fall1
let gap_b = rise1 - fall2
let gap_ns = (gap_a + gap_b - abs(gap_a - gap_b))/2*1e9
let vgate_park_mv = (abs(park_lo) + abs(park_hi) + abs(abs(park_lo) - abs(park_hi)))/2*1e3
let iin_park_na = -iin_park*1e9
let idd_park_na = -idd_park*1e9
print vgate_lo_v vgate_hi_v ripple_lo_mv ripple_hi_mv ripple_mv
print settle_lo_us settle_hi_us settle_us idd_ua gap_ns
print vgate_park_mv iin_park_na idd_park_na
.endc

.end
