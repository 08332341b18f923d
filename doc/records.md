# Records of the model

The Verilog-A model (model/heilo.va) gives the records that are too long for the transistors in CI: the whole tuning curve and the linearity at 1 kHz. At each corner the model takes its parameters from the same block runs as the model bench (heilo_gm, the doubler, heilo_caps, heilo_cmfb and the front), and then runs alone. The figures below come from `make records` on commit 1499cbe, and 4169dca for the runs made again, which ran `signoff sim signoff/heilo.toml records` at the four corners and the transistor benches setting_3k and thd at tt.

## Tuning curve

Corner (kHz) and Q of the model against vtune, as a share of VDD, in 20 steps. The curve file has 40 steps and gives the datasheet's plot. Each point is a second-order fit of the model's .ac at 0.7 and 1.4 times its corner, which reads the cells' excess phase as Q in full. The range bench fits the transistors at fixed tones (4 and 12 kHz at vtune = VDD), where the model agrees with it within 1.1% in corner at every corner (row model_fc), and reads a lower Q near the top of the range (design review, Q1).

| vtune / VDD | tt fc | tt Q | ss_cold fc | ss_cold Q | ss_hot fc | ss_hot Q | ff_cold fc | ff_cold Q |
|---|---|---|---|---|---|---|---|---|
| 0.00 | 1.257 | 0.661 | 0.863 | 0.644 | 0.926 | 0.655 | 1.726 | 0.672 |
| 0.05 | 2.492 | 0.677 | 1.898 | 0.657 | 1.673 | 0.667 | 3.644 | 0.693 |
| 0.10 | 3.834 | 0.693 | 3.070 | 0.670 | 2.491 | 0.678 | 5.715 | 0.716 |
| 0.15 | 5.196 | 0.709 | 4.262 | 0.681 | 3.322 | 0.689 | 7.821 | 0.739 |
| 0.20 | 6.556 | 0.724 | 5.449 | 0.692 | 4.150 | 0.699 | 9.935 | 0.763 |
| 0.25 | 7.911 | 0.739 | 6.628 | 0.702 | 4.970 | 0.709 | 12.047 | 0.786 |
| 0.30 | 9.256 | 0.754 | 7.796 | 0.712 | 5.779 | 0.718 | 14.148 | 0.810 |
| 0.35 | 10.591 | 0.769 | 8.956 | 0.722 | 6.579 | 0.727 | 16.234 | 0.834 |
| 0.40 | 11.913 | 0.784 | 10.106 | 0.733 | 7.369 | 0.736 | 18.299 | 0.858 |
| 0.45 | 13.224 | 0.798 | 11.249 | 0.743 | 8.149 | 0.744 | 20.341 | 0.882 |
| 0.50 | 14.522 | 0.812 | 12.385 | 0.753 | 8.920 | 0.752 | 22.358 | 0.907 |
| 0.55 | 15.809 | 0.827 | 13.514 | 0.763 | 9.683 | 0.760 | 24.349 | 0.932 |
| 0.60 | 17.083 | 0.841 | 14.640 | 0.774 | 10.438 | 0.768 | 26.314 | 0.957 |
| 0.65 | 18.347 | 0.855 | 15.762 | 0.784 | 11.185 | 0.775 | 28.253 | 0.983 |
| 0.70 | 19.601 | 0.870 | 16.883 | 0.795 | 11.927 | 0.783 | 30.167 | 1.009 |
| 0.75 | 20.847 | 0.884 | 18.003 | 0.806 | 12.665 | 0.790 | 32.057 | 1.036 |
| 0.80 | 22.085 | 0.899 | 19.125 | 0.817 | 13.398 | 0.797 | 33.923 | 1.064 |
| 0.85 | 23.316 | 0.914 | 20.249 | 0.829 | 14.128 | 0.804 | 35.768 | 1.093 |
| 0.90 | 24.544 | 0.928 | 21.379 | 0.841 | 14.857 | 0.811 | 37.592 | 1.122 |
| 0.95 | 25.768 | 0.944 | 22.515 | 0.853 | 15.586 | 0.818 | 39.398 | 1.153 |
| 1.00 | 26.990 | 0.959 | 23.659 | 0.866 | 16.316 | 0.825 | 41.188 | 1.184 |

| Corner | vtune of 3 kHz (V) | vtune of 6 kHz (V) |
|---|---|---|
| tt | 0.104 | 0.269 |
| ss_cold | 0.131 | 0.301 |
| ss_hot | 0.176 | 0.424 |
| ff_cold | 0.056 | 0.176 |

## Linearity at 1 kHz

THD (harmonics 2 to 9) and HD3 of the model at its 6 kHz setting with a 1 kHz tone, against the peak differential output. The drive is split between ipd and iset as in the thd bench. The model's distortion is the cubic term of the cells' current law alone, so the TIAs, the servo and the common-mode loops add none here.

| Output (mV peak) | tt THD (dB) | tt HD3 (dB) | ss_cold THD (dB) | ss_cold HD3 (dB) | ss_hot THD (dB) | ss_hot HD3 (dB) | ff_cold THD (dB) | ff_cold HD3 (dB) |
|---|---|---|---|---|---|---|---|---|
| 20 | -72.6 | -79.8 | -71.5 | -78.2 | -83.8 | -90.6 | -69.2 | -76.3 |
| 40 | -64.7 | -67.8 | -63.4 | -66.2 | -75.7 | -78.6 | -61.2 | -64.3 |
| 60 | -59.1 | -60.8 | -57.7 | -59.2 | -70.0 | -71.6 | -55.7 | -57.3 |
| 80 | -54.8 | -55.8 | -53.4 | -54.3 | -65.7 | -66.6 | -51.5 | -52.4 |
| 100 | -51.4 | -52.0 | -49.9 | -50.5 | -62.1 | -62.7 | -48.0 | -48.7 |
| 120 | -48.5 | -48.9 | -47.0 | -47.4 | -59.2 | -59.6 | -45.2 | -45.6 |
| 140 | -46.0 | -46.3 | -44.5 | -44.8 | -56.6 | -56.9 | -42.8 | -43.1 |
| 160 | -43.9 | -44.1 | -42.4 | -42.6 | -54.4 | -54.6 | -40.7 | -40.9 |
| 180 | -42.0 | -42.2 | -40.5 | -40.7 | -52.4 | -52.6 | -38.9 | -39.1 |
| 200 | -40.3 | -40.5 | -38.9 | -39.0 | -50.7 | -50.8 | -37.2 | -37.3 |
| 219 | -38.9 | -39.0 | -37.4 | -37.5 | -49.1 | -49.2 | -35.7 | -35.9 |
| 239 | -37.5 | -37.6 | -36.1 | -36.2 | -47.6 | -47.7 | -34.5 | -34.6 |
| 259 | -36.3 | -36.4 | -34.9 | -35.0 | -46.3 | -46.4 | -33.4 | -33.4 |
| 279 | -35.2 | -35.3 | -33.9 | -33.9 | -45.1 | -45.1 | -32.3 | -32.4 |
| 298 | -34.3 | -34.3 | -32.9 | -33.0 | -43.9 | -44.0 | -31.4 | -31.5 |
| 318 | -33.4 | -33.4 | -32.0 | -32.0 | -42.9 | -42.9 | -30.6 | -30.7 |
| 337 | -32.5 | -32.6 | -31.3 | -31.3 | -41.9 | -41.9 | -29.8 | -29.9 |
| 356 | -31.8 | -31.8 | -30.6 | -30.7 | -40.9 | -41.0 | -29.2 | -29.3 |
| 379 | -31.0 | -31.0 | -29.9 | -30.0 | -40.1 | -40.1 | -28.6 | -28.7 |
| 399 | -30.3 | -30.4 | -29.3 | -29.4 | -39.3 | -39.3 | -28.0 | -28.1 |

| Corner | THD at 200 mV (dB) | Output where THD reaches -36 dB (mV) | Where it reaches -42 dB (mV) |
|---|---|---|---|
| tt | -40.3 | 265 | 180 |
| ss_cold | -38.9 | 242 | 164 |
| ss_hot | -50.7 | not below 400 | 339 |
| ff_cold | -37.2 | 216 | 147 |

## Points checked on the transistors

At tt, the transistors' 3 and 6 kHz settings come from the clocked searches of the benches setting_3k and thd (drawn core extracted, other blocks schematic), and the model gives its corner at the same vtune. The model's corner there is fitted at the same 4 and 10 kHz tones as the transistors' search, and THD at 200 mV and 2 kHz is taken at the transistors' 6 kHz setting. CPU is user and system time. A transistor bench's time is that of the whole bench (the held search, the clocked searches and, for THD, the tone run), since its point needs all of them, and the model's is that of an ngspice session of its own for the point alone, after its parameter runs, which took 145 s.

| Point | Transistors | Model | CPU, transistors (s) | CPU, model (s) |
|---|---|---|---|---|
| Corner at the 3 kHz setting (vtune 0.078 V) | 3.007 kHz | 3.249 kHz (+8.0%) | 416 | 0.02 |
| Corner at the 6 kHz setting (vtune 0.259 V) | 6.006 kHz | 6.153 kHz (+2.5%) | 1378 | 0.03 |
| THD at 200 mV, 2 kHz | -59.0 dB | -41.0 dB | 1378 | 4.26 |

