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
 [heilo_bias] currents and vcm     [heilo_cmfb] on v1 and vout     [heilo_caps] C1 and C2
```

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

Every row of the specification and the project's own rows, at the worst corner (tt, ss_cold, ss_hot, ff_cold), from `signoff run signoff/heilo.toml` in the CI run (`bash .ci/run` on a clean clone) of commit e0206b9, which took 20 minutes on 8 cores. The rows from gm_x_typ down are the project's own. All figures are from the schematics with estimated wire loads; the core is not drawn yet. Noise is a .noise estimate on the held circuit.

| Row | What | Limit | Worst | Corner | Status |
|---|---|---|---|---|---|
| fc_low | corner at vtune = 0 | at most 3 kHz | 3.58 kHz | ff_cold | missed (pending) |
| fc_high | corner at vtune = VDD | at least 6 kHz | 12.6 kHz | ss_hot | met |
| q_low | Q at vtune = 0 | 0.636 to 0.778 | 0.674 | ss_hot | met |
| q_high | Q at vtune = VDD | 0.636 to 0.778 | 0.727 | ss_hot | met |
| thd | THD, 200 mV peak, 2 kHz, 6 kHz setting | at most -36 dB | -54.2 dB | ff_cold | met |
| thd_stretch | THD, stretch goal | at most -42 dB | -54.2 dB | ff_cold | met (stretch) |
| spur | clock spur (k x 500 kHz) | at most -60 dBc | -152.1 dBc | ff_cold | met |
| noise | output noise, 10 Hz to 10 kHz (.noise estimate) | at most 200 uV | 298 uV | ff_cold | missed (pending) |
| offset | input-referred offset, 3 sigma of 30 samples | within 0.4 uA | 2.0 uA | tt | missed (pending) |
| settle | enable to 1% of final | at most 300 us | 62.8 us | ff_cold | met |
| iq | supply current | at most 60 uA | 35.7 uA | tt | met |
| rt_typ | DC transresistance, typical | 76 to 84 kOhm | 79.9 kOhm | tt | met |
| rt_corners | DC transresistance, every corner | 60 to 100 kOhm | 91.9 kOhm | ss_hot | met |
| tia_pm | TIA phase margin, 0.1 and 5 uA | at least 60 deg | 74.4 deg | ff_cold | met |
| servo_pm | servo phase margin | at least 45 deg | 63.4 deg | ff_cold | met |
| cmfb_pm | filter common-mode phase margin, both ends | at least 45 deg | 55.8 deg | ff_cold | met |
| startup | bias start-up, enable and supply ramp | at most 20 us | 10.9 us | ss_cold | met |
| model_fc | model corner against the transistors | at most 5% | not measured |  | model not built (pending) |
| gm_x_typ | follower source level of heilo_gm | 380 to 420 mV | 389 mV | tt | met |
| gm_sink_margin | X sink Vds - Vdsat, inputs 80 mV low | at least 0 mV | 116 mV | ss_cold | met |
| node_g_v1 | conductance per side on v1 | at most 40 nS | 11.0 nS | ss_cold | met |
| node_g_vout | conductance per side on vout | at most 40 nS | 2.8 nS | ss_cold | met |
| cm_match | common mode of v1 against vout | at most 10 mV | 3.4 mV | ff_cold | met |
| setting_6k | corner of the 6 kHz setting's check run | 5.94 to 6.06 kHz | 6.03 kHz | ff_cold | met |
| noise_cells | cells' share of the noise (budget) | at most 150 uV | 297 uV | ff_cold | missed (stretch) |
| vgate_ripple | ripple on vgate (budget) | at most 5 mV | 0.54 mV | ff_cold | met (stretch) |

The spur, offset and doubler benches have changed since that run, and three mismatch rows were added (design review, C7 to C10). The spur is now the largest line at k x 500 kHz +- n x 2 kHz (k = 1 to 4, n = 0 to 3), since ripple on vgate puts the 2 kHz tone on sidebands of the clock lines. The offset is referred to the currents that leave the ipd and iset pins, so the 10 MOhm across the setpoint source no longer reads as offset, and the doubler bench drives the three transconductor cells themselves. Until the next CI run, their figures at tt alone are these, from `signoff sim signoff/heilo.toml BENCH --corner tt` on commit f86df13.

| Row | What | Limit | At tt | Status |
|---|---|---|---|---|
| spur | largest clock line or tone sideband | at most -60 dBc | -126.1 dBc, at 498 kHz | met |
| offset | input-referred offset from the pin currents, 3 sigma of 30 samples | within 0.4 uA | 2.1 uA | missed (pending) |
| rt_mm_3k | held transresistance at the 3 kHz setting, each of 30 samples | 76 to 84 kOhm | 68.4 to 84.5 kOhm | missed (pending) |
| rt_mm_6k | held transresistance at the 6 kHz setting, each of 30 samples | 76 to 84 kOhm | 73.0 to 83.5 kOhm | missed (pending) |
| cm_match_mm | common mode of v1 against vout, held circuit, each of 30 samples at both settings | at most 10 mV | 15.9 mV | missed (pending) |
| vgate_ripple | ripple on vgate with the three cells as its load (budget) | at most 5 mV | 0.41 mV | met (stretch) |

The mismatch rows run on the held circuit, with the clock stopped and vgate set through its probe pin, so the doubler's ripple and its own mismatch are left out of them.

Full-scale signals are handled up to the 6 kHz setting. Above it the cells' gm outgrows their branch bias, so the gain bench runs at vtune = 0.2 VDD, near the 6 kHz setting at every corner.

The rows that are unmet, and the parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Layout

The core is drawn as one cell, heilo_core, by layout/heilo_core.tcl, which places the kit's generated devices in Magic and draws its own wires. Every device size of the core is in the tables at the top of the script, so a change of width, finger count or segment count is one edit, and the core widens to its widest row.

![heilo_core](doc/heilo_core.png)

- The clock generator and doubler sit at the bottom in their own tap ring. vgate leaves them upward on the core's axis between grounded metal4 shields.
- Two rows above them hold the 32 triode segments of the three cells and of the bias replica (A to D), as ABCDDCBA and DCBAABCD from the axis outward on both sides, with a dummy at each end. Every chain has its centroid on the axis, and each row's vgate track runs between two grounded tracks.
- The tracking bias takes the next three rows. Each cell then takes four: followers and X sinks, bias sinks, follower sources, and the flipped-follower and output mirrors. A cell's p half is on the left, its n half mirrored on the right, and its shared bias devices sit on the axis.
- Nets are joined on metal3 tracks over each row and metal4 links between the rows. The supplies run on metal1 rails over tap strips between the rows and on metal4 buses at both edges.

signoff/core.toml checks the drawn core alone against spice/heilo_core.spice and the leaf netlists of heilo_gm, heilo_gbias, heilo_clkgen and heilo_doubler. Its row g_ratio is the G of gm_fb against that of gm_fwd in the extracted core, with the clock held, ib at the 0.5 uA that heilo_bias gives it, and vgate at 1.5 VDD, over 30 mismatch samples at tt. Q follows the square root of that ratio. The figures below are from `signoff run signoff/core.toml -j 2` on commit cabe78b, which ended in SIGNOFF PASS. In that run build/netlist held the final heilo_gm and heilo_gbias netlists of the design, whose schematics are not yet in cells/ at that commit, so a clean clone of it fails lvs until they are.

| Check | Result |
|---|---|
| DRC, KLayout and Magic full rules | no violation |
| LVS, netgen | 341 devices and 16 ports match |
| pex | 5482 fF of wiring capacitance |
| Size | 280 x 250 um (69,965 um2) |
| g_ratio, within 2% | -0.78 to 0.69% over 30 samples |
| Fault layout_segment (one triode segment of gm_fb drawn 6.5 um long) | caught by lvs |

## Use

```
make        # netlist every leaf schematic and print the typical results table
make test   # the measurement code's tests, then signoff run on each configuration in signoff/
make sim BENCH=range CORNER=tt
make budget # each device's share of the offset and the noise at tt, into doc/budget.md
make convergence  # the doubler and thd benches at ss_cold at several time steps, into doc/convergence.md
make crossings    # the short block benches, range and thd at the crossings, into doc/crossings.md
make crossings CROSSINGS=ss_cold_hv_rclow CROSSING_BENCHES=gmdc JOBS=1   # a trial on part of the set
make layout # draw the core into build/layout/heilo_core.gds
make layout-png # and its picture, doc/heilo_core.png
```

The tone runs of the clocked benches take a largest time step of 10 ns and their two-tone fits and settling runs 20 ns, from the convergence study in doc/convergence.md. HEILO_STEP (in seconds) and HEILO_OPTIONS (.option words) override the step and add options for that study alone. make convergence and make crossings run outside CI, on at most two cores, through an overlay configuration under build/ that includes signoff/heilo.toml and adds the doubler copies or the crossing corners.

Each leaf cell is an xschem schematic, cells/NAME/NAME.sch with its symbol, and is edited in xschem. `make netlist` writes build/netlist/NAME.spice from it and fails on any non-zero xschem exit, a missing netlist or a missing symbol. The levels above them are SPICE in spice/. The benches are in benches/, and the measurement code they share is in tcl/.

The typical table comes from `signoff sim signoff/heilo.toml $(BENCHES) --corner tt --out build/table`, with the benches listed in BENCHES in the Makefile, and make prints the build/table/spec/table.md that it writes. The offset bench runs its 30 mismatch samples there too, about 12 minutes on one core, and the thd_mm bench its 10. signoff sim exits 1 both when a row is missed and when a bench fails to run, and 2 when it cannot read the configuration or does not know a bench. make tells the first two apart by the table's Status column, where the rows of a bench that crashed or printed nothing read "not measured". Every bench of the table has at least one row, so a crash always shows there.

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
| GNU make | drives the build |

The SKY130 kit is expected under $PDK_ROOT (sky130A). `.ci/run` installs the Debian packages it needs, checks that the other tools are on the PATH and runs `make test`.
