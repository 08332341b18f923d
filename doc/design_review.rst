Design review
=============

The plan was reviewed before design work started. Concrete cases were worked through it by hand against the kit's model files, and only faults that could be shown were kept. The plan was fixed before the cells were designed. A second reading of the plan and the specification later added cases C1 to C4, reading the first cut back against its benches added C5 to C10, the second review of the revised plan gave R13 to R17, and a review of the redesign (tracking bias, averaging replica CMFB) gave D1 to D8. A study of Q at the top of the tuning range on the drawn core gave Q1, and a margin study of the common-mode loops at the crossings gave S1. Each row names the test or run that covers it. Rows whose part comes later stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.35 V, a common mode of VDD - 0.55 V puts the follower sources (X) at 0.17 V, swinging to 0.09 V. The X sinks leave saturation, gm_fb alone gives -23 to -36 dB of THD, and the sinks' conductance lifts the low corner to 4 to 5.6 kHz.
     - blocker
     - vcm = VDD - 0.5 V, so X is 0.40 V at tt and 0.22 V at ss_cold. X sinks at a Vdsat of 0.12 V or less. Low-threshold p-channel feedback and mirrors.
     - Rows gm_x_typ and gm_sink_margin (gmdc bench, every corner); thd and fc_low at ss_cold.
   * - R2
     - At vtune = VDD the corner is 11 to 23 kHz and the TIA pole 77 to 134 kHz. A second-order fit of the whole channel reads f0 9 to 10% low and Q up to 0.86, and moves the corner by -6 to +5%.
     - major
     - f0 and Q are fitted to (outp - outn)/(vtp - vtn) from the same transient, so the TIA response divides out.
     - range bench; Tcl test fit-real-pole-divided-out.
   * - R3
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise of the triode reads low (a false pass) or nan.
     - major
     - The noise bench lists every 5 V device's contribution and fails on a negative or nan one. Where that happens, the triode's thermal noise is taken as 4kT R_on at its cell's input, and the report says so.
     - noise bench at every corner.
   * - R4
     - At vtune = 0 the overdrive is 0.13 to 0.25 V and gm 0.36 to 0.53 uS. Plain mirrors load v1 with about 130 nS, so Q falls to 0.50 to 0.55, and a model with Q = 0.707 misses model_fc.
     - major
     - Cascoded p-mirror outputs and CMFB sinks, for 25 MOhm or more per side on v1 and vout. The node conductance is measured and carried in the model.
     - Rows node_g_v1 and node_g_vout (nodes bench); q_low at every corner; the model carries g1 and g2 from its own .ac of the cells and CMFB copies (row model_fc).
   * - R5
     - At vtune = 0, X follows its cell's input common mode, so 10 mV between the common modes of v1 and vout moves Q by 2.4 to 4.3%. Identical CMFB cells on nodes with four branches and one leave that much.
     - major
     - Each CMFB sinks its own node's DC current and senses with 10 uS or more from a fixed bias. The range bench prints both common modes.
     - Row cm_match (range bench, both tuning ends).
   * - R6
     - The settle run has only DC inputs, so it cannot check the 6 kHz setting to 2%, and the check asked of it could never pass.
     - major
     - The search's last two-tone run, within 1% of 6 kHz, is the check, and the main run reuses its vtune.
     - Row setting_6k (thd bench); Tcl tests search-tuning-law and search-out-of-range.
   * - R7
     - nfet_g5v0d10v5 and nfet_01v8 bins end at L = 20.2 um, so a W/L of 1/60 triode has no model as one device. A planted fault that doubles a 12.6 um segment crashes ngspice, which is no catch.
     - minor
     - Every long device is a chain of segments of 8 um or less. The planted triode fault doubles the segment count.
     - The netlists; fault triode_segments, which doubles the segment count at 7.25 um.
   * - R8
     - When en falls, vgate stays at up to 3.3 V on its hold capacitor and the outputs float, so the settle bench starts from an undefined state.
     - minor
     - en reaches the doubler, which parks vgate through a 5 V device, and the CMFB cells, which park the integrator nodes. The settle bench starts parked and enables twice.
     - settle bench, second enable edge; pump bench.
   * - R9
     - Offset is bias-current mismatch over G. At the 3 kHz end the filter alone gives 0.66 uA at 3 sigma against 0.4 uA. Measured at vtune = VDD, where G is three times larger, the row would pass falsely at 0.11 uA.
     - blocker
     - Offset is measured at the 3 kHz setting. Bias current per branch about twice the peak signal current, and stated bias-device areas.
     - offset bench at the 3 kHz setting.
   * - R10
     - Flicker noise of the cells' bias devices was not budgeted: about 130 uV at tt and 185 uV at ff_cold with 50 um2 of gate, and 250 uV with natural 11 um2 devices.
     - major
     - Flicker is in the noise budget, with 50 um2 of gate or more on p-channel bias devices and 200 um2 on the CMFB's n-channel sinks.
     - noise bench at every corner, with the cells' share (stretch row noise_cells).
   * - R11
     - Each 6 kHz search repeats both tuning-end transients, the vtune = 0 run needs about 2.3 ms, and every run pays the kit load. The total is 150 to 170 CPU-minutes, not 95.
     - minor
     - Searches start from the tuning law, a command bench keeps one ngspice session, and noise and offset search by AC on the held circuit.
     - CI time, recorded with each landing.
   * - R12
     - Cells at -40 dB and TIAs at -46 dB add coherently to -36.5 dB, and a full-scale biquad step needs w0 t = 6.6 (175 us) against a 150 us line.
     - minor
     - Cells -46 dB, TIAs -50 dB. Settling lines of bias 20, doubler 60, common mode 40 and biquad 180 us.
     - thd and settle rows.
   * - C1
     - No bench takes the rows on the extracted core. A clock wire coupling 17 fF more to outp than to outn puts 0.2 mV at 500 kHz on the output, the whole spur limit, and the schematic with estimated wire loads cannot show it. Corner, Q, THD and settling have the same gap.
     - major
     - The channel's configuration lists the drawn core with its layout, so every whole-channel bench (range, thd, settle, noise, offset, gain, iq, stab, thd_mm) simulates the core's extraction, with the other blocks' schematics and estimated wire loads, at all four corners and to the same limits. Simulating it found the finger-width fault of the drawn X sinks (design failures, whole channel on the drawn core).
     - Every whole-channel row in CI; planted fault layout_fingers (the cells' X sinks drawn in wide fingers again) on rt_typ.
   * - C2
     - A settle run of 0.6 ms holds an enabled period shorter than 300 us, and its final value is taken from that period's end, so a slow tail passes.
     - major
     - Each enabled period lasts 1.2 ms. The final value is the mean of the last 100 us, and the bench fails if the output still drifts there.
     - settle bench; Tcl tests settle-never-settles and drift-slope.
   * - C3
     - The THD drive keeps Ipd + Iset constant, so the servo has nothing to correct. With a slow servo, a tone on ipd alone moves gm_in's common mode and gives a second harmonic near -30 dB.
     - major
     - The tone is on ipd with iset steady. Only what 0.1 to 5 uA cannot give is added in antiphase on iset.
     - thd bench (figures ipd_tone_ua and iset_tone_ua).
   * - C4
     - The TIA's output device carries its bias plus the photocurrent, so at 0.1 uA its pole is lower and a loop with 65 degrees at 2.5 uA keeps only about 50.
     - major
     - tia_pm and servo_pm are taken with ipd and iset at 0.1 and 5 uA, in all four combinations, and the worst is judged.
     - stab bench.
   * - C5
     - A leaf schematic edited in xschem was overwritten at the next ``make netlist``, which rewrote every .sch from its Tcl source before netlisting, and CI failed any schematic that differed from that source. An edit made in xschem could never reach a simulation.
     - major
     - Each cells/NAME/NAME.sch is its own source, edited in xschem. The generator and the Tcl sources are removed, and CI no longer regenerates and compares. Netlisting fails on any non-zero xschem exit, a missing netlist, a netlist without its .subckt, or a missing symbol.
     - ``make netlist`` in CI, ahead of every bench.
   * - C6
     - signoff sim exits 1 both for a missed row and for a bench that crashed. The typical table passed that status on, so ``make`` failed on the first cut (noise missed at tt) exactly as it would for a crash, and the two could not be told apart.
     - minor
     - The Makefile calls signoff sim and signoff run directly. ``make`` fails when a bench gives no figures (its rows read not measured) or no table is written, and shows missed rows in the table without failing. The README gives the exit status of make, make test and make sim.
     - ``make`` at tt; every bench of the table has a row, so a crash shows as not measured.
   * - C7
     - The spur was read only at k x 500 kHz. Ripple on vgate modulates G, so the 2 kHz tone appears as sidebands at k x 500 kHz +- n x 2 kHz, and a spur sitting in a sideband was never measured.
     - major
     - The spur is the largest of the 28 lines k x 500 kHz +- n x 2 kHz (k = 1 to 4, n = 0 to 3) against the 200 mV full scale. The bench checks that its 0.3 to 2.3 ms window holds whole periods of every line (1000 k +- 4 n) and prints the frequency of the largest as spur_khz.
     - Row spur (thd bench); Tcl tests spur-mixing-product, spur-largest-both-orders, spur-whole-periods.
   * - C8
     - The 10 MOhm across the setpoint source draws ref/10 MOhm (80 to 98 nA) out of the iset pin, which the offset bench read as -6 to -8 mV of standing output offset. At tt the iset pin gives 2.589 uA for a 2.5 uA source.
     - major
     - The resistor stays, since a real setpoint source can have it. A 0 V source in series with each input pin measures the currents that leave ipd and iset, and the offset is referred to them: their difference times the held transresistance is taken off the output. The pin currents are printed.
     - Row offset (offset bench, 30 samples at tt), figures ipd_pin_ua and iset_pin_ua; Tcl tests offset-pin-leak, offset-known-answer, offset-transresistance-from-pins.
   * - C9
     - The offset bench's held transresistance spreads from 68.4 to 84.5 kOhm over its 30 mismatch samples at tt (``signoff sim signoff/heilo.toml offset --corner tt``, commit f86df13), and no row held the transresistance or the common-mode match under mismatch.
     - major
     - The offset bench also finds the 6 kHz held setting and takes the transresistance there, and prints the common modes of v1 and vout at both settings. Rows rt_mm_3k and rt_mm_6k (76 to 84 kOhm) and cm_match_mm (at most 10 mV) hold every sample.
     - Rows rt_mm_3k, rt_mm_6k and cm_match_mm (offset bench, 30 samples at tt), pending until the mismatch is closed.
   * - C10
     - The doubler bench loaded vgate with twelve gates of L = 6.3 um, while the cells have four triode segments of 3.7 um each, so its ripple and settling were for a load that no longer existed and would not follow a redesign.
     - minor
     - Each doubler drives the three heilo_gm cells themselves, biased from heilo_bias as in the channel, with their triode gates on vgate, inputs at vcm and outputs held at vcm.
     - Row vgate_ripple (pump bench).
   * - R13
     - Replica CMFB with a triode from each output's X node to vcm's X node. Summing all four p-side currents gives no common-mode gain, and a g5v0d10v5 triode on a fixed gate pinches off at the full swing and rectifies about 27 mV of common mode.
     - blocker
     - The CMFB is three copies of the cell's input side (p, n and vcm). A linear res_high_po averager takes the mean of the p and n X nodes, one triode on vgate senses it against the vcm copy, and only the p and n currents less twice the vcm current (three times the sense current) drive the node sinks. The swing never crosses the triode.
     - Rows cmfb_pm (stab, both ends, every corner), cm_match (range), cm_match_mm (offset, 30 samples), settle; thd at every corner.
   * - R14
     - A 0.8 kHz floor at vtune = 0 with a 40 nS node-loss rule gives Q = 0.63 at ss_hot.
     - major
     - The node_g_v1 row is 12 nS. The range bench fits the vtune = 0 end with tones of 1.25 and 2.5 kHz after 1.2 ms, and the low end lies at 0.68 to 1.8 kHz over the corners (held fit).
     - Rows node_g_v1 (12 nS, nodes bench) and q_low (range, every corner).
   * - R15
     - Offset budget: the p mirrors would need 2,000 um2 each at 0.4 uA, the flipped-follower loop would then cross near 33 kHz and Q would rise to 0.9.
     - blocker
     - A bias that follows G (heilo_gbias: 80 mV across a replica triode, with a 12 nA floor and a ceiling near 0.16 uA) sets every cell current, so the 3 kHz setting carries half the mismatch current of the 6 kHz one. The per-device budget comes first (make budget). Series resistors on the floating capacitors cancel the cells' excess phase at the top of the range.
     - make budget; row offset (30 samples at tt); q_high at ff_cold.
   * - R16
     - Once the core is drawn, a patch to the heilo_gm schematic never reaches the whole-channel benches, so the model-moving fault reads as not caught.
     - major
     - The fault is declared on model_fc, which takes G from heilo_gm runs, and lvs of the core trips as well.
     - Fault triode_segments (sixteen segments of 7.25 um in heilo_gm), declared on model_fc. On a patched copy, lvs of the core fails with 37 nfet_g5v0d10v5 in the layout against 61 in the schematic (signoff run signoff/core.toml --only lvs).
   * - R17
     - Grounded C1 and C2 would need 120,000 um2 of MIM; with floating capacitors the common-mode pole is only the node's own 1.9 pF.
     - minor
     - Floating capacitors stay. Each v1 node has eight grounded units (15.2 pF, part of C1) behind 100 kOhm of res_high_po as a lead, each vout node four behind 50 kOhm, and the v1 CMFB's sinks run at half the diode ratio.
     - Row cmfb_pm at every corner (55.7 degrees at ff_cold, stab bench).
   * - D1
     - On the redesign's own figures the offset is 0.137 uA at 1 sigma, 0.41 uA at 3 sigma, with the CMFB node sinks carrying 0.09 uA of it.
     - major
     - The node sinks are two-segment chains of L = 16 um, and the CMFB halves run at a third of their former current.
     - Row offset, 30 samples at tt.
   * - D2
     - Common-mode error under mismatch: about 19 mV per loop at the 6 kHz setting, so cm_match and Q at the 3 kHz end fail with mismatch.
     - major
     - Three attempts are recorded in the design failures. The third (halves at u, sense triode of W = 3 um, four grounded units per node) brings the error to about 10 mV per loop and 5.4 mV between the loops at 1 sigma, still above the row.
     - Rows cm_match_mm, rt_mm_3k and rt_mm_6k (offset bench, 30 samples at tt), pending.
   * - D3
     - The capacitor ratio alone gives Q = 0.67; the 0.71 measured is excess-phase enhancement from the cells' internal poles.
     - major
     - Series res_high_po on the floating capacitors (17 kOhm on C1, 7 kOhm on C2 per side) give a zero that cancels the excess phase at the top of the range, and C1 was re-sized to centre Q between the ends (held fits 0.66 to 0.68 low, 0.72 to 0.77 high).
     - Rows q_low and q_high (range, every corner).
   * - D4
     - Supply current at vtune = VDD: u reaches 350 nA and the channel draws 77 uA at tt.
     - major
     - A ceiling on the unit current (node B's sink in heilo_gbias) caps u near 0.16 uA; 49.9 uA at tt.
     - Row iq at tt.
   * - D5
     - The averager is a fixed resistance, so its current does not track u and it rectifies at full swing near vtune = 0.
     - minor
     - The averager is 1.2 MOhm and the halves carry u each. The range bench uses 0.25 uA tones, and THD is taken at the 6 kHz setting, where the averager stays linear.
     - Rows thd and thd_mm.
   * - D6
     - Parking the nodes at VDD contradicts the plan's park-near-vcm rule; the vout loop needs 41 to 45 us to settle from VDD.
     - minor
     - vcm itself sits at VDD while the bias is off, so the nodes park there and slew down at enable. Settling from enable is 96 us at tt.
     - Row settle at every corner.
   * - D7
     - heilo_core's ports and the doubler bench's load were not updated: the CMFB sense triodes also sit on vgate.
     - minor
     - heilo_core takes vcm and ib and gives the two CMFB unit currents. The doubler bench loads vgate with the three cells, the replica and both CMFB cells.
     - pump bench (row vgate_ripple).
   * - D8
     - The triode W/L is 0.9 times the first cut's, outside the plan's 0.6 to 0.85 (it is now 1.03 times, W = 1.7 um over 58 um).
     - minor
     - Kept because the vtune = 0 corner must stay above the 0.8 kHz floor at ss_cold (0.68 kHz held fit at W = 1.7 um) while staying under 3 kHz at ff_cold (1.8 kHz).
     - Row fc_low at every corner; the floor is noted, not a row.
   * - Q1
     - The range bench fits Q at 4 and 12 kHz, well below the top corner (23 to 33 kHz at tt and ff_cold). The cells' excess phase then reads only in part as Q, so the fit gives 0.770 at ff_cold where the held channel's own pole pair has Q = 0.853, and at ff_hot_lv_rchigh, where the corner falls to 16 kHz, the fit reads 0.814.
     - major
     - None yet. The flipped-follower loop crosses at 3 to 4 times the top corner, where the plan asks for 30 times. A faster loop with C2/C1 brought back toward 2 is the fix, and longer series resistors on C2 alone would bring the crossing to an estimated 0.768. Open as q_pole_high and crossing_q_high.
     - qheld and qparts benches through tcl/qstudy.tcl (Crossings, section on Q at vtune = VDD); row q_high.
   * - S1
     - At ff, 1.35 V, 70 C with low passives, the v1 common-mode loop had 38.7 degrees at the 6 kHz setting.
     - major
     - Part of C1 moved from floating into grounded units on v1, doubling the loop's capacitance.
     - Rows cmfb_pm_settings and cmfb_pm_ff_hot_lv (cmloops bench).
