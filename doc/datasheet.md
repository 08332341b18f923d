# Heilo datasheet

Heilo is the monitor-photodiode error channel of an optical transmitter's average-power-control loop, built on SKY130 at transistor level. It turns the difference between the photodiode current and a setpoint current into a filtered differential voltage. Two matched transimpedance amplifiers (TIAs) convert the two currents, and a fully differential gm-C biquad low-pass filters their difference. The corner of the low-pass is tuned by one voltage, vtune, and the channel runs from one rail of 1.35 to 1.65 V.

The biquad is built from three triode-degenerated transconductors whose G follows the gate voltage of their triode devices. That gate needs more overdrive than the rail can give, so a clocked bias doubler stacks VDD on vtune and drives the triode gates to vgate = VDD + vtune, between VDD and 2 VDD, while drawing no DC current from them.

## Block diagram

```
         ipd  -->[ TIA ]-- vtp --+
                                 +-->[ gm_in ]== v1 ==>[ gm_fwd ]== vout ==> outp, outn
         iset -->[ TIA ]-- vtn --+      ^   ^    |            |
                    ^ ref               |   +----+ damping    |
               [ servo ]                +-------[ gm_fb ]<----+
                                           C1 on v1, C2 on vout
                                           CMFB on v1 and on vout

  clk --->[ clock generator ]-->[ doubler ]<--- vtune
                                     |
                                     +--> vgate: triode gates of gm_in, gm_fwd, gm_fb,
                                          the tracking bias and both CMFB cells; probe pin

  [ bias ] reference currents and vcm     [ tracking bias ] unit current that follows G
```

- The TIAs are identical two-stage Miller amplifiers with a 40 kOhm res_high_po feedback resistor. The servo sets their common reference so that the mean of vtp and vtn sits at vcm.
- gm_in feeds both of its output pairs into v1, which gives the biquad a DC gain of 2, so the transresistance of the channel is 80 kOhm.
- Each integrator node pair has its own common-mode feedback (CMFB), a replica of the transconductor's input side.
- The tracking bias sets every filter current from a replica triode on vgate, so the bias current of the filter scales with the corner.
- The clock generator, the doubler, the tracking bias and the three transconductors are drawn as one layout cell, heilo_core. The bias, the TIAs, the servo, the CMFB cells and the capacitors are schematics for now.

## Pins

The pins are those of the subcircuit heilo in spice/heilo.spice, in its port order.

| Pin | Type | Range | Function |
|---|---|---|---|
| vdd | supply | 1.35 to 1.65 V | single supply of every block |
| vss | ground | 0 V | ground and substrate |
| en | digital input | 0 or VDD | enable, active high |
| clk | digital input | 0 to VDD, 500 kHz | doubler clock |
| vtune | analog input | 0 to VDD | sets the corner of the low-pass |
| ipd | current input | 0.1 to 5 uA out of the pin | photodiode cathode, anode at vss |
| iset | current input | 0.1 to 5 uA out of the pin | setpoint current sink |
| outp, outn | analog output | common mode near vcm | differential output, up to 1 pF each |
| vgate | analog probe | VDD to 2 VDD | triode gate bias from the doubler, to be left unloaded |

## Operating conditions

Every figure in this datasheet is taken under these conditions, which are also the benches' sources and loads.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.35 | 1.5 | 1.65 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency | | 500 | | kHz |
| vtune | 0 | | VDD | V |
| ipd, iset | 0.1 | | 5 | uA |
| Load on outp and on outn | | | 1 | pF |

- The benches drive clk and en through 200 Ohm with 5 ns edges, vtune through 10 kOhm, and the supply through 1 Ohm.
- The photodiode is modelled as a current sink with 10 pF and 1 GOhm in parallel, the setpoint sink as one with 1 pF and 10 MOhm.
- The process corners are tt (1.5 V, 27 C), ss_cold (1.35 V, 0 C), ss_hot (1.35 V, 70 C) and ff_cold (1.65 V, 0 C), with the kit's resistors and capacitors at their high end in the ss corners and their low end in ff_cold.
- The clock has been simulated at 500 kHz only.

## Operation

### Transfer

At DC, v(outp) - v(outn) = 80 kOhm x (Ipd - Iset), and above DC the difference is filtered by a second-order low-pass designed for Q = 0.707. The full scale of 200 mV peak differential therefore corresponds to an error current of 2.5 uA. The input pins sit at the TIA reference, which the servo holds at vcm - 40 kOhm x (Ipd + Iset)/2, so the photodiode's reverse bias falls as the two currents grow.

The outputs sit at the filter's common mode, which follows the supply. It was 0.86 to 1.13 V over the four corners at both tuning ends in the range bench of the CI run (`bash .ci/run`, which runs `signoff run signoff/heilo.toml`) of commit 7ec7935, on the extracted core.

### Tuning

vtune sets the corner through the doubler, and the corner rises with vtune. vgate settles somewhat below VDD + vtune. In the clocked run of the drawn core's extraction that the model bench makes for its parameters (clock through 200 Ohm with 5 ns edges, vtune through 10 kOhm, both CMFB cells, the capacitors and 1 pF on each output), it settled 17.0 to 29.2 mV below VDD + vtune at both tuning ends over the four corners, 23.3 mV below at tt with vtune = 0 and 29.2 mV at ff_cold, in the CI run of commit 7ec7935. The doubler bench, which simulates the schematics of the clock generator and the doubler, loses 4.7 to 8.3 mV in the same run, so the drawn core loses several times more. The corner at a given vtune spreads widely over process and temperature, so the system must set vtune for the corner it wants. The master-slave loop that will lock the corner to the chip's reference clock is later work and is not part of this channel.

| Corner | Corner at vtune = 0 (kHz) | Q | Corner at vtune = VDD (kHz) | Q | Pole pair at vtune = VDD (kHz) | Its Q | vtune of the 6 kHz setting (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.26 | 0.663 | 22.7 | 0.741 | 25.8 | 0.733 | 0.270 |
| ss_cold | 0.871 | 0.648 | 20.5 | 0.719 | 22.8 | 0.700 | 0.309 |
| ss_hot | 0.943 | 0.665 | 14.7 | 0.726 | 16.1 | 0.689 | 0.433 |
| ff_cold | 1.71 | 0.666 | 32.7 | 0.767 | 38.6 | 0.818 | 0.170 |

The corners and Q come from the range bench and the 6 kHz setting from the thd bench's clocked search, both in the CI run of commit 7ec7935 at the four corners, on the extracted core. The range bench fits a second-order low-pass to (outp - outn)/(vtp - vtn) at two tones of one clocked transient, 1.25 and 2.5 kHz at vtune = 0 and 4 and 12 kHz at vtune = VDD, and gives the fit's -3 dB frequency and Q. At vtune = VDD those tones lie far below a corner of 15 to 33 kHz, and the response there is not exactly second order, so the fit reads the corner below the response's own -3 dB point. The pole pair beside it is fitted to the held channel's whole .ac response at vgate = 2 VDD (qheld bench through tcl/qstudy.tcl on commit 7ec7935, outside CI), and lies 9 to 18% above the fit's corner. Row fc_high holds on either reading. The 3 to 6 kHz span lies in the lowest 0.45 V of vtune. At tt the 3 kHz setting is vgate = 1.561 to 1.615 V on the held circuit over the offset bench's 30 mismatch samples in the same run (1.585 V on average), which with the drawn core's loss of about 23 mV is vtune of about 0.11 V on average.

### Enable

While en is low every current is off, the clock generator stops the clock, vgate is parked at 0 V and the integrator nodes are pulled to defined levels, with outp and outn at VDD. When en is raised, the bias starts, the doubler charges vgate, and the outputs fall to their common mode and settle. Both parts of that start-up are shown in the curves below. The supply current of the whole channel with en low has not been measured yet.

### vgate

vgate is the triode gate bias that the doubler makes, brought out as a probe pin. It must be left unloaded, because the doubler delivers no DC current and any load on the pin pulls the gate bias, and with it the corner, down. For test, the clock can be held and vgate driven from a source through this pin, as the held benches (noise, offset) do. With the doubler bypassed in this way, its own noise and ripple are left out of the result.

## Results

This section is filled from the report of the sign-off run by:

```
tclsh tcl/results.tcl --datasheet build/signoff/heilo/report.json
```

It is not filled yet, because the run of `signoff run signoff/heilo.toml` that will stand for this datasheet has not been made. The table will give every row of the specification and the project's own rows, with the worst figure, its limit and corner, its status, and the netlist it was measured on. The netlist is taken from the cells that signoff gave each bench. It reads "model" for the rows of the Verilog-A model, "schematic" where every block was simulated from its schematic, and "heilo_core extracted, other blocks schematic" where the drawn core's extraction was simulated with the other blocks' schematics. The latest whole run is the CI run of commit 7ec7935, whose table is in the README's Results section.

## Curves

Every curve is drawn by `make plots` (tcl/plots.tcl with the gnuplot scripts in doc/plots), and each picture names the run that it was drawn from.

### Output noise

![Output noise density](heilo_noise.png)

Output noise density of v(outp) - v(outn) from 10 Hz to 10 kHz at the 6 kHz setting. It is a .noise estimate on the held circuit, so the doubler's own noise and ripple are left out. The run is `signoff sim signoff/heilo.toml noise --corner tt` on commit d7b4d20, with the drawn core's extraction, where the setting was vgate = 1.7683 V (6.04 kHz). The noise integrates to 100.4 uV rms, of which the drawn core and the CMFB cells give 97.6 uV.

### Settling from enable

![Settling from enable](heilo_settle.png)

outp, outn and their difference at the 6 kHz setting, with 2.5 uA on both inputs. en rises at 20 us, falls at 520 us and rises again at 620 us. While en is low both outputs are parked at VDD. The difference settles to about -7 mV rather than zero, because the bench's 10 MOhm beside the setpoint sink draws about 90 nA more from iset at the pin's level of about 0.9 V. The run is `signoff sim signoff/heilo.toml settle --corner tt` on commit d7b4d20, with the drawn core's extraction, and gives settling times of 98.6 us after the first enable and 87.8 us after the second.

### Doubler start-up

![vgate start-up](heilo_vgate.png)

vgate at vtune = 0 and at vtune = VDD after en rises at 10 us, with the doubler loaded by the triode gates of the three transconductors, the tracking bias and both CMFB cells, whose bias is already on when en rises. The run is `signoff sim signoff/heilo.toml pump --corner tt` on commit d7b4d20, on the schematics of the clock generator and the doubler, so the levels, ripple and settling times below are the schematic doubler's, and the drawn core settles lower (see Tuning). There vgate settles to within 1% of its final 1.493 V in 29.3 us after en rises and of its final 2.994 V in 37.3 us, with 0.38 mV peak to peak of ripple.

### Tuning curve of the model

![Tuning of the model](heilo_tuning.png)

Corner and Q of the Verilog-A model against vtune at the four corners, from `make records` (doc/records.md, runs of commit 1499cbe with the tt run made again on commit 4169dca). Each point is a second-order fit of the model's .ac at 0.7 and 1.4 times its corner, so Q near the top of the range includes the cells' excess phase in full, where the range bench's fixed tones read it in part. The model matches the transistors' range bench within 1.1% at both tuning ends at every corner (row model_fc), and at tt it reads the corner 8.0% high at the transistors' 3 kHz setting and 2.5% high at their 6 kHz setting.

### Linearity of the model

![Linearity of the model](heilo_linearity.png)

THD and HD3 of the model at 1 kHz against the peak differential output, at its 6 kHz setting, from the same records. The model's distortion is the cubic term of the cells' current law from a DC sweep of heilo_gm, and at tt it gives -41.0 dB at 200 mV and 2 kHz where the transistors give -59.0 dB (thd bench at tt, commit 1499cbe). The model's linearity record is therefore pessimistic by about 18 dB, and the thd row is held on the transistors.

### Layout

![heilo_core](heilo_core.png)

The drawn core (clock generator, doubler, tracking bias and the three transconductors) is 448 x 270 um, from its GDS at commit aabf57f. The picture is made by `make layout-png`. The other blocks are not drawn yet, so the channel has no total area.

## Open items

The items below stand in signoff/pending with their figures and reasons.
- Under mismatch at tt, the held DC transresistance at the 3 kHz and 6 kHz settings leaves the 76 to 84 kOhm window in 6 and 1 of 30 samples, and the common modes of v1 and vout differ by up to 19.4 mV against 10 mV (rows rt_mm_3k, rt_mm_6k and cm_match_mm, offset bench in the CI run of commit 7ec7935).
- Q at vtune = VDD reaches 0.802 at the crossing of ff devices, 1.35 V, 70 C and high passives, which the locked corners leave out (range bench through `make crossings` on commit 7ec7935).
- The Verilog-A model's corner between the tuning ends and its cubic term are less accurate than at the ends, as given under the model's curves.
- The pole-pair Q of the filter at vtune = VDD is 0.818 at ff_cold in the held channel (qheld bench through tcl/qstudy.tcl on commit 7ec7935), where the range bench's fit reads 0.767.
