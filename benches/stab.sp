Heilo loop stability from return ratios
.include spice/heilo_front.spice
.include spice/heilo.spice

* SUPPLY AND ENABLE
vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_source 0 {vdd}
ren en_source en 200

* FRONT LOOPS
* Four fronts run at the ends of the photocurrent range, with (ipd, iset) of (0.1, 0.1), (0.1, 5), (5, 0.1) and (5, 5) uA.
* Each has its own bias, and a test source sits between the bias vcm and the front vcm pin.
.subckt stab_front vdd vss en ipd iset vtp vtn vcm_drive ipd_dc=0.1u iset_dc=0.1u
xbias vdd vss en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias
vprobe vcm_drive vcm dc 0 ac 1
xfront vdd vss en ipd iset vtp vtn vcm_drive ib_tia1 ib_tia2 ib_servo heilo_front

* unused bias output, into the tracking bias's input diode
xd1 ib_g ib_g vss vss sky130_fd_pr__nfet_01v8 W=40 L=16 nf=10 ad=2.32 as=2.61 pd=18.64 ps=21.22

* photodiode
ipd ipd vss {ipd_dc}
cpd ipd vss 10p
rpd ipd vss 1g

* setpoint sink
iset iset vss {iset_dc}
cset iset vss 1p
rset iset vss 10meg

* filter input, 0.2 pF of gates and 30 fF of route
cvtp vtp vss 0.23p
cvtn vtn vss 0.23p
.ends

xs1 vdd 0 en ipd1 iset1 vtp1 vtn1 vcm1 stab_front ipd_dc=0.1u iset_dc=0.1u
xs2 vdd 0 en ipd2 iset2 vtp2 vtn2 vcm2 stab_front ipd_dc=0.1u iset_dc=5u
xs3 vdd 0 en ipd3 iset3 vtp3 vtn3 vcm3 stab_front ipd_dc=5u iset_dc=0.1u
xs4 vdd 0 en ipd4 iset4 vtp4 vtn4 vcm4 stab_front ipd_dc=5u iset_dc=5u

.save v(ipd1) v(iset1) v(vtp1) v(vtn1) v(vcm1) v(xs1.xfront.ref)
.save v(ipd2) v(iset2) v(vtp2) v(vtn2) v(vcm2) v(xs2.xfront.ref)
.save v(ipd3) v(iset3) v(vtp3) v(vtn3) v(vcm3) v(xs3.xfront.ref)
.save v(ipd4) v(iset4) v(vtp4) v(vtn4) v(vcm4) v(xs4.xfront.ref)

* FILTER LOOPS
* Two channels with the clock held and vgate set at the tuning ends. An AC current into
* the vcm net moves the reference of both common-mode loops, whose return ratios then
* follow from the node common modes as above.
.subckt stab_channel vdd vss en vgate_set=1.5
xh vdd vss en clk vtune ipd iset outp outn vgate heilo
vhold vgate vss {vgate_set}
vclock clk vss 0
vtune tune vss 0
rtune tune vtune 10k
ipd ipd vss 2.5u
cpd ipd vss 10p
rpd ipd vss 1g
iset iset vss 2.5u
cset iset vss 1p
rset iset vss 10meg
cloadp outp vss 1p
cloadn outn vss 1p
iprobe vss xh.vcm dc 0 ac 1u
.ends

xc1 vdd 0 en stab_channel vgate_set={vdd}
xc2 vdd 0 en stab_channel vgate_set={2*vdd}

.save v(xc1.xh.vcm) v(xc1.xh.v1p) v(xc1.xh.v1n) v(xc1.outp) v(xc1.outn)
.save v(xc2.xh.vcm) v(xc2.xh.v1p) v(xc2.xh.v1n) v(xc2.outp) v(xc2.outn)

.control
* Newton, gmin and source stepping find no operating point of the extracted channel, and
* ngspice's own 10 us fall-back leaves the filter nodes far from rest: take it from 0.3 ms of
* transient at 1 us steps, as the held command benches do.
optran 0 0 0 1u 0.3m 0
ac dec 50 10 100meg

* FRONT RETURN RATIOS
* Each amplifier sees only the difference of its inputs, so T = v_fb / (v_drive - v_fb).
foreach k 1 2 3 4
  let ref = v(xs{$k}.xfront.ref)
  let t_pd = v(ipd{$k}) / (ref - v(ipd{$k}))
  let t_set = v(iset{$k}) / (ref - v(iset{$k}))
  let cm = (v(vtp{$k}) + v(vtn{$k})) / 2
  let t_cm = cm / (v(vcm{$k}) - cm)
  let mag_pd = abs(t_pd)
  let mag_set = abs(t_set)
  let mag_cm = abs(t_cm)
  let ph_pd = 180 / pi * cph(t_pd)
  let ph_set = 180 / pi * cph(t_set)
  let ph_cm = 180 / pi * cph(t_cm)
  meas ac ph_pd_$k find ph_pd when mag_pd=1
  meas ac ph_set_$k find ph_set when mag_set=1
  meas ac ph_cm_$k find ph_cm when mag_cm=1
  meas ac servo_fu_$k when mag_cm=1
  let tia_pm_deg = 180 + ph_pd_$k
  print tia_pm_deg
  let tia_pm_deg = 180 + ph_set_$k
  print tia_pm_deg
  let servo_pm_deg = 180 + ph_cm_$k
  print servo_pm_deg
end

* FILTER RETURN RATIOS
foreach k 1 2
  let ref = v(xc{$k}.xh.vcm)
  let cm_v1 = (v(xc{$k}.xh.v1p) + v(xc{$k}.xh.v1n)) / 2
  let cm_out = (v(xc{$k}.outp) + v(xc{$k}.outn)) / 2
  let t_v1 = cm_v1 / (ref - cm_v1)
  let t_out = cm_out / (ref - cm_out)
  let mag_v1 = abs(t_v1)
  let mag_out = abs(t_out)
  let ph_v1 = 180 / pi * cph(t_v1)
  let ph_out = 180 / pi * cph(t_out)
  meas ac ph_v1_$k find ph_v1 when mag_v1=1
  meas ac ph_out_$k find ph_out when mag_out=1
  meas ac cmfb_fu_$k when mag_v1=1
  let cmfb_pm_deg = 180 + ph_v1_$k
  print cmfb_pm_deg
  let cmfb_pm_deg = 180 + ph_out_$k
  print cmfb_pm_deg
end
.endc
.end
