# Crossings

The four locked corners pair slow transistors with high passives and fast transistors with low ones, each at its own end of the supply and temperature range. The specification's ranges also allow the crossings below, where a block's headroom, loop gain or tuning can run out in a way that the locked corners do not show. We run each block's shortest bench (start, gmdc, nodes, pump, stab) and the range and thd benches once at each crossing, outside CI.

The crossings are corners of an overlay configuration, build/crossings/heilo.toml, which includes signoff/heilo.toml and adds them. It stays under build/, so make test never runs it, and the locked limits are the ones that judge every figure. Rows that the configuration holds at tt alone, such as gm_x_typ, are judged at the crossing too and read as information there.

| Crossing | Process | VDD (V) | Temperature (C) | res, cap | Run |
|---|---|---|---|---|---|
| ss_cold_hv_rclow | ss | 1.65 | 0 | low | yes |
| ff_hot_lv_rchigh | ff | 1.35 | 70 | high | yes |
| ss_cold_rclow | ss | 1.35 | 0 | low | yes |
| ss_hot_rclow | ss | 1.35 | 70 | low | yes |
| ff_cold_rchigh | ff | 1.65 | 0 | high | yes |
| ss_cold_hv_rchigh | ss | 1.65 | 0 | high | yes |

## ss_cold_hv_rclow

signoff sim's table at this crossing:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner (-3 dB) of the gm-C low-pass at vtune = 0, whole channel on transistors, doubler running | at most 3 | 0.90485 | kHz | ss_cold_hv_rclow | 0.90485 | 0.90485 | met on the schematic |
| corner (-3 dB) of the gm-C low-pass at vtune = VDD, whole channel on transistors, doubler running | at least 6 | 30.518 | kHz | ss_cold_hv_rclow | 30.518 | 30.518 | met on the schematic |
| Q at vtune = 0 (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.65097 |  | ss_cold_hv_rclow | 0.65097 | 0.65097 | met on the schematic |
| Q at vtune = VDD (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.74007 |  | ss_cold_hv_rclow | 0.74007 | 0.74007 | met on the schematic |
| THD at 200 mV peak differential output, 2 kHz, 6 kHz setting, doubler running | at most -36 | -62.565 | dB | ss_cold_hv_rclow | -62.565 | -62.565 | met on the schematic |
| THD, stretch goal, same run | at most -42 | -62.565 | dB | ss_cold_hv_rclow | -62.565 | -62.565 | met on the schematic (stretch) |
| largest doubler clock line (k x 500 kHz) against the 200 mV full scale, same run | at most -60 | -119.94 | dBc | ss_cold_hv_rclow | -119.94 | -119.94 | met on the schematic |
| phase margin of each transimpedance loop with the photodiode capacitance | at least 60 | 74.965 | deg | ss_cold_hv_rclow | 74.965 | 106.92 | met on the schematic |
| phase margin of the transimpedance output common-mode servo | at least 45 | 62.851 | deg | ss_cold_hv_rclow | 62.851 | 66.502 | met on the schematic |
| phase margin of each filter common-mode loop, at both tuning ends | at least 45 | 53.526 | deg | ss_cold_hv_rclow | 53.526 | 86.458 | met on the schematic |
| bias start-up to within 5% of final, from enable and from a supply ramp | at most 20 | 10 | us | ss_cold_hv_rclow | 9.6338 | 10 | met on the schematic |
| follower source (X) level of heilo_gm, inputs at vcm | at least 380, at most 420 | 487.51 | mV | ss_cold_hv_rclow | 487.51 | 487.51 | missed on the schematic |
| least Vds - Vdsat of the X sinks of heilo_gm with both inputs 80 mV below vcm | at least 0 | 298.34 | mV | ss_cold_hv_rclow | 298.34 | 298.34 | met on the schematic |
| conductance per side on v1: four transconductor outputs and the v1 CMFB | at most 12 | 1.1862 | nS | ss_cold_hv_rclow | 1.1862 | 1.1862 | met on the schematic |
| conductance per side on vout: one transconductor output and the vout CMFB | at most 40 | 0.31236 | nS | ss_cold_hv_rclow | 0.31236 | 0.31236 | met on the schematic |
| common mode of v1 against that of vout, at both tuning ends | at most 10 | 2.6593 | mV | ss_cold_hv_rclow | 1.9225 | 2.6593 | met on the schematic |
| corner of the search's last two-tone run, the check of the 6 kHz setting | at least 5.94, at most 6.06 | 6.0083 | kHz | ss_cold_hv_rclow | 6.0083 | 6.0083 | met on the schematic |
| peak-to-peak ripple on vgate (budget) | at most 5 | 4.923 | mV | ss_cold_hv_rclow | 4.923 | 4.923 | met on the schematic (stretch) |

| Bench | Figures |
|---|---|
| start | t_us 9.6338, 10; ib_ua 0.61094; vcm_v 1.1528 |
| gmdc | x_mv 487.51; sink_margin_mv 298.34 |
| nodes | g_out_ns 0.25212; g_cmfb1_ns 0.17775; g_cmfb2_ns 0.060238; g_v1_ns 1.1862; g_vout_ns 0.31236 |
| pump | level_lo 1.6418; level_hi 3.2926; pp_lo 0.004923; pp_hi 0.0043467; park_lo -3.3994e-14; park_hi -1.2688e-14; iin_park -3.5263e-12; idd_park -9.8125e-11; idd_run -1.5739e-06; rail 1.65; fall1 9.9304e-05; rise2 9.9325e-05; fall2 9.8303e-05; rise1 9.8327e-05; vgate_lo_v 1.6418; vgate_hi_v 3.2926; ripple_lo_mv 4.923; ripple_hi_mv 4.3467; ripple_mv 4.923; settle_lo_us 32.337; settle_hi_us 39.329; settle_us 39.329; idd_ua 1.5739; gap_ns 21.13; vgate_park_mv 3.3994e-11; iin_park_na 0.0035263; idd_park_na 0.098125 |
| stab | ph_pd_1 -104.95; ph_set_1 -80.306; ph_cm_1 -117.15; servo_fu_1 2.3594e+05; tia_pm_deg 74.965, 106.92; servo_pm_deg 62.851, 66.502; ph_pd_2 -105.04; ph_set_2 -73.083; ph_cm_2 -115.31; servo_fu_2 2.2472e+05; ph_pd_3 -93.215; ph_set_3 -80.465; ph_cm_3 -113.5; servo_fu_3 2.2054e+05; ph_pd_4 -93.264; ph_set_4 -73.162; ph_cm_4 -114.13; servo_fu_4 2.2743e+05; ph_v1_1 -105.33; ph_out_1 -93.542; cmfb_fu_1 42833; cmfb_pm_deg 53.526, 86.458; ph_v1_2 -126.47; ph_out_2 -94.973; cmfb_fu_2 1.9516e+05 |
| range | fc_lo_khz 0.90485; q_lo 0.65097; fc_hi_khz 30.518; q_hi 0.74007; h0_lo 1.8787; h0_hi 1.9972; v1_cm_mv 1143.2, 1147.8; vout_cm_mv 1145.9, 1149.7; cm_diff_mv 1.9225, 2.6593 |
| thd | thd_db -62.565; spur_dbc -119.94; spur_khz 502; fund_mv 198.91; vtune_v 0.23078; fc_set_khz 6.0083; held_vtune_v 0.22477; ipd_tone_ua 2.4; iset_tone_ua 0.68042; attempts 1; held_calibrations 1 |

## ff_hot_lv_rchigh

signoff sim's table at this crossing:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner (-3 dB) of the gm-C low-pass at vtune = 0, whole channel on transistors, doubler running | at most 3 | 0.99997 | kHz | ff_hot_lv_rchigh | 0.99997 | 0.99997 | met on the schematic |
| corner (-3 dB) of the gm-C low-pass at vtune = VDD, whole channel on transistors, doubler running | at least 6 | 16.178 | kHz | ff_hot_lv_rchigh | 16.178 | 16.178 | met on the schematic |
| Q at vtune = 0 (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.71387 |  | ff_hot_lv_rchigh | 0.71387 | 0.71387 | met on the schematic |
| Q at vtune = VDD (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.81393 |  | ff_hot_lv_rchigh | 0.81393 | 0.81393 | missed on the schematic |
| THD at 200 mV peak differential output, 2 kHz, 6 kHz setting, doubler running | at most -36 | -52.244 | dB | ff_hot_lv_rchigh | -52.244 | -52.244 | met on the schematic |
| THD, stretch goal, same run | at most -42 | -52.244 | dB | ff_hot_lv_rchigh | -52.244 | -52.244 | met on the schematic (stretch) |
| largest doubler clock line (k x 500 kHz) against the 200 mV full scale, same run | at most -60 | -124.88 | dBc | ff_hot_lv_rchigh | -124.88 | -124.88 | met on the schematic |
| phase margin of each transimpedance loop with the photodiode capacitance | at least 60 | 76.135 | deg | ff_hot_lv_rchigh | 76.135 | 107.1 | met on the schematic |
| phase margin of the transimpedance output common-mode servo | at least 45 | 64.329 | deg | ff_hot_lv_rchigh | 64.329 | 68.901 | met on the schematic |
| phase margin of each filter common-mode loop, at both tuning ends | at least 45 | 57.615 | deg | ff_hot_lv_rchigh | 57.615 | 84.138 | met on the schematic |
| bias start-up to within 5% of final, from enable and from a supply ramp | at most 20 | 10 | us | ff_hot_lv_rchigh | 9.6702 | 10 | met on the schematic |
| follower source (X) level of heilo_gm, inputs at vcm | at least 380, at most 420 | 331.7 | mV | ff_hot_lv_rchigh | 331.7 | 331.7 | missed on the schematic |
| least Vds - Vdsat of the X sinks of heilo_gm with both inputs 80 mV below vcm | at least 0 | 147.94 | mV | ff_hot_lv_rchigh | 147.94 | 147.94 | met on the schematic |
| conductance per side on v1: four transconductor outputs and the v1 CMFB | at most 12 | 0.78172 | nS | ff_hot_lv_rchigh | 0.78172 | 0.78172 | met on the schematic |
| conductance per side on vout: one transconductor output and the vout CMFB | at most 40 | 0.20863 | nS | ff_hot_lv_rchigh | 0.20863 | 0.20863 | met on the schematic |
| common mode of v1 against that of vout, at both tuning ends | at most 10 | 1.4093 | mV | ff_hot_lv_rchigh | 0.9483 | 1.4093 | met on the schematic |
| corner of the search's last two-tone run, the check of the 6 kHz setting | at least 5.94, at most 6.06 | 5.9984 | kHz | ff_hot_lv_rchigh | 5.9984 | 5.9984 | met on the schematic |
| peak-to-peak ripple on vgate (budget) | at most 5 | 0.59616 | mV | ff_hot_lv_rchigh | 0.59616 | 0.59616 | met on the schematic (stretch) |

| Bench | Figures |
|---|---|
| start | t_us 9.6702, 10; ib_ua 0.39479; vcm_v 0.86292 |
| gmdc | x_mv 331.7; sink_margin_mv 147.94 |
| nodes | g_out_ns 0.16061; g_cmfb1_ns 0.13927; g_cmfb2_ns 0.048017; g_v1_ns 0.78172; g_vout_ns 0.20863 |
| pump | level_lo 1.3438; level_hi 2.6946; pp_lo 0.00059616; pp_hi 0.00029025; park_lo -5.7956e-13; park_hi 8.9106e-13; iin_park -1.1833e-10; idd_park -7.4279e-08; idd_run -1.9661e-06; rail 1.35; fall1 9.9303e-05; rise2 9.9343e-05; fall2 9.8304e-05; rise1 9.8347e-05; vgate_lo_v 1.3438; vgate_hi_v 2.6946; ripple_lo_mv 0.59616; ripple_hi_mv 0.29025; ripple_mv 0.59616; settle_lo_us 34.352; settle_hi_us 36.387; settle_us 36.387; idd_ua 1.9661; gap_ns 39.5; vgate_park_mv 8.9106e-10; iin_park_na 0.11833; idd_park_na 74.279 |
| stab | ph_pd_1 -103.71; ph_set_1 -81.391; ph_cm_1 -115.67; servo_fu_1 1.1567e+05; tia_pm_deg 76.135, 107.1; servo_pm_deg 64.329, 68.901; ph_pd_2 -103.86; ph_set_2 -72.901; ph_cm_2 -112.25; servo_fu_2 1.0396e+05; ph_pd_3 -89.418; ph_set_3 -81.677; ph_cm_3 -111.1; servo_fu_3 1.024e+05; ph_pd_4 -89.531; ph_set_4 -73.011; ph_cm_4 -112.83; servo_fu_4 1.1092e+05; ph_v1_1 -115.79; ph_out_1 -96.33; cmfb_fu_1 26858; cmfb_pm_deg 57.615, 84.138; ph_v1_2 -122.39; ph_out_2 -95.862; cmfb_fu_2 95889 |
| range | fc_lo_khz 0.99997; q_lo 0.71387; fc_hi_khz 16.178; q_hi 0.81393; h0_lo 1.8475; h0_hi 1.9785; v1_cm_mv 861.15, 864.02; vout_cm_mv 860.21, 862.61; cm_diff_mv 0.9483, 1.4093 |
| thd | thd_db -52.244; spur_dbc -124.88; spur_khz 498; fund_mv 198.26; vtune_v 0.35057; fc_set_khz 5.9984; held_vtune_v 0.39212; ipd_tone_ua 2.2196; iset_tone_ua 0; attempts 1; held_calibrations 1 |

## ss_cold_rclow

signoff sim's table at this crossing:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner (-3 dB) of the gm-C low-pass at vtune = 0, whole channel on transistors, doubler running | at most 3 | 1.2235 | kHz | ss_cold_rclow | 1.2235 | 1.2235 | met on the schematic |
| corner (-3 dB) of the gm-C low-pass at vtune = VDD, whole channel on transistors, doubler running | at least 6 | 26.175 | kHz | ss_cold_rclow | 26.175 | 26.175 | met on the schematic |
| Q at vtune = 0 (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.65294 |  | ss_cold_rclow | 0.65294 | 0.65294 | met on the schematic |
| Q at vtune = VDD (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.73042 |  | ss_cold_rclow | 0.73042 | 0.73042 | met on the schematic |
| THD at 200 mV peak differential output, 2 kHz, 6 kHz setting, doubler running | at most -36 | -61.786 | dB | ss_cold_rclow | -61.786 | -61.786 | met on the schematic |
| THD, stretch goal, same run | at most -42 | -61.786 | dB | ss_cold_rclow | -61.786 | -61.786 | met on the schematic (stretch) |
| largest doubler clock line (k x 500 kHz) against the 200 mV full scale, same run | at most -60 | -118.24 | dBc | ss_cold_rclow | -118.24 | -118.24 | met on the schematic |
| phase margin of each transimpedance loop with the photodiode capacitance | at least 60 | 73.895 | deg | ss_cold_rclow | 73.895 | 105.7 | met on the schematic |
| phase margin of the transimpedance output common-mode servo | at least 45 | 62.521 | deg | ss_cold_rclow | 62.521 | 66.357 | met on the schematic |
| phase margin of each filter common-mode loop, at both tuning ends | at least 45 | 51.515 | deg | ss_cold_rclow | 51.515 | 85.53 | met on the schematic |
| bias start-up to within 5% of final, from enable and from a supply ramp | at most 20 | 9.6962 | us | ss_cold_rclow | 2.0362 | 9.6962 | met on the schematic |
| follower source (X) level of heilo_gm, inputs at vcm | at least 380, at most 420 | 251.32 | mV | ss_cold_rclow | 251.32 | 251.32 | missed on the schematic |
| least Vds - Vdsat of the X sinks of heilo_gm with both inputs 80 mV below vcm | at least 0 | 69.358 | mV | ss_cold_rclow | 69.358 | 69.358 | met on the schematic |
| conductance per side on v1: four transconductor outputs and the v1 CMFB | at most 12 | 1.4302 | nS | ss_cold_rclow | 1.4302 | 1.4302 | met on the schematic |
| conductance per side on vout: one transconductor output and the vout CMFB | at most 40 | 0.3775 | nS | ss_cold_rclow | 0.3775 | 0.3775 | met on the schematic |
| common mode of v1 against that of vout, at both tuning ends | at most 10 | 2.2485 | mV | ss_cold_rclow | 1.8798 | 2.2485 | met on the schematic |
| corner of the search's last two-tone run, the check of the 6 kHz setting | at least 5.94, at most 6.06 | 6.0135 | kHz | ss_cold_rclow | 6.0135 | 6.0135 | met on the schematic |
| peak-to-peak ripple on vgate (budget) | at most 5 | 4.0147 | mV | ss_cold_rclow | 4.0147 | 4.0147 | met on the schematic (stretch) |

| Bench | Figures |
|---|---|
| start | t_us 2.0362, 9.6962; ib_ua 0.58969; vcm_v 0.86808 |
| gmdc | x_mv 251.32; sink_margin_mv 69.358 |
| nodes | g_out_ns 0.30035; g_cmfb1_ns 0.22877; g_cmfb2_ns 0.077153; g_v1_ns 1.4302; g_vout_ns 0.3775 |
| pump | level_lo 1.3433; level_hi 2.694; pp_lo 0.0040147; pp_hi 0.00038854; park_lo -4.997e-14; park_hi -5.1256e-15; iin_park -2.8936e-12; idd_park -7.3822e-11; idd_run -1.2714e-06; rail 1.35; fall1 9.9304e-05; rise2 9.9332e-05; fall2 9.8304e-05; rise1 9.8334e-05; vgate_lo_v 1.3433; vgate_hi_v 2.694; ripple_lo_mv 4.0147; ripple_hi_mv 0.38854; ripple_mv 4.0147; settle_lo_us 35.341; settle_hi_us 46.35; settle_us 46.35; idd_ua 1.2714; gap_ns 27.45; vgate_park_mv 4.997e-11; iin_park_na 0.0028936; idd_park_na 0.073822 |
| stab | ph_pd_1 -105.98; ph_set_1 -81.678; ph_cm_1 -117.48; servo_fu_1 2.2878e+05; tia_pm_deg 73.895, 105.7; servo_pm_deg 62.521, 66.357; ph_pd_2 -106.1; ph_set_2 -74.297; ph_cm_2 -115.54; servo_fu_2 2.1712e+05; ph_pd_3 -94.059; ph_set_3 -81.922; ph_cm_3 -113.64; servo_fu_3 2.1279e+05; ph_pd_4 -94.218; ph_set_4 -74.448; ph_cm_4 -114.46; servo_fu_4 2.1938e+05; ph_v1_1 -115.96; ph_out_1 -94.47; cmfb_fu_1 47897; cmfb_pm_deg 51.515, 85.53; ph_v1_2 -128.49; ph_out_2 -95.535; cmfb_fu_2 1.8294e+05 |
| range | fc_lo_khz 1.2235; q_lo 0.65294; fc_hi_khz 26.175; q_hi 0.73042; h0_lo 1.9332; h0_hi 1.9961; v1_cm_mv 861.07, 863.27; vout_cm_mv 863.32, 865.15; cm_diff_mv 1.8798, 2.2485 |
| thd | thd_db -61.786; spur_dbc -118.24; spur_khz 502; fund_mv 198.93; vtune_v 0.21238; fc_set_khz 6.0135; held_vtune_v 0.21238; ipd_tone_ua 2.4; iset_tone_ua 0.67586; attempts 1; held_calibrations 1 |

## ss_hot_rclow

signoff sim's table at this crossing:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner (-3 dB) of the gm-C low-pass at vtune = 0, whole channel on transistors, doubler running | at most 3 | 1.3303 | kHz | ss_hot_rclow | 1.3303 | 1.3303 | met on the schematic |
| corner (-3 dB) of the gm-C low-pass at vtune = VDD, whole channel on transistors, doubler running | at least 6 | 18.789 | kHz | ss_hot_rclow | 18.789 | 18.789 | met on the schematic |
| Q at vtune = 0 (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.6661 |  | ss_hot_rclow | 0.6661 | 0.6661 | met on the schematic |
| Q at vtune = VDD (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.73283 |  | ss_hot_rclow | 0.73283 | 0.73283 | met on the schematic |
| THD at 200 mV peak differential output, 2 kHz, 6 kHz setting, doubler running | at most -36 | -64.043 | dB | ss_hot_rclow | -64.043 | -64.043 | met on the schematic |
| THD, stretch goal, same run | at most -42 | -64.043 | dB | ss_hot_rclow | -64.043 | -64.043 | met on the schematic (stretch) |
| largest doubler clock line (k x 500 kHz) against the 200 mV full scale, same run | at most -60 | -121.79 | dBc | ss_hot_rclow | -121.79 | -121.79 | met on the schematic |
| phase margin of each transimpedance loop with the photodiode capacitance | at least 60 | 70.317 | deg | ss_hot_rclow | 70.317 | 101.46 | met on the schematic |
| phase margin of the transimpedance output common-mode servo | at least 45 | 59.878 | deg | ss_hot_rclow | 59.878 | 64.258 | met on the schematic |
| phase margin of each filter common-mode loop, at both tuning ends | at least 45 | 48.122 | deg | ss_hot_rclow | 48.122 | 84.96 | met on the schematic |
| bias start-up to within 5% of final, from enable and from a supply ramp | at most 20 | 9.6703 | us | ss_hot_rclow | 2.6303 | 9.6703 | met on the schematic |
| follower source (X) level of heilo_gm, inputs at vcm | at least 380, at most 420 | 290.15 | mV | ss_hot_rclow | 290.15 | 290.15 | missed on the schematic |
| least Vds - Vdsat of the X sinks of heilo_gm with both inputs 80 mV below vcm | at least 0 | 81.699 | mV | ss_hot_rclow | 81.699 | 81.699 | met on the schematic |
| conductance per side on v1: four transconductor outputs and the v1 CMFB | at most 12 | 1.324 | nS | ss_hot_rclow | 1.324 | 1.324 | met on the schematic |
| conductance per side on vout: one transconductor output and the vout CMFB | at most 40 | 0.35012 | nS | ss_hot_rclow | 0.35012 | 0.35012 | met on the schematic |
| common mode of v1 against that of vout, at both tuning ends | at most 10 | 2.0131 | mV | ss_hot_rclow | 1.7326 | 2.0131 | met on the schematic |
| corner of the search's last two-tone run, the check of the 6 kHz setting | at least 5.94, at most 6.06 | 6.0084 | kHz | ss_hot_rclow | 6.0084 | 6.0084 | met on the schematic |
| peak-to-peak ripple on vgate (budget) | at most 5 | 4.1903 | mV | ss_hot_rclow | 4.1903 | 4.1903 | met on the schematic (stretch) |

| Bench | Figures |
|---|---|
| start | t_us 2.6303, 9.6703; ib_ua 0.58937; vcm_v 0.85587 |
| gmdc | x_mv 290.15; sink_margin_mv 81.699 |
| nodes | g_out_ns 0.27662; g_cmfb1_ns 0.21749; g_cmfb2_ns 0.073503; g_v1_ns 1.324; g_vout_ns 0.35012 |
| pump | level_lo 1.3432; level_hi 2.694; pp_lo 0.0041903; pp_hi 0.0003392; park_lo -5.9536e-13; park_hi 5.9185e-14; iin_park -1.9538e-11; idd_park -1.8663e-09; idd_run -1.2896e-06; rail 1.35; fall1 9.9304e-05; rise2 9.9333e-05; fall2 9.8304e-05; rise1 9.8333e-05; vgate_lo_v 1.3432; vgate_hi_v 2.694; ripple_lo_mv 4.1903; ripple_hi_mv 0.3392; ripple_mv 4.1903; settle_lo_us 33.338; settle_hi_us 41.35; settle_us 41.35; idd_ua 1.2896; gap_ns 29.84; vgate_park_mv 5.9536e-10; iin_park_na 0.019538; idd_park_na 1.8663 |
| stab | ph_pd_1 -109.58; ph_set_1 -85.798; ph_cm_1 -120.12; servo_fu_1 2.1371e+05; tia_pm_deg 70.317, 101.46; servo_pm_deg 59.878, 64.258; ph_pd_2 -109.68; ph_set_2 -78.542; ph_cm_2 -118.01; servo_fu_2 2.0297e+05; ph_pd_3 -97.79; ph_set_3 -86.004; ph_cm_3 -115.74; servo_fu_3 1.982e+05; ph_pd_4 -97.917; ph_set_4 -78.615; ph_cm_4 -116.49; servo_fu_4 2.0388e+05; ph_v1_1 -124.61; ph_out_1 -95.04; cmfb_fu_1 43475; cmfb_pm_deg 48.122, 84.96; ph_v1_2 -131.88; ph_out_2 -97.468; cmfb_fu_2 1.4931e+05 |
| range | fc_lo_khz 1.3303; q_lo 0.6661; fc_hi_khz 18.789; q_hi 0.73283; h0_lo 1.9182; h0_hi 1.9914; v1_cm_mv 848.54, 850.47; vout_cm_mv 850.55, 852.21; cm_diff_mv 1.7326, 2.0131 |
| thd | thd_db -64.043; spur_dbc -121.79; spur_khz 502; fund_mv 198.66; vtune_v 0.28722; fc_set_khz 6.0084; held_vtune_v 0.30573; ipd_tone_ua 2.4; iset_tone_ua 0.58415; attempts 1; held_calibrations 1 |

## ff_cold_rchigh

signoff sim's table at this crossing:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner (-3 dB) of the gm-C low-pass at vtune = 0, whole channel on transistors, doubler running | at most 3 | 1.3133 | kHz | ff_cold_rchigh | 1.3133 | 1.3133 | met on the schematic |
| corner (-3 dB) of the gm-C low-pass at vtune = VDD, whole channel on transistors, doubler running | at least 6 | 26.149 | kHz | ff_cold_rchigh | 26.149 | 26.149 | met on the schematic |
| Q at vtune = 0 (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.66782 |  | ff_cold_rchigh | 0.66782 | 0.66782 | met on the schematic |
| Q at vtune = VDD (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.77157 |  | ff_cold_rchigh | 0.77157 | 0.77157 | met on the schematic |
| THD at 200 mV peak differential output, 2 kHz, 6 kHz setting, doubler running | at most -36 | -55.795 | dB | ff_cold_rchigh | -55.795 | -55.795 | met on the schematic |
| THD, stretch goal, same run | at most -42 | -55.795 | dB | ff_cold_rchigh | -55.795 | -55.795 | met on the schematic (stretch) |
| largest doubler clock line (k x 500 kHz) against the 200 mV full scale, same run | at most -60 | -118.69 | dBc | ff_cold_rchigh | -118.69 | -118.69 | met on the schematic |
| phase margin of each transimpedance loop with the photodiode capacitance | at least 60 | 83.419 | deg | ff_cold_rchigh | 83.419 | 115.75 | met on the schematic |
| phase margin of the transimpedance output common-mode servo | at least 45 | 67.885 | deg | ff_cold_rchigh | 67.885 | 71.094 | met on the schematic |
| phase margin of each filter common-mode loop, at both tuning ends | at least 45 | 68.933 | deg | ff_cold_rchigh | 68.933 | 88.064 | met on the schematic |
| bias start-up to within 5% of final, from enable and from a supply ramp | at most 20 | 10 | us | ff_cold_rchigh | 9.6269 | 10 | met on the schematic |
| follower source (X) level of heilo_gm, inputs at vcm | at least 380, at most 420 | 491.59 | mV | ff_cold_rchigh | 491.59 | 491.59 | missed on the schematic |
| least Vds - Vdsat of the X sinks of heilo_gm with both inputs 80 mV below vcm | at least 0 | 321.16 | mV | ff_cold_rchigh | 321.16 | 321.16 | met on the schematic |
| conductance per side on v1: four transconductor outputs and the v1 CMFB | at most 12 | 1.2287 | nS | ff_cold_rchigh | 1.2287 | 1.2287 | met on the schematic |
| conductance per side on vout: one transconductor output and the vout CMFB | at most 40 | 0.32542 | nS | ff_cold_rchigh | 0.32542 | 0.32542 | met on the schematic |
| common mode of v1 against that of vout, at both tuning ends | at most 10 | 1.6941 | mV | ff_cold_rchigh | 1.21 | 1.6941 | met on the schematic |
| corner of the search's last two-tone run, the check of the 6 kHz setting | at least 5.94, at most 6.06 | 6.0164 | kHz | ff_cold_rchigh | 6.0164 | 6.0164 | met on the schematic |
| peak-to-peak ripple on vgate (budget) | at most 5 | 0.39817 | mV | ff_cold_rchigh | 0.39817 | 0.39817 | met on the schematic (stretch) |

| Bench | Figures |
|---|---|
| start | t_us 9.6269, 10; ib_ua 0.4561; vcm_v 1.1275 |
| gmdc | x_mv 491.59; sink_margin_mv 321.16 |
| nodes | g_out_ns 0.25767; g_cmfb1_ns 0.19803; g_cmfb2_ns 0.067754; g_v1_ns 1.2287; g_vout_ns 0.32542 |
| pump | level_lo 1.6435; level_hi 3.294; pp_lo 0.00039817; pp_hi 0.00037295; park_lo -4.7953e-14; park_hi -3.6892e-15; iin_park -5.743e-12; idd_park -3.7694e-09; idd_run -2.3603e-06; rail 1.65; fall1 9.9303e-05; rise2 9.9342e-05; fall2 9.8303e-05; rise1 9.8342e-05; vgate_lo_v 1.6435; vgate_hi_v 3.294; ripple_lo_mv 0.39817; ripple_hi_mv 0.37295; ripple_mv 0.39817; settle_lo_us 28.347; settle_hi_us 34.192; settle_us 34.192; idd_ua 2.3603; gap_ns 38.43; vgate_park_mv 4.7953e-11; iin_park_na 0.005743; idd_park_na 3.7694 |
| stab | ph_pd_1 -96.417; ph_set_1 -72.559; ph_cm_1 -112.12; servo_fu_1 1.3278e+05; tia_pm_deg 83.419, 115.75; servo_pm_deg 67.885, 71.094; ph_pd_2 -96.581; ph_set_2 -64.255; ph_cm_2 -109.85; servo_fu_2 1.2218e+05; ph_pd_3 -82.636; ph_set_3 -72.871; ph_cm_3 -108.91; servo_fu_3 1.2099e+05; ph_pd_4 -82.741; ph_set_4 -64.416; ph_cm_4 -110.11; servo_fu_4 1.2886e+05; ph_v1_1 -102.44; ph_out_1 -94.727; cmfb_fu_1 40306; cmfb_pm_deg 68.933, 88.064; ph_v1_2 -111.07; ph_out_2 -91.936; cmfb_fu_2 1.3824e+05 |
| range | fc_lo_khz 1.3133; q_lo 0.66782; fc_hi_khz 26.149; q_hi 0.77157; h0_lo 1.9348; h0_hi 1.9959; v1_cm_mv 1126, 1129.7; vout_cm_mv 1124.8, 1128; cm_diff_mv 1.21, 1.6941 |
| thd | thd_db -55.795; spur_dbc -118.69; spur_khz 502; fund_mv 199.14; vtune_v 0.24188; fc_set_khz 6.0164; held_vtune_v 0.24188; ipd_tone_ua 2.256; iset_tone_ua 0; attempts 1; held_calibrations 1 |

## ss_cold_hv_rchigh

signoff sim's table at this crossing:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corner (-3 dB) of the gm-C low-pass at vtune = 0, whole channel on transistors, doubler running | at most 3 | 0.64944 | kHz | ss_cold_hv_rchigh | 0.64944 | 0.64944 | met on the schematic |
| corner (-3 dB) of the gm-C low-pass at vtune = VDD, whole channel on transistors, doubler running | at least 6 | 24.2 | kHz | ss_cold_hv_rchigh | 24.2 | 24.2 | met on the schematic |
| Q at vtune = 0 (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.65778 |  | ss_cold_hv_rchigh | 0.65778 | 0.65778 | met on the schematic |
| Q at vtune = VDD (0.707 +-10%) | at least 0.6363, at most 0.7777 | 0.73594 |  | ss_cold_hv_rchigh | 0.73594 | 0.73594 | met on the schematic |
| THD at 200 mV peak differential output, 2 kHz, 6 kHz setting, doubler running | at most -36 | -56.738 | dB | ss_cold_hv_rchigh | -56.738 | -56.738 | met on the schematic |
| THD, stretch goal, same run | at most -42 | -56.738 | dB | ss_cold_hv_rchigh | -56.738 | -56.738 | met on the schematic (stretch) |
| largest doubler clock line (k x 500 kHz) against the 200 mV full scale, same run | at most -60 | -115.96 | dBc | ss_cold_hv_rchigh | -115.96 | -115.96 | met on the schematic |
| phase margin of each transimpedance loop with the photodiode capacitance | at least 60 | 83.22 | deg | ss_cold_hv_rchigh | 83.22 | 114.61 | met on the schematic |
| phase margin of the transimpedance output common-mode servo | at least 45 | 67.177 | deg | ss_cold_hv_rchigh | 67.177 | 70.638 | met on the schematic |
| phase margin of each filter common-mode loop, at both tuning ends | at least 45 | 68.487 | deg | ss_cold_hv_rchigh | 68.487 | 98.502 | met on the schematic |
| bias start-up to within 5% of final, from enable and from a supply ramp | at most 20 | 10 | us | ss_cold_hv_rchigh | 9.6327 | 10 | met on the schematic |
| follower source (X) level of heilo_gm, inputs at vcm | at least 380, at most 420 | 494.11 | mV | ss_cold_hv_rchigh | 494.11 | 494.11 | missed on the schematic |
| least Vds - Vdsat of the X sinks of heilo_gm with both inputs 80 mV below vcm | at least 0 | 318.76 | mV | ss_cold_hv_rchigh | 318.76 | 318.76 | met on the schematic |
| conductance per side on v1: four transconductor outputs and the v1 CMFB | at most 12 | 0.94774 | nS | ss_cold_hv_rchigh | 0.94774 | 0.94774 | met on the schematic |
| conductance per side on vout: one transconductor output and the vout CMFB | at most 40 | 0.24999 | nS | ss_cold_hv_rchigh | 0.24999 | 0.24999 | met on the schematic |
| common mode of v1 against that of vout, at both tuning ends | at most 10 | 2.5663 | mV | ss_cold_hv_rchigh | 2.1113 | 2.5663 | met on the schematic |
| corner of the search's last two-tone run, the check of the 6 kHz setting | at least 5.94, at most 6.06 | 5.9527 | kHz | ss_cold_hv_rchigh | 5.9527 | 5.9527 | met on the schematic |
| peak-to-peak ripple on vgate (budget) | at most 5 | 0.40769 | mV | ss_cold_hv_rchigh | 0.40769 | 0.40769 | met on the schematic (stretch) |

| Bench | Figures |
|---|---|
| start | t_us 9.6327, 10; ib_ua 0.45508; vcm_v 1.157 |
| gmdc | x_mv 494.11, 494.11; sink_margin_mv 318.76 |
| nodes | g_out_ns 0.2009; g_cmfb1_ns 0.14415; g_cmfb2_ns 0.049096; g_v1_ns 0.94774; g_vout_ns 0.24999 |
| pump | level_lo 1.6435; level_hi 3.2942; pp_lo 0.00040769; pp_hi 0.00034853; park_lo -3.2551e-14; park_hi -1.1352e-14; iin_park -3.5263e-12; idd_park -9.8078e-11; idd_run -2.006e-06; rail 1.65; fall1 9.9304e-05; rise2 9.9336e-05; fall2 9.8303e-05; rise1 9.8341e-05; vgate_lo_v 1.6435; vgate_hi_v 3.2942; ripple_lo_mv 0.40769; ripple_hi_mv 0.34853; ripple_mv 0.40769; settle_lo_us 30.355; settle_hi_us 36.361; settle_us 36.361; idd_ua 2.006; gap_ns 32.04; vgate_park_mv 3.2551e-11; iin_park_na 0.0035263; idd_park_na 0.098078 |
| stab | ph_pd_1 -96.62; ph_set_1 -73.523; ph_cm_1 -112.82; servo_fu_1 1.3695e+05; tia_pm_deg 83.22, 114.61; servo_pm_deg 67.177, 70.638; ph_pd_2 -96.78; ph_set_2 -65.388; ph_cm_2 -110.33; servo_fu_2 1.2518e+05; ph_pd_3 -83.101; ph_set_3 -73.81; ph_cm_3 -109.36; servo_fu_3 1.2408e+05; ph_pd_4 -83.199; ph_set_4 -65.531; ph_cm_4 -110.7; servo_fu_4 1.3283e+05; ph_v1_1 -81.498; ph_out_1 -93.05; cmfb_fu_1 11761; cmfb_pm_deg 68.487, 98.502; ph_v1_2 -111.51; ph_out_2 -91.211; cmfb_fu_2 1.5448e+05 |
| range | fc_lo_khz 0.64944; q_lo 0.65778; fc_hi_khz 24.2; q_hi 0.73594; h0_lo 1.9277; h0_hi 1.9955; v1_cm_mv 1147.8, 1151.3; vout_cm_mv 1150.4, 1153.4; cm_diff_mv 2.1113, 2.5663 |
| thd | thd_db -56.738; spur_dbc -115.96; spur_khz 502; fund_mv 199.21; vtune_v 0.31194; fc_set_khz 5.9527; held_vtune_v 0.31194; ipd_tone_ua 2.3138; iset_tone_ua 0; attempts 1; held_calibrations 1 |

## Run

Generated by `make crossings` (tcl/crossings.tcl) from commit 3062951, with the runs of commit aabf57f, with the drawn core's extraction in range and thd, and the other blocks' schematics with estimated wire loads (6 crossings side by side, signoff sim -j 1 each).

## Q at vtune = VDD at ff_hot_lv_rchigh

This section is written by hand and is not part of what make crossings generates, so it must be carried over when that report is written again.

The range bench reads Q at vtune = VDD as 0.814 at ff_hot_lv_rchigh against 0.727 to 0.770 at the locked corners. Three things set that figure. The capacitor ratio alone gives 0.644 at every corner, because heilo_caps gives a per-side C2/C1 of 2.40 with its grounded units (33.5 and 80.3 pF at tt). The cells' excess phase raises it by 24 to 38%, and the series resistors of the floating capacitors lower it by 8 to 12%. Node conductances, the common-mode balance and the TIA move it by less than 1%.

### Runs

| Figures | Command | Commit | Corners |
|---|---|---|---|
| range bench at the crossing | `make crossings CROSSINGS=ff_hot_lv_rchigh CROSSING_BENCHES=range JOBS=1` (1289 s of CPU) | 4eb4e3a | ff_hot_lv_rchigh |
| range bench at the locked corners | `bash .ci/run`, as in the README | e0346e5 | tt, ss_cold, ss_hot, ff_cold |
| range bench at ff_cold_rchigh | make crossings, as above in this note | aabf57f | ff_cold_rchigh |
| qparts and qheld | `CORNERS=tt,ss_cold,ss_hot,ff_cold,ff_hot_lv_rchigh tclsh tcl/qstudy.tcl` and `CORNERS=ff_cold_rchigh,ff_cold_lv,ff_hot_lv,ff_hot_rchigh tclsh tcl/qstudy.tcl`, side by side | 4397e94 | all nine below |

The crossing's range run gave the same figures as the run of commit aabf57f (q_hi 0.81393, fc_hi 16.178 kHz, q_lo 0.71419).

tcl/qstudy.tcl writes an overlay configuration under build/qstudy, which includes signoff/heilo.toml and adds the crossing and four steps to it from ff_cold, and runs two command benches through signoff sim:
- qparts runs the blocks' schematics. Each of the three heilo_gm is biased from heilo_gbias at vgate = 2 VDD (and VDD for the low end), with its inputs and outputs on sources at vcm, and heilo_caps and both CMFB copies are driven alike. An .ac of each gives the transconductances, the node admittances and the capacitor blocks. They are put together per side as H = Gin Gf / ((Y1 + Gd) Y2 + Gf Gb), which is fitted at the range bench's tones (4 and 12 kHz) by the range bench's own fit. Each part can be replaced by its ideal value, and the pole pair of the model comes from a rational fit over f0/10 to 5 f0 (tcl/poles.tcl). A copy of heilo_caps with longer series resistors gives the trials of the last table.
- qheld runs the held channel with the drawn core's extraction at vgate = 2 VDD, takes the same two-tone fit from an .ac at the same tones, and the pole pair from an .ac of 10 Hz to 1 MHz.

### Top end at the locked corners and the crossing

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_lv_rchigh |
|---|---|---|---|---|---|
| corner, range bench (kHz) | 22.8 | 20.7 | 14.9 | 32.8 | 16.18 |
| Q, range bench | 0.747 | 0.727 | 0.738 | 0.770 | 0.814 |
| Q, held channel, fit at 4 and 12 kHz | 0.748 | 0.727 | 0.738 | 0.771 | 0.814 |
| Q, model, same fit | 0.743 | 0.721 | 0.732 | 0.767 | 0.807 |
| Q, model with ideal parts (capacitor ratio) | 0.644 | 0.645 | 0.645 | 0.644 | 0.645 |
| Q, model with the cells' phase alone | 0.801 | 0.793 | 0.807 | 0.818 | 0.887 |
| Q, model with the caps' series resistors alone | 0.581 | 0.569 | 0.575 | 0.582 | 0.573 |
| Q, model with the node loads alone | 0.645 | 0.645 | 0.645 | 0.644 | 0.645 |
| f0 of the model's fit (kHz) | 22.0 | 20.4 | 14.5 | 30.8 | 14.5 |
| G of one cell (uS) | 8.26 | 8.34 | 5.85 | 10.83 | 6.22 |
| bias current into gm_fwd (nA) | 222 | 192 | 186 | 267 | 150 |
| frequency of 45 degrees of lag, gm_fwd and gm_fb (kHz) | 112, 100 | 112, 100 | 112, 100 | 126, 112 | 71, 63 |
| lag at f0, gm_in, gm_fwd and gm_fb (degrees) | 14.1, 10.8, 12.2 | 12.6, 9.7, 11.0 | 10.1, 7.6, 8.6 | 18.5, 14.2, 16.0 | 15.0, 11.3, 12.8 |
| series resistance per side, C1 and C2 (kOhm) | 20.0, 8.5 | 22.3, 9.5 | 23.0, 9.8 | 17.1, 7.3 | 23.5, 10.0 |
| zero of the C1 and C2 blocks (kHz) | 272, 264 | 219, 212 | 211, 205 | 359, 349 | 205, 200 |
| lead at f0, C1 and C2 blocks (degrees) | 4.6, 4.8 | 5.3, 5.5 | 3.9, 4.0 | 4.9, 5.0 | 4.0, 4.1 |
| node conductance per side, v1 and vout (nS) | 5.1, 2.2 | 4.3, 1.8 | 5.5, 2.3 | 5.6, 2.4 | 4.4, 1.8 |
| pole pair Q, held channel | 0.747 | 0.711 | 0.693 | 0.853 | 0.774 |
| pole pair frequency, held channel (kHz) | 27.2 | 24.1 | 16.7 | 40.5 | 18.4 |
| pole pair Q, model | 0.739 | 0.704 | 0.688 | 0.841 | 0.766 |

The held channel agrees with the clocked range bench within 0.0012 at all five corners, so the doubler and the clocked start play no part in the excess, and neither does the TIA, which the fit divides out. The model reads 0.004 to 0.007 lower than the held channel, which holds the extraction's wiring and the small common-mode differences between the nodes (1.4 mV at the crossing in the range run). The node conductances are below 6 nS against 6 to 11 uS of G, and the three cells' G agree exactly in the schematic (gm_fb over gm_fwd is 1.000).

Each cell's lag behaves as one pole at the frequency of 45 degrees, which stands for the closed flipped-follower loop. We did not break that loop, so its crossing itself was not measured. That pole sits at only 3 to 4 times the corner at the top end, where the architecture asks for 30 times.

### First-order estimate

We take each cell as G e^(-s tau), with a lag phi = w0 tau at f0, and each capacitor block as sC/(1 + sT), with a lead theta = w0 T. 1/H = ((Y1 + Gd) Y2 + Gf Gb)/(Gin Gf) is then kept to first order in the taus and the Ts. The range bench's fit takes the real parts at its two tones as a0 - a2 w^2 and the imaginary parts as a1 w, and it weights the cubic term of the imaginary part at we^2 = (w1^4 + w2^4)/(w1^2 + w2^2), which is 11.45 kHz for tones of 4 and 12 kHz. With r = (11.45 kHz / f0)^2 and Q0 the ideal Q:

    dQ/Q = (phi_in + phi_fwd - phi_d - theta_2) / (2 Q0) - Q0 ((1 - r) phi_in - phi_fb - r phi_fwd + r (theta_1 + theta_2))

The damping pair is gm_fwd's own, so phi_d = phi_fwd. gm_in and gm_fwd sit in the numerator of H, and a pure biquad's Q would not see them at all. The fit does, because it cannot tell a delay in the numerator from the a2 and a1 of the denominator, and it reads them the more strongly the closer the corner comes down to its tones. With the lags and leads of the table above:

| Term of dQ/Q | tt | ff_cold | ff_hot_lv_rchigh |
|---|---|---|---|
| r | 0.27 | 0.14 | 0.62 |
| gm_in | +0.075 | +0.072 | +0.139 |
| gm_fwd | +0.033 | +0.022 | +0.079 |
| gm_fb | +0.137 | +0.180 | +0.144 |
| C1 block | -0.014 | -0.008 | -0.028 |
| C2 block | -0.079 | -0.076 | -0.085 |
| sum | +0.153 | +0.190 | +0.248 |
| estimate, Q0 (1 + sum) | 0.743 | 0.766 | 0.805 |
| model | 0.743 | 0.767 | 0.807 |

### Cause

At the crossing the cells are the slowest of all corners. Their bias is capped at the top of the range, and the cap follows the res_high_po bias of heilo_bias, so it falls by 23% with the resistors high and by about 20% more at 70 C (267 nA at ff_cold, 150 nA at the crossing), and the cells' pole falls with it from 112 to 126 kHz to 63 to 71 kHz. The corner falls further, though, because G is 43% lower at 70 C with vgate at 2.7 V and the capacitors are 27% larger. The lag at f0 is therefore smaller than at ff_cold, and so is the filter's own pole Q (0.774 against 0.853 in the held channel).

The excess is in what the bench reads. The top corner of 14.5 kHz (f0 of the fit) puts the fixed tones at 0.28 and 0.83 of f0, against 0.13 and 0.39 at ff_cold, and r rises from 0.14 to 0.62. The terms of gm_in and gm_fwd then add 0.218 to dQ/Q against 0.094 at ff_cold. That rise of 0.124 is more than the net rise of 0.058, because the loop term of gm_fb is smaller at the crossing (0.144 against 0.180) and the caps' zero, which falls to 200 to 205 kHz with the resistors high and hot, takes 0.113 against 0.084 and cancels only a third of the cells' share.

Temperature is the step that moves it, and the high passives add to it once hot, while the supply does not. From ff_cold one condition at a time:

| Corner | Process, VDD, temperature, passives | Q, held channel | Q, model | f0 of the fit (kHz) | bias current (nA) | 45 degrees, gm_fb (kHz) | pole pair Q, held channel |
|---|---|---|---|---|---|---|---|
| ff_cold | ff, 1.65 V, 0 C, low | 0.771 | 0.767 | 30.8 | 267 | 112 | 0.853 |
| ff_cold_lv | ff, 1.35 V, 0 C, low | 0.759 | 0.756 | 27.0 | 250 | 112 | 0.796 |
| ff_hot_lv | ff, 1.35 V, 70 C, low | 0.782 | 0.778 | 18.7 | 202 | 89 | 0.780 |
| ff_hot_lv_rchigh | ff, 1.35 V, 70 C, high | 0.814 | 0.807 | 14.5 | 150 | 63 | 0.774 |
| ff_cold_rchigh | ff, 1.65 V, 0 C, high | 0.771 | 0.767 | 24.5 | 207 | 79 | 0.821 |
| ff_hot_rchigh | ff, 1.65 V, 70 C, high | 0.816 | 0.810 | 16.6 | 161 | 63 | 0.822 |

The held channel also reads more than 0.7777 at ff_hot_lv (0.782) and ff_hot_rchigh (0.816), which make crossings does not run, so the excess covers the ff process at 70 C at either supply and with either passives.

### Proposed fix

We propose series resistors on C2 twice as long (eight segments of 5.4 um per side in place of four, 17 kOhm at tt, which moves the C2 zero from 264 to about 132 kHz), with C1's left as they are. In the estimate theta_2 counts 1/(2 Q0) + Q0 r at the top end and theta_1 only Q0 r. At the low end, where the tones sit above the corner, the two count about alike, so C2's resistors lower the top end the most for a given loss at the bottom. The floating capacitors carry common-mode current only through their bottom-plate parasitics, so the CMFB loops should see little of the change, but cmfb_pm was not run again.

The estimates below add the model's change to the range bench's figure (the held channel's where the range bench has not run). The pole pair Q is the held channel's with the model's change.

| Corner | Q at vtune = VDD, now | C2 resistors x2 | both x2 | C2 resistors x3 | Q at vtune = 0, now | C2 resistors x2 | pole pair Q at vtune = VDD, C2 resistors x2 |
|---|---|---|---|---|---|---|---|
| tt | 0.747 | 0.708 | 0.703 | 0.669 | 0.666 | 0.660 | 0.697 |
| ss_cold | 0.727 | 0.681 | 0.674 | 0.636 | 0.654 | 0.645 | 0.661 |
| ss_hot | 0.738 | 0.696 | 0.686 | 0.657 | 0.671 | 0.661 | 0.659 |
| ff_cold | 0.770 | 0.733 | 0.731 | 0.696 | 0.668 | 0.663 | 0.786 |
| ff_hot_lv_rchigh | 0.814 | 0.768 | 0.759 | 0.725 | 0.714 | 0.704 | 0.726 |
| ff_cold_rchigh | 0.772 | 0.718 | 0.713 | 0.665 | 0.668 | 0.660 | 0.739 |
| ff_hot_lv | 0.782 | 0.753 | 0.749 | 0.725 | 0.687 | 0.682 | 0.742 |
| ff_hot_rchigh | 0.816 | 0.769 | 0.761 | 0.724 | 0.718 | 0.706 | 0.762 |

With C2's resistors doubled every figure lies within 0.6363 to 0.7777, with about 0.009 to spare at the top of ff_hot_rchigh and the crossing and at the bottom of ss_cold. Both resistors doubled take 0.004 more off the bottom at ss_cold (0.640) for little more at the top, and C2's tripled takes ss_cold to the lower limit. The margin is thin either way, because the cells' share of Q spreads by 0.14 over the corners and a resistor only shifts it. The lasting fix is a faster flipped-follower loop, with the capacitor ratio brought back toward 2 and smaller series resistors, which we have not estimated. A resistor type with a larger temperature coefficient was not tried either.

Note that the pole pair Q of the filter is highest at ff_cold (0.853 in the held channel) and stays above 0.7777 there with the fix (0.786). The range bench's fixed tones read it as 0.770. Which of the two the specification's Q is meant to be is not settled by this note.
