# Design failures

One note for each failure met while building the first cut: what was seen, why, and the fix.

## Bias and front

- **Plain p-channel devices stayed off at 1.35 V.** pfet_01v8 needs about 1.0 V of Vsg for 0.1 uA at long L, which leaves no headroom on this rail. Every p-channel device of the front, the bias and the filter is pfet_01v8_lvt.
- **vcm drifted with temperature.** A weak-inversion I·R drop for vcm moved by about ±60 mV over 0 to 70 C. vcm now comes from the threshold step between a regular and an lvt n-channel device, scaled by a resistor ratio, and stays within ±26 mV of VDD - 0.5 V over the corners.
- **The bias latched in a wrong state at ff_cold.** The first start-up circuit had a sense sink gated by the core's n gate and a strong injector into that gate, so the injected current raised the gate and the sink beat the sense mirror (1.08 uA out, vcm at 0.12 V). That scheme was removed.
- **The bias did not start on a supply ramp.** A floating sense node coupled up with the ramp, so the core never started within 60 us. It was replaced.
- **Slow start on a supply ramp.** A follower injector held the core at low current during the ramp (18.8 us at ss_cold), and 5 pF of output gates on the core loop slowed it further. A capacitor kick on the p gate and a separate output diode bring the start to 9.6 to 10.9 us from a ramp and 2.1 to 2.4 us from enable.
- **TIA phase margin of 39 degrees at 0.1 uA.** With Cc = 2 pF, Rz = 35 kOhm and 2 uA in the second stage, the output pole sat too close to the crossover at low photocurrent. Cc = 4.1 pF, Rz = 71 kOhm and 3 uA give at least 74 degrees over the corners.
- **Servo phase margin of 34 degrees.** Its 350 kHz crossover met the TIA loops near 300 kHz. 4.1 pF on ref sets the crossover at 110 to 230 kHz, with 63 degrees or more.

## Filter

- **Stuck common-mode state.** The operating point had v1 at 0.05 V, vout at 0 V and 9.6 uA of supply, because the fixed CMFB sinks pulled v1 down while gm_fwd and gm_fb, whose inputs sat on the collapsed nodes, sourced nothing. The fixed sinks are now biased from the sense branch, which carries nothing while the nodes are low, and a fast signal-sink path was added.
- **v1 common mode 70 mV low.** A 2:1 short p mirror and a chain Vds of 0.70 V against 0.23 V made the fixed sinks take more than was sourced, which cut off the signal sink. A 1:1 feed into a diode chain with its own copy of the sink cascode fixed it.
- **vout common mode 42 mV high.** pfet_01v8 diodes needed about 1.1 V of Vsg at 0.5 uA, which drove the sense pairs into triode. Every p diode and mirror is lvt.
- **Q of 0.78 at ff_cold, vtune = VDD.** The pole of the feedback device and mirror sat near 0.8 MHz with 6.5/8 mirrors. 13/4 mirrors of the same area move it to 1.5 to 1.7 MHz and Q to 0.74, at the cost of about 20% more offset.
- **Corner at vtune = 0 below 1 kHz.** With a triode of W/L 1/60 the corner was 0.85 to 1.0 kHz at ss, even with an ideal bias. The triode is W/L 1/35 (four segments of 3.7 um).
- **CMFB devices netlisted with L = 0.15.** Braces in `W={4*branches}` inside an xschem attribute broke the property. The scaled widths are written in single quotes.
- **xschem exit 10 on heilo_cmfb.** Overlapping device placement left pins unconnected. Devices are placed on a grid, and the netlist is compared with the intended nets.
- **False common-mode loop gain below 1 kHz.** A 1e6 H break inductor loaded the node in the scratch loop-gain run. The stab bench now takes the return ratio from the closed loop, with no break.

## Doubler

- **Non-overlap gap of 61 ns at ss_cold.** A long-L inverter and 170 fF as the delay scale with 1/(VDD - Vt)^2. An RC delay of res_high_po and MIM only tracks R and C.
- **Gaps of 26 and 41 ns on the two edges.** One RC on the clock served both edges, and the inverter after it switches at 0.38 VDD, so the falling ramp crossed late. Each phase has its own RC inside the latch, timed on the rising ramp only.
- **vout drooped in every gap, ripple 4.3 mV at ff_cold.** The enable inverter had its input and output swapped, so the park devices were half on. With the pins in order the ripple is 0.4 to 0.7 mV.

## Whole channel

- **Transresistance of 158 kOhm at vtune = VDD.** The gain bench first ran at vtune = VDD, where gm is three times its 6 kHz value and a 160 mV output drives gm_fb past its 0.38 uA branch bias, so its current clips and the DC gain rises. Full-scale signals are handled up to the 6 kHz setting; the gain bench runs at vtune = 0.2 VDD, near that setting at every corner.
- **Held benches saw the channel disabled.** The enable source starts low for the parked-start benches, so the operating point of the held circuit had every current off and the AC gain was 1e-15. The held benches start with en high.

## Redesign for corners and mismatch

The cells, the CMFB and the caps were redesigned around a tracking bias (heilo_gbias), whose unit current follows G. These failures were met on the way, in the held circuit at tt unless a corner is named.

- **No operating point at the bottom of the tuning range.** With the unit current equal to 80 mV times the replica's G, it fell to a few nA at vgate = VDD, and ngspice's gmin and source stepping both failed, leaving a transient-op state with the integrator nodes near 0 V. A floor sink of about 12 nA on the replica's A node keeps every cell alive there.
- **Copies in triode at the top of the range.** The cascode bias of heilo_gbias and of the first CMFB was one pfet_01v8_lvt of 1/8 at 0.1 uA, only 0.63 V below VDD, which left the p copies 0.14 to 0.2 V of Vsd at 350 nA. The follower loops of the CMFB halves then lost control of X, and the common mode sat 50 mV high at vgate = 2.94 V. The diodes are now three segments long (L = 24 um).
- **v1 pulled to ground at enable.** CMFB halves biased from the fixed 0.5 uA bias woke within a few us, while the cells, on tens of nA, woke after 100 us or more. The CMFB sinks pulled v1 to 0 V, the cells whose inputs sit on v1 stayed off, and v1 crawled back over more than 500 us. The halves now take the tracking unit current, so the CMFB and the cells wake together.
- **Slow wake-up of the cells.** The unit mirrors of each cell (L = 40 um) put about 36 pF on the ib node, which the unit current charges in hundreds of us at the bottom of the range. Unit devices of W = 4 um in 2 um fingers and L = 16 um cut that to about 7 pF.
- **Stuck common-mode states with a static sink.** Two attempts split each node sink into a large static part, biased from the unit current for matching, and a small fast part under the loop. Both had a second operating point (the nodes at 0 V, then 0.15 to 0.47 V low), because the static part kept sinking while the cells on those nodes stopped sourcing. The sinks are now all under the loop, and the operating point is unique from vgate = VDD to 2 VDD at the four corners.
- **Common mode 25 mV high from the node sinks.** The sinks were two-segment chains whose cascode took its gate from the diode node, leaving the chain 0.18 V, so the drain-side segment left saturation and the sinks took 10% less than the cells gave. A separate cascode bias (jc, a long diode at the unit current) gives the sinks 0.3 V.
- **Common mode 30 mV high from the reference copy.** The 6u reference into the diode node ran in one pfet_01v8_lvt of 8/21, whose cascode bias was set for 3u, so the copy sat in triode. It is two fingers wide.
- **v1 common-mode margin of 40 degrees at vgate = 2 VDD.** The second pole is the flipped-follower node of the CMFB halves. The v1 node's grounded units now sit behind 100 kOhm (a zero near 400 kHz), and the diode node carries 6u with the sinks at load/2, which halves the loop gain. The margin is 57 degrees on v1 and 87 degrees on vout at tt.
- **Low-end fit failed at ss_hot.** The range bench let the vtune = 0 run settle for 0.4 ms, while the corner there is 1 to 1.5 kHz and the filter's own decay takes 1/(zeta*w0), about 160 to 280 us. The fit took the start-up with it. The low end now settles for 1.2 ms.
- **Q of 0.96 at the low end from the fit alone.** Tones of 2 and 6 kHz against a 1.4 kHz corner put the fit where the cells' own poles dominate the phase; the held circuit gave Q 0.70 with tones of 1.25 and 2.5 kHz and 0.96 with 2 and 6 kHz. The range bench fits each end with tones near its corner.
- **Supply current of 77 uA at vtune = VDD.** The unit current followed G up to 350 nA. A smaller sink on node B of heilo_gbias makes its feedback device cut off above about 0.16 uA, which caps the unit current; 49.9 uA at tt. The cap raised the excess phase at the top of the range (Q 0.81 at ff_cold), which series resistors on the floating capacitors now cancel (0.76).

### Common-mode balance under mismatch (cm_match_mm), three attempts

Each attempt was measured with the offset bench's mismatch samples at tt (held circuit).
1. CMFB halves of 3u each with a 600 kOhm averager and a sense triode of W = 0.75 um on vgate: common mode of each node 18 to 20 mV at 1 sigma, v1 against vout 11.9 mV at 1 sigma, 49.8 mV worst of 30 samples. The error is the diode node's current mismatch (three halves of 3u) over three times the sense conductance, about 0.4 uS.
2. Diode node at 12u and 18u for v1 to recover phase margin: the loop gain fell with the ratio, and the systematic v1 error grew to 14 mV at vgate = VDD.
3. Halves of u each with a 1.2 MOhm averager, a sense triode of W = 3 um, and four grounded units per node so the diode node can run at 6u on both loops with 61 to 86 degrees: 10 mV per node and 5.4 mV between the loops at 1 sigma, 18.3 mV worst of 10 samples. The averager now limits the sense conductance (0.9 uS). The row stays open.
- **thd bench stopped at ff_cold in CI.** With 600 MOSFETs and the tone run at a 10 ns step, the thd bench at ff_cold took more than signoff's default 30 minutes while the other benches shared the 8 cores, so thd, spur and setting_6k had no figure there (CI run of commit 1f3d1fc). The thd and range benches now allow 60 minutes; the lasting fix is a shorter bench.

## Whole channel on the drawn core

These were met when the whole-channel benches first took the extraction of the drawn core (signoff sim at tt, with the core listed with its layout in the channel's configuration).

- **No operating point of the extracted channel.** Newton, gmin and source stepping all failed, and ngspice's fall-back, 10 us of transient, ended with v1 at 0.33 V, vout near 0 V and 248 uA of supply. A transient from that state returns to the working point within 300 us, so it was not a second operating point but an unsettled one. Taking every operating point from 0.3 ms of transient (ngspice's optran) gave the working point, but cost 12 s an analysis, four minutes a mismatch sample of the offset bench, and its DC sweep read 79.5 kOhm at the 3 kHz setting against 78.4 kOhm from converged points. The held benches now take one point from that transient, write every node of it as a nodeset of a fresh deck, and Newton converges from there in a few iterations for every later analysis; the transient stays as the fall-back. The stability deck, which runs one AC analysis, takes its point from the transient.
- **Common mode 90 mV high and transresistance of 115 kOhm at the 3 kHz setting.** The drawn X sinks of the cells were two fingers of 2 x sink um, where the schematic has 2 x sink fingers of 2 um, and the tracking bias's unit mirrors and follower A had the same fault. LVS merges parallel fingers, so it passed, but the models are binned by finger width: each X sink carried 0.77 uA against 0.64 uA in the schematic, the CMFB had to take the excess, and its error raised v1 and vout by 90 mV, which lowered gm_fb's overdrive. The layout now draws the schematic's fingers (W/nf) for every device. The extracted channel then gives 79.5 and 79.2 kOhm, v1 and vout within 0.4 mV of each other at 991 mV, and the 6 kHz setting at vgate = 1.7683 V against 1.7688 V on the schematic (offset bench at tt, no mismatch). The core grew from 280 x 250 um to about 121,000 um2.
- **A tone-matched start did not shorten the thd bench's clocked search.** The held setting's vtune lands the first clocked two-tone run about 6% above 6 kHz, so the search takes two clocked runs. Starting instead from a held fit at the clocked tones (4 and 10 kHz) landed 5.4% below (5676 Hz at tt): the tones account for only half of the difference, and the clocked run reads the rest. The search starts from the held setting again.
- **An enabled start did not shorten the range bench.** Starting the low-end run enabled, from a transient operating point with the clock stopped, and fitting after 0.5 ms gave 1.41 kHz and Q 0.72 at tt against 1.27 kHz and 0.67 after the 1.2 ms start-up, and a misfit of 0.2 at ss_hot: the doubler and the tracking bias still had to settle from the stopped clock. The low end keeps its 1.2 ms.
- **A fit that models the start-up transient did not shorten the range bench.** The low end waits 1.2 ms for the biquad to ring down before its 0.8 ms window. We fitted the two tones by least squares together with a decaying oscillation at the fit's own poles, found again from each new fit, which recovers a synthetic biquad exactly from a window that opens 0.05 ms after the tones. On the extracted channel at ss_hot (range bench, run of the tree of commit 6e91edf that kept the whole run) it read 937 Hz from 0.3 to 1.1 ms and 942 Hz from 0.4 to 1.2 ms against 952 Hz from the settled window, and a free pole in place of the fit's gave 948, 949 and 880 Hz for three windows. vgate and both common modes are settled by 0.3 ms there, so the ringing holds more than the biquad's two poles. The low end keeps its 1.2 ms.


## Common-mode loops at the crossings

- **v1 common-mode margin of 38.7 degrees at ff, 1.35 V, 70 C.** With the ff corner's low passives the v1 loop had only its four grounded units (7.6 pF per side behind 100 kOhm) and the wiring as capacitance, so it crossed at 39 to 128 kHz over the tuning range. At 70 C the flipped-follower poles of the CMFB halves, on the tracking unit current, are slower, and they took the phase: 43.5, 38.7 and 44.0 degrees at vtune = 0, the 6 kHz setting and vtune = VDD (cmloops bench, drawn core extracted). The stab bench ran only at the tuning ends at the locked corners, and the crossings had run this supply and temperature only with high passives, on the schematic. Longer lead resistors (200 kOhm) gave 45.9 degrees at the 6 kHz setting and 44.8 at vtune = VDD, because the loop then crossed higher. The fix moves part of C1 out of the floating units into grounded ones: C1 is eight floating units of 23.77 um and each v1 node has eight grounded units of 30.67 um, so the differential capacitance per side is unchanged (33.5 pF at tt) while the common mode sees 15.2 pF in place of 7.6 pF and the lead zero falls to about 105 kHz. The v1 loop then crosses at 15 to 85 kHz there with 78.6 degrees or more, and has 88.9 degrees or more at the four locked corners (cmloops bench). The grounded units add a small loss on v1 through their resistor, so Q at vtune = 0 fell from 0.654 to 0.648 at ss_cold (range bench).

## Model

- **The planted triode fault first joined the output mirrors.** Its eight added segments were drawn where a drain pin fell on the wire of heilo_gm's o2n output, so the chain's ninth segment hung on that output and xschem stopped with exit 10. The segments now sit clear of every other wire, and the netlist holds all sixteen in series from xp to xn. With the fault, the model bench at tt reads the model's corner 47.0% low (0.673 and 12.16 kHz against the transistors' 1.270 and 22.83 kHz), and lvs of the core fails (37 nfet_g5v0d10v5 in the layout against 61 in the schematic).
- **A check of the model at other tones than the transistors' read a false error.** The first records fitted the model at 0.7 and 1.4 times its own corner where the transistors' setting search fits at 4 and 10 kHz, and read the model's corner 15.6% low at the 3 kHz setting. At the same tones it reads 8.0% high. The fit of a response that is not second order depends on its tones, so every comparison with the transistors now uses theirs.
