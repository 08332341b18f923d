# CPU time of the clocked benches

The clocked benches simulate the whole channel with the doubler running, and their cost is set by how many milliseconds they simulate and by the largest time step. We cut both where the figures allow it, and checked the figures against the runs before the change.

## What changed

- **6 kHz setting.** The thd bench starts from the held circuit's AC search (clock stopped, vgate through its probe pin), takes vtune = vgate - VDD and runs one clocked two-tone check. A second check run is made only where the first misses the 6 kHz target by more than 1% (at ff_cold it did, by 2%, and at the other corners it did not). The search used to start from the tuning law and took three clocked runs.
- **Tone run.** The thd bench settles for 0.3 ms and takes its DFT over 0.5 ms, which still holds whole periods of every harmonic and of every line at k x 500 kHz +- n x 2 kHz. It used to take 2 ms.
- **Settling.** The settle bench takes vtune from the held setting with no clocked check, and enables for 0.5 ms twice instead of 1.2 ms. The thd bench's check run measures how far the held setting lands from 6 kHz clocked (within 0.7% at tt, ss_cold and ss_hot, and 2.1% low at ff_cold), and the settling time moves by about as much.
- **Range.** The high end takes tones of 4 and 12 kHz after 0.3 ms, over 0.25 ms. The low end takes 1.25 and 2.5 kHz after 1.2 ms, over 0.8 ms, because its corner falls below 0.9 kHz at ss_cold and the onset of the tones rings for about 1 ms there.
- **Step.** The tone runs take a largest step of 20 ns (doc/convergence.md), and the two-tone fits and the settling run 50 ns (below). A tone run at 50 ns puts about 3.8 mV of false ripple on vgate at ss_cold and reads the spur 25 dB high, but the fits and the settling time do not see it.

## Step of the tone runs

make convergence shows THD within 0.01 dB and the vgate ripple within 3% from 10 to 5 ns at ss_cold. The nominal spur there is -148 dBc at 10 ns and -152 dBc at 5 ns. Both lie nearly 90 dB under the specification's limit, and the line is so small that it still moves with the step. Under mismatch the spur is a real line some 35 dB larger, and there 10 and 5 ns agree within 0.1 dB:

| Sample (tt) | Spur at 10 ns (dBc) | Spur at 5 ns (dBc) |
|---|---|---|
| 1 | -112.665 | -112.667 |
| 2 | -123.095 | -123.179 |

These are from `signoff sim signoff/heilo.toml thd_mm --corner tt --samples 2 -j 1`, without and with HEILO_STEP=5e-9, on commits 519c9a2 and c5b0bd5 (the thd_mm bench is the same in both).

## CPU per bench and corner

Each figure is the user and system time of `/usr/bin/time signoff sim signoff/heilo.toml BENCH --corner CORNER -j 1`, on one core of this machine while other jobs shared it. Before is commit 9c91360. After is commit 5af90ac, except settle at tt and ss_cold, which ran on c5b0bd5 with the same settle bench. The old range and settle benches were run at ss_cold only, to keep the before runs within the time we had.

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| thd | tt | 756 | 428 |
| thd | ss_cold | 662 | 352 |
| thd | ss_hot | 636 | 413 |
| thd | ff_cold | 711 | 551 |
| range | tt | not run | 374 |
| range | ss_cold | 289 | 341 |
| range | ss_hot | not run | 371 |
| range | ff_cold | not run | 404 |
| settle | tt | not run | 203 |
| settle | ss_cold | 625 | 206 |
| settle | ss_hot | not run | 200 |
| settle | ff_cold | not run | 203 |
| thd_mm, 10 samples | tt | (new) | 2348 |

The thd and settle benches cost about a third to a half of what they did. The range bench costs more than before, because its low end keeps its length and a 20 ns step costs more a millisecond than 50 ns did. The new thd_mm and spur_mm rows take about 235 s a sample, or 39 CPU-minutes for ten, which is about what the three clocked benches give back over the four corners. The sum of the CI run stays near where it was, and the ten samples run in parallel on the CI's cores.

## Figures against the runs before

The changed benches give the figures of the old ones within the accuracy of the setting (vtune differs by a few mV between the searches):

| Figure | Corner | Before | After |
|---|---|---|---|
| thd_db | tt | -62.37 | -62.26 |
| thd_db | ss_cold | -59.29 | -59.33 |
| thd_db | ss_hot | -67.93 | -67.94 |
| thd_db | ff_cold | -54.22 | -54.17 |
| fc_set_khz | tt | 6.009 | 5.967 |
| settle t_us, worst | ss_cold | 59.53 | 59.82 |
| fc_hi_khz, q_hi | ss_cold | 17.143, 0.7223 | 17.129, 0.7216 |
| fc_lo_khz, q_lo | ss_cold | 1.4236, 0.6749 | 1.4238, 0.6749 |

## Fits and settling at 50 ns on the drawn core

The two-tone fits (range, the setting searches, the model bench's transistor ends) and the settling run took a largest step of 20 ns, set with the tone runs. Their figures come from the ratio of two lines or from a 2 mV band, and the false ripple that a longer step puts on vgate reaches neither. At 50 ns they agree with 20 ns within 0.2%:

| Figure | Corner | 20 ns | 50 ns |
|---|---|---|---|
| fc_lo_khz, q_lo | tt | 1.27248, 0.66620 | 1.27020, 0.66629 |
| fc_hi_khz, q_hi | tt | 22.8289, 0.74682 | 22.8281, 0.74683 |
| fc_lo_khz, q_lo | ss_cold | 0.87862, 0.65398 | 0.87977, 0.65399 |
| fc_hi_khz, q_hi | ss_cold | 20.7092, 0.72705 | 20.7169, 0.72708 |
| settle t_us, both edges | tt | 98.56, 87.76 | 98.60, 87.76 |

The 20 ns figures are those of the range bench in the CI run of commit e0346e5, and for settling a run of `signoff sim signoff/heilo.toml settle --corner tt` on commit d7b4d20. The 50 ns figures are from `signoff sim signoff/heilo.toml range` at tt and ss_cold and settle at tt on the tree of commit 076814e, with the drawn core's extraction. The range bench then took 1017 s of CPU at tt and 959 s at ss_cold with three other runs on the machine, and the settle bench 447 s against 570 s at 20 ns.

A fit that models the start-up transient was tried as a way to shorten the range bench's low end, and it did not serve (doc/failures.md).

## Transistor ends of the model bench

The model bench used to run the range bench's clocked two-tone runs of the transistors at both tuning ends, about 1400 s of CPU a corner against some 200 s for its parameter runs. The faults check runs that bench again at every corner under the planted fault triode_segments, two runs at a time, so it alone took close to an hour, and the CI run of commit dac644b was stopped at 120 minutes in that check, after 4221 s of the specification check.

The bench now holds the clock, sets vgate to the level of its own clocked core run (which carries every load of vgate), and fits the transistors by an .ac at the range bench's tones, as it fits the model. The transistor part then takes about 30 s a corner. The clock itself leaves the corner unchanged. A two-tone transient of the held channel, with the range bench's tones, settling and window and vgate at the core run's level, read the same corner and Q as the range bench's clocked run:

| Corner | Held two-tone transient (Hz, Q) | Clocked range bench (Hz, Q) | Held .ac (Hz, Q) |
|---|---|---|---|
| tt | 1262.56, 0.6626 | 1262.5, 0.6627 | 1269.67, 0.6670 |
| ss_cold | 871.06, 0.6480 | 871.36, 0.6484 | 883.59, 0.6554 |

The .ac reads the low end 0.3 to 1.4% above the transient fits, because the tones' onset still rings in the range bench's window. At vtune = VDD the held .ac and the clocked range bench agree within 0.02% at the four corners. The clocked figures are from the range bench in the CI run of commit dac644b. The held figures are from `signoff sim signoff/heilo.toml model` at each corner on commit d06cb3c, and the held transient from bench::two_tone called by hand on that bench's held deck at tt and ss_cold, with the same tree. Those model runs gave model_fc as below, where the clocked reference of the CI run of commit dac644b gave 0.40, 0.92, 0.74 and 0.37%.

| Corner | Model, vtune = 0 / VDD (kHz) | Held transistors (kHz) | Error, worst end | CPU of the transistor part (s) |
|---|---|---|---|---|
| tt | 1.2675 / 22.595 | 1.2697 / 22.679 | 0.37% | 36 |
| ss_cold | 0.8794 / 20.456 | 0.8836 / 20.523 | 0.48% | 32 |
| ss_hot | 0.9501 / 14.688 | 0.9524 / 14.732 | 0.30% | 26 |
| ff_cold | 1.7142 / 32.559 | 1.7152 / 32.686 | 0.39% | 27 |

With the planted fault on a patched copy of the same tree, the bench at tt reads model_fc as 47.6%. The CI run of commit ad688f2 gave the same figures, and took 73 minutes on 8 cores and 487 CPU-minutes, of which 3745 s for the specification check and 585 s for the faults check.

A looser time-step control of ngspice (trtol = 20 in place of 7) was tried on the clocked runs and left out. It cut their CPU by about a third, but raised vgate by 1.0 mV at both tuning ends against the default of 7 at the same 50 ns step, and by 0.8 mV at vtune = VDD against a 10 ns step (ngspice run by hand on the range bench's clocked deck at tt with each end's tones, 0.5 ms, tree of commit d06cb3c; no 10 ns run was made at vtune = 0), which moves the corner at vtune = 0 by about half a percent.
