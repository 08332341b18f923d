# Heilo

Heilo is the monitor-photodiode error channel of an optical transmitter's average-power-control loop, on SKY130 at transistor level. Two transimpedance stages turn the photodiode current and the setpoint current into voltages, and a fully differential gm-C biquad filters their difference into outp and outn. At DC, v(outp) - v(outn) = 80 kOhm × (Ipd - Iset). The corner is set between 3 and 6 kHz by the vtune pin, from one rail of 1.35 to 1.65 V over 0 to 70 C.

The triode transconductors need more gate overdrive than the rail gives, so a clocked bias doubler stacks VDD on vtune and lifts the triode gates to between VDD and 2 VDD while drawing no DC current from them (dynamic gate biasing).

```
 ipd  --> [heilo_tia] -- vtp --+
                               +--> [gm_in] ==> v1 ==> [gm_fwd] ==> vout ==> outp, outn
 iset --> [heilo_tia] -- vtn --+                ^ ^        |           |
             ^ ref                              | +--------+ damping   |
       [heilo_servo]                            +------- [gm_fb] <-----+

 clk --> [heilo_clkgen] --> [heilo_doubler] <-- vtune     vgate = VDD + vtune to every gm cell
 [heilo_bias] currents and vcm     [heilo_gbias] unit current that follows G
 [heilo_cmfb] on v1 and vout       [heilo_caps] C1 and C2
```

Every cell current of the filter is a multiple of one unit current, which heilo_gbias sets as 80 mV across a replica of the cells' triode (with a floor of about 12 nA and a ceiling near 0.16 uA). The unit therefore follows G, so the 3 kHz setting carries half the bias current of the 6 kHz one, and with it half the mismatch current that the triode's small G refers to the input. Each CMFB is a replica of the cells' input side: copies follow each node and vcm, a 1.2 MOhm res_high_po averager takes the mean of the two node copies without rectifying the full swing, and one triode on vgate senses that mean against the vcm copy. The floating integrator capacitors sit behind small series resistors whose zero cancels the cells' excess phase at the top of the tuning range. Part of C1 sits in grounded units on v1 behind 100 kOhm, which give the v1 common-mode loop twice the capacitance that the floating capacitors alone would leave it, and a lead zero near 105 kHz.

| Pin | Use |
|---|---|
| vdd, vss | supply, 1.35 to 1.65 V |
| en | active high; low turns every current off, stops the clock and parks vgate and the filter nodes |
| clk | 500 kHz, CMOS levels |
| vtune | 0 to VDD, sets the corner |
| ipd, iset | 0.1 to 5 uA drawn out of the pin |
| outp, outn | differential output, up to 1 pF each |
| vgate | probe of the triode gate bias |

## Results

These figures are from the CI run (`bash .ci/run` on a clean clone) of commit ad688f2, which took 73 minutes on 8 cores and 487 CPU-minutes (user and system time of make test, as CI prints it), with nothing else running. Its specification check took 3745 s and its faults check 585 s. Every whole-channel row takes the drawn core's extraction (Magic, wiring capacitance) with the other blocks' schematics and estimated wire loads between them. Noise is a .noise estimate on the held circuit, and the mismatch rows of the offset bench run on the held circuit at tt with the clock stopped, so the doubler's ripple and its own mismatch are left out of them. The common-mode loop rows of the cmloops bench run on the held circuit too, at vtune = 0, the 6 kHz setting and vtune = VDD, and cmfb_pm_ff_hot_lv at ff with its low passives, 1.35 V and 70 C. signoff/heilo.toml ended in SIGNOFF OPEN, every failed row being on the pending list, and signoff/core.toml in SIGNOFF PASS. The table is printed by `tclsh tcl/results.tcl build/signoff/heilo/report.json` from that run.

| Row | Worst figure, limit and corner | Status |
|---|---|---|
| fc_low | 1.70946 kHz (at most 3) at ff_cold; 4 values from 0.87136 to 1.7095 | met |
| fc_high | 14.7324 kHz (at least 6) at ss_hot; 4 values from 14.732 to 32.678 | met |
| q_low | 0.648383 (at least 0.6363, at most 0.7777) at ss_cold; 4 values from 0.64838 to 0.66596 | met |
| q_high | 0.767284 (at least 0.6363, at most 0.7777) at ff_cold; 4 values from 0.71929 to 0.76728 | met |
| thd | -56.4679 dB (at most -36) at ss_cold; 4 values from -60.97 to -56.468 | met |
| spur | -119.217 dBc (at most -60) at tt; 4 values from -124.49 to -119.22 | met |
| noise | 105.347 uV (at most 200) at ff_cold; 4 values from 91.223 to 105.35 | met |
| offset | -0.3221955 uA (at least -0.4, at most 0.4) at tt, 3sigma of 30 samples; 2 values from -0.3222 to 0.26325 | met |
| settle | 103.245 us (at most 300) at ff_cold; 8 values from 85.568 to 103.25 | met |
| iq | 43.89118 uA (at most 60) at tt | met |
| rt_typ | 79.29539 kOhm (at least 76, at most 84) at tt; 2 values from 79.295 to 79.379 | met |
| rt_corners | 68.07777 kOhm (at least 60, at most 100) at ff_cold; 8 values from 68.078 to 90.773 | met |
| tia_pm | 74.4493 deg (at least 60) at ff_cold; 32 values from 74.449 to 113.01 | met |
| servo_pm | 63.4088 deg (at least 45) at ff_cold; 16 values from 63.409 to 70.495 | met |
| cmfb_pm | 83.22201 deg (at least 45) at ff_cold; 16 values from 83.222 to 106.15 | met |
| startup | 10 us (at most 20) at ff_cold; 8 values from 2.5182 to 10 | met |
| model_fc | 0.476495 % (at most 5) at ss_cold; 4 values from 0.302 to 0.4765 | met |
| gm_x_typ | 386.561 mV (at least 380, at most 420) at tt | met |
| gm_sink_margin | 89.55718 mV (at least 0) at ss_cold; 4 values from 89.557 to 301.29 | met |
| node_g_v1 | 1.470901 nS (at most 12) at ff_cold; 4 values from 1.0956 to 1.4709 | met |
| node_g_vout | 0.3891303 nS (at most 40) at ff_cold; 4 values from 0.29007 to 0.38913 | met |
| cm_match | 2.20153 mV (at most 10) at ss_cold; 8 values from 0.22295 to 2.2015 | met |
| setting_6k | 6.04315 kHz (at least 5.94, at most 6.06) at tt; 4 values from 5.9967 to 6.0431 | met |
| cmfb_pm_settings | 83.2232 deg (at least 45) at ff_cold; 24 values from 83.223 to 109.08 | met |
| cmfb_pm_ff_hot_lv | 78.5964 deg (at least 45) at ff_cold temp=70 vdd=1.35; 6 values from 78.596 to 92.404 | met |
| rt_mm_3k | 70.9993 kOhm (at least 76, at most 84) at tt sample 29; 30 values from 70.999 to 85.111, 6 outside | missed (pending) |
| rt_mm_6k | 75.291 kOhm (at least 76, at most 84) at tt sample 29; 30 values from 75.291 to 82.738, 1 outside | missed (pending) |
| cm_match_mm | 19.3757 mV (at most 10) at tt sample 4; 60 values from 0.13967 to 19.376, 14 outside | missed (pending) |
| thd_mm | -52.1046 dB (at most -36) at tt sample 1; 10 values from -59.829 to -52.105 | met |
| spur_mm | -102.388 dBc (at most -60) at tt sample 1; 10 values from -110.58 to -102.39 | met |

The triode overdrive vgate - Vx - Vth at the held settings is 191 to 243 mV at 3 kHz and 406 to 459 mV at 6 kHz over the 30 samples at tt (offset bench in the same CI run, figures overdrive_3k_mv and overdrive_6k_mv).

The rows that are unmet, and the parts not built yet, are listed with their reasons in signoff/pending, which CI prints. The crossings outside the locked corners are in doc/crossings.md, where Q at vtune = VDD reached 0.814 at ff, 1.35 V, 70 C with high passives (0.802 on commit 7ec7935, range bench through make crossings), and the step study of the clocked benches is in doc/convergence.md.

## Model

model/heilo.va is a Verilog-A model of the whole channel between the pins of heilo, for system simulation in place of the transistors. OpenVAF compiles it and ngspice loads it through OSDI (`pre_osdi heilo.osdi`, instance names starting with N). It holds the transresistance front with its TIA pole, the biquad as its state equations, the cells' current law with its cubic term, each cell's excess phase as a lag of its input, the floating capacitors behind their series resistors, the node conductances and the nodes' common modes, vgate from a straight law in vtune with the doubler's ripple as a sine at the clock, the cells' white and flicker noise referred to their inputs, and enable as a smooth switch of the currents, the doubler and the parked nodes. It uses no event or delay function.

The model bench (benches/model.tcl, row model_fc) takes every parameter fresh at the corner that signoff sets, from short runs of the blocks: G of heilo_gm against vgate and its cubic term from a DC sweep, the node conductances and excess phase from .ac runs, the cells' noise from .noise, C and series R from an .ac of heilo_caps, R_F and the TIA pole from heilo_front, and vgate, its ripple and the nodes' common modes from a clocked run of the drawn core with both CMFB cells and the capacitors. It then fits the model's corner at both tuning ends at the range bench's tones, fits the whole channel on transistors at the same tones with its clock held and vgate at the core run's level, and prints the larger error. The clock leaves the corner unchanged there: a held two-tone transient reads the range bench's clocked corner within 0.03% (doc/cpu.md). The parameter runs take about 4 minutes of CPU, the held transistors half a minute and the model a second. The planted fault triode_segments draws the triode of heilo_gm in sixteen segments in place of eight, which the model follows while the whole-channel benches simulate the drawn core, so it must fail model_fc.

| Corner | Model corner, vtune = 0 / VDD (kHz) | Held transistors (kHz) | Error, worst end |
|---|---|---|---|
| tt | 1.2675 / 22.595 | 1.2697 / 22.679 | 0.37% |
| ss_cold | 0.8794 / 20.456 | 0.8836 / 20.523 | 0.48% |
| ss_hot | 0.9501 / 14.688 | 0.9524 / 14.732 | 0.30% |
| ff_cold | 1.7142 / 32.559 | 1.7152 / 32.686 | 0.39% |

These are from the model bench in the CI run of commit ad688f2. Against the range bench's clocked corners in the same run the errors are 0.40, 0.92, 0.74 and 0.37%, larger at the low end, where the range bench's transient fit reads the corner low (doc/cpu.md). In the faults check of the CI run of commit ad688f2, the planted fault triode_segments reads the model's corner at tt at 0.665 and 11.99 kHz, 47.6% from the transistors, and model_fc fails at every corner (46.8 to 48.0%). `make records` runs the model alone at every corner for the whole tuning curve and the linearity at 1 kHz, and checks three of their points on the transistors at tt (doc/records.md).

## Layout

The core is drawn as one cell, heilo_core, by layout/heilo_core.tcl, which places the kit's generated devices in Magic and draws its own wires. Every device size of the core is in the tables at the top of the script, so a change of width, finger count or segment count is one edit, and the core widens to its widest row.

![heilo_core](doc/heilo_core.png)

- The clock generator and doubler sit at the bottom in their own tap ring. vgate leaves them upward on the core's axis between grounded metal4 shields.
- Two rows above them hold the 32 triode segments of the three cells and of the bias replica (A to D), as ABCDDCBA and DCBAABCD from the axis outward on both sides, with a dummy at each end. Every chain has its centroid on the axis, and each row's vgate track runs between two grounded tracks.
- The tracking bias takes the next three rows. Each cell then takes four: followers and X sinks, bias sinks, follower sources, and the flipped-follower and output mirrors. A cell's p half is on the left, its n half mirrored on the right, and its shared bias devices sit on the axis.
- Nets are joined on metal3 tracks over each row and metal4 links between the rows. The supplies run on metal1 rails over tap strips between the rows and on metal4 buses at both edges.
- Every device is drawn in the schematic's fingers (W/nf). The models are binned by finger width, and LVS merges parallel fingers, so a mirror drawn in wider fingers than its reference passes LVS with a wrong ratio: the cells' X sinks, drawn so at first, carried a fifth more current in the extraction. The planted fault layout_fingers puts that back and must fail rt_typ.
- The X sinks' eight fingers of 2 um at L = 8 um set the width of the cell rows: the core is 448 x 270 um (120,904 um2, from its GDS at commit aabf57f), where it was 280 x 250 um with the wider fingers.

signoff/core.toml checks the drawn core alone against spice/heilo_core.spice and the leaf netlists of heilo_gm, heilo_gbias, heilo_clkgen and heilo_doubler, and signoff/heilo.toml checks it again as one of its cells. Its row g_ratio is the G of gm_fb against that of gm_fwd in the extracted core, with the clock held, ib at the 0.5 uA that heilo_bias gives it, and vgate at 1.5 VDD, over 30 mismatch samples at tt. Q follows the square root of that ratio. The figures below are from the same CI run of commit e0346e5, where it ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, KLayout and Magic full rules | no violation |
| LVS, netgen | 341 devices and 16 ports match |
| pex | 8798 fF of wiring capacitance |
| Size | 448 x 270 um (120,904 um2) |
| g_ratio, within 2% | -0.93 to 0.89% over 30 samples |
| Fault layout_segment (one triode segment of gm_fb drawn 6.5 um long) | caught by lvs |
| Fault layout_fingers (the cells' X sinks in two wide fingers), in signoff/heilo.toml | caught by rt_typ |

## Use

```
make        # netlist every leaf schematic, draw the core and print the typical results table
make test   # the measurement code's tests, then signoff run on each configuration in signoff/
make sim BENCH=range CORNER=tt
make budget # each device's share of the offset and the noise at tt, into doc/budget.md
make convergence  # the doubler and thd benches at ss_cold at several time steps, into doc/convergence.md
make crossings    # the short block benches, range and thd at the crossings, into doc/crossings.md
make crossings JOBS=6      # six crossings side by side, one core each (JOBS defaults to 2)
make crossings CROSSINGS=ss_cold_hv_rclow CROSSING_BENCHES=gmdc JOBS=1   # a trial on part of the set
make crossings CROSSINGS_REUSE=1   # rewrite doc/crossings.md from the finished runs under build/crossings
make layout # draw the core into build/layout/heilo_core.gds
make layout-png # and its picture, doc/heilo_core.png
make records  # the model's tuning curve and linearity at every corner, into doc/records.md
make plots  # the datasheet's curves into doc/, from runs at tt and the model's records
make plots PLOTS=noise,vgate PLOTS_REUSE=1   # some of them, from the finished runs under build/plots_BENCH
```

The tone runs of the clocked benches take a largest time step of 20 ns, and the doubler bench 10 ns, from the convergence study in doc/convergence.md (make convergence on commit 70ee4ef at ss_cold: THD within 0.01 dB and spur within 0.4 dB of 5 ns, ripple within 5% of 1 ns). The two-tone fits and the settling run take 50 ns, where the corner, Q and settling time agree with 20 ns within 0.2% (doc/cpu.md). HEILO_STEP (in seconds) and HEILO_OPTIONS (.option words) override the tone runs' step and add options for that study alone. make convergence and make crossings run outside CI, through an overlay configuration under build/ that includes signoff/heilo.toml and adds the doubler copies or the crossing corners; the study runs its three thd steps side by side, and make crossings runs JOBS crossings at once, one core each.

The datasheet is doc/datasheet.md. make plots draws its curves, also outside CI. It runs the noise, settle and pump benches at tt through signoff sim, JOBS at a time (2 by default), takes the noise density, the settling transient and the doubler's start-up from the raw files that they leave in their run folders, and runs the gnuplot scripts in doc/plots on them. The model's tuning and linearity curves are drawn when build/records holds their records at all four corners, and PLOTS=tuning or PLOTS=linearity fails without them. Each picture names the run that made it. `tclsh tcl/results.tcl --datasheet build/signoff/heilo/report.json` prints the datasheet's results table, with the netlist of each row.

Every bench of the whole channel lists heilo_core, which signoff/heilo.toml gives with its layout, so signoff simulates the drawn core's extraction there, with the other blocks' schematics and estimated wire loads between them. The held benches take their first operating point from 0.3 ms of transient, since Newton finds none from ngspice's own start in the extracted channel, and every later one by Newton from that point's nodesets. The budget, its mismatch draws and the offset_schematic bench take the schematic core instead, whose devices keep their names.

Each leaf cell is an xschem schematic, cells/NAME/NAME.sch with its symbol, and is edited in xschem. `make netlist` writes build/netlist/NAME.spice from it and fails on any non-zero xschem exit, a missing netlist or a missing symbol. The levels above them are SPICE in spice/. The benches are in benches/, and the measurement code they share is in tcl/.

The typical table comes from `signoff sim signoff/heilo.toml $(BENCHES) --corner tt --out build/table`, with the benches listed in BENCHES in the Makefile, and make prints the build/table/spec/table.md that it writes. The offset bench runs its 30 mismatch samples there too, and the thd_mm bench its 10. signoff sim exits 1 both when a row is missed and when a bench fails to run, and 2 when it cannot read the configuration or does not know a bench. make tells the first two apart by the table's Status column, where the rows of a bench that crashed or printed nothing read "not measured". Every bench of the table has at least one row, so a crash always shows there.

GNU make exits 0 or 2. On a failure it prints the reason and the failed step's own status (`Error 1`).

| Command | Exit 0 | Exit 2 |
|---|---|---|
| `make` | every leaf was netlisted, and every bench of the table ran at tt and gave its figures. Rows marked missed are not met at tt, and the open ones stand in signoff/pending. | a netlist failed, a bench crashed or gave no figures, signoff sim wrote no table, or it failed with no row missed (an unreadable configuration, for example) |
| `make test` | every Tcl test passed or is a listed known miss, and every `signoff run` ended in SIGNOFF PASS or SIGNOFF OPEN (everything that failed is pending) | a netlist or a Tcl test failed, or a `signoff run` ended in SIGNOFF FAIL or SIGNOFF ERROR |
| `make sim` | every row of the bench that gates is met at that corner (a stretch row gates nothing) | a netlist failed, a row was missed (`Error 1`), the bench failed to run (`Error 1`, its rows not measured), or the configuration or bench name is wrong (`Error 2`) |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| xschem | netlists the leaf cells |
| tclsh 8.6 with tcllib and tcltest | scripts, benches and tests |
| Magic, netgen, KLayout | draw the core and check it (DRC, LVS and extraction through signoff) |
| GNU make | drives the build |
| OpenVAF | compiles the Verilog-A model for ngspice's OSDI |
| gnuplot (Debian's gnuplot-nox) | draws the datasheet's curves; make plots installs it when it is missing |

The SKY130 kit is expected under $PDK_ROOT (sky130A). `.ci/run` installs the Debian packages it needs, checks that the other tools are on the PATH and runs `make test`.
