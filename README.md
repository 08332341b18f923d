# Heilo

Heilo is the monitor-photodiode error channel of an optical transmitter's average-power-control loop, on SKY130 at transistor level. Two transimpedance stages turn the photodiode current and the setpoint current into voltages, and a fully differential gm-C biquad filters their difference into outp and outn. At DC, v(outp) - v(outn) = 80 kOhm × (Ipd - Iset). The corner is set between 3 and 6 kHz by the vtune pin, from one rail of 1.35 to 1.65 V over 0 to 70 C.

The triode transconductors need more gate overdrive than the rail gives, so a clocked bias doubler stacks VDD on vtune and lifts the triode gates to between VDD and 2 VDD while drawing no DC current from them (dynamic gate biasing).

```
 ipd --[heilo_tia]--+ vtp               +--------------- heilo_core ----------------+
                    +-->[gm_in]==> v1 ==|==>[gm_fwd]==> vout ========> outp, outn    |
 iset-[heilo_tia]---+ vtn       ^   ^   |      |  (second pair damps v1)             |
        ^ ref                   |   +---|------+----[gm_fb]<== vout                  |
 [heilo_servo] holds the        |       |  vgate: [heilo_clkgen]->[heilo_doubler]    |
  TIA common mode at vcm        |       +--------------------------------------------+
                        [heilo_cmfb x2]  [heilo_caps: C1 on v1, C2 on vout]  [heilo_bias]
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

Every row of the specification and the project's own rows, at the worst corner (tt, ss_cold, ss_hot, ff_cold), from `signoff run signoff/heilo.toml` in the CI run of this landing. All figures are from the schematics with estimated wire loads; the core is not drawn yet. Noise is a .noise estimate on the held circuit.

RESULTS-TABLE

The rows that are unmet, and the parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Use

```
make        # netlist every leaf from its source and print the typical results table
make test   # the measurement code's tests, then signoff run on each configuration in signoff/
make sim BENCH=range CORNER=tt
```

The leaf cells are xschem schematics generated from cells/NAME/NAME.tcl by tcl/schematic.tcl. The levels above them are SPICE in spice/. The benches are in benches/, and the measurement code they share is in tcl/.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| xschem | netlists the leaf cells |
| tclsh 8.6 with tcllib and tcltest | scripts, benches and tests |
| GNU make | drives the build |

The SKY130 kit is expected under $PDK_ROOT (sky130A). `.ci/run` installs the Debian packages it needs, checks that the other tools are on the PATH and runs `make test`.
