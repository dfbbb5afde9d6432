# Verification records

These runs are too long for CI, so they are make targets whose logs go to build/verify/. Each result below is copied from the run named beside it, failures too. In every run the core is the netlist that Magic extracts from the drawn layout, and the other blocks are their schematics. The crossings, the -35 dBm calibration, the model's linearity, the package sweep and the load coil offsets were run on the tree of commit 453568b, with the low-gain shunt. The mismatch record and the supply steps were not rerun on it and name the earlier trees that made them.

## Crossings of the specification's ranges

`make crossings` runs the shortest bench of each block at six crossings that the sign-off corners leave out, from verify/crossings.toml:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ss_hot_rclow | ss | 1.62 V | 85 C | low |
| ss_hot_high | ss | 1.98 V | 85 C | high |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_cold_rchigh | ff | 1.98 V | -40 C | high |

The command was `signoff sim verify/crossings.toml sparam lowgain noise supply startup power oppoint threshold det_idle --corner ss_cold_rclow,ss_hot_rclow,ss_hot_high,ss_cold_high,ff_hot_low,ff_cold_rchigh -j 3` (`make crossings`), on the tree of commit 453568b, with the low-gain shunt drawn, the smaller Cc and Cg2 and L1 at 6.9 nH. It shared the machine with the sign-off run of the same tree. The threshold rows run at 1.62 and 1.98 V at each crossing, shown as two figures. A figure in bold misses its row.

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ss_hot_high | ss_cold_high | ff_hot_low | ff_cold_rchigh |
|---|---|---|---|---|---|---|---|
| s21 (dB) | >= 13 | 17.2 | 14.8 | 15.3 | 17.9 | 13.4 | 18.8 |
| nf (dB) | <= 5 | 2.94 | 4.62 | 4.71 | 3 | 4.25 | 2.76 |
| nf_budget (dB) | <= 4.5 | 2.94 | **4.62** | **4.71** | 3 | 4.25 | 2.76 |
| s11 (dB) | <= -8 | -12.3 | -12.7 | -17.7 | -19.5 | -11.5 | -20.8 |
| supply_rejection (dB) | >= 25 | 28.1 | 28.1 | 28.3 | 28.3 | 28.1 | 28.3 |
| stability_k | >= 1 | 11.3 | 12.5 | 20 | 17 | 13.1 | 12.7 |
| stability_delta | <= 1 | 0.655 | 0.6 | 0.565 | 0.578 | 0.625 | 0.584 |
| trim_centring (codes) | >= 4 | 5 | 5 | 5 | 5 | 5 | 4 |
| rx_power (mW) | <= 9 | 5.67 | 5.59 | 5.95 | 6.11 | 5.47 | 5.88 |
| startup_time (ns) | <= 300 | 108 | 128 | 135 | 121 | 104 | 100 |
| startup_current (mA) | >= 0.5 | 2.66 | 2.63 | 2.3 | 2.36 | 2.58 | 2.28 |
| quiet_output (dBV) | <= -40 | -133 | -127 | -142 | -153 | -136 | -134 |
| stack_current (mA) | 2.2 to 2.7 | 2.66 | 2.63 | 2.3 | 2.36 | 2.58 | 2.28 |
| d1_level (V) | 0.57 to 0.63 | **0.567** | 0.581 | 0.629 | 0.619 | 0.595 | 0.627 |
| m1_headroom (mV) | >= 300 | 360 | 305 | 368 | 421 | 328 | 453 |
| m2_headroom (mV) | >= 500 | 880 | 827 | 1159 | 1207 | 839 | 1233 |
| g2_headroom (mV) | >= 100 | 112 | 137 | 479 | 448 | 222 | 569 |
| lg_gain_step_min (dB) | >= 10 | 13.2 | 12.1 | 10.6 | 11.4 | 12 | 11.5 |
| lg_gain_step_max (dB) | <= 14 | 13.5 | 12.4 | 11.3 | 12.3 | 12.2 | 12.6 |
| lg_s11 (dB) | <= -8 | -13.8 | -17.1 | -17.9 | -14.1 | -15.1 | -13.1 |
| lg_stability_k | >= 1 | 81 | 84.6 | 95.9 | 87.2 | 107 | 79.1 |
| lg_stability_delta | <= 1 | 0.676 | 0.61 | 0.565 | 0.578 | 0.643 | 0.584 |
| lg_nf (dB) | <= 10 | 7.46 | 9.9 | 9.09 | 6.66 | 9.21 | 5.99 |
| lg_supply_rejection (dB) | >= 25 | 28.2 | 28.2 | 28.4 | 28.4 | 28.2 | 28.3 |
| threshold_margin (mV) | >= 0 | **-8.03** / **-8.66** | **-8.25** / **-7.78** | **-8.67** / **-8.16** | **-8.1** / **-7.43** | **-6.77** / **-6.47** | **-6.33** / **-6.39** |
| threshold_loss_bound (dB) | <= 0.8 | 0.757 / 0.748 | **1.09** / **1.07** | **1.39** / **1.35** | **0.922** / **0.896** | **1.31** / **1.13** | **0.86** / 0.771 |
| detector_level_supply (mV) | <= 20 | 8.51 / 8.72 | 7.97 / 8.11 | 8 / 8.06 | 8.43 / 8.58 | 9.64 / 10.1 | 9.24 / 9.75 |
| detector_follower_margin (mV) | >= 100 | 1242 / 1562 | 1310 / 1639 | 1346 / 1687 | 1291 / 1622 | 1336 / 1647 | 1276 / 1577 |
| hold_switch_overdrive (mV) | >= 150 | 446 / 759 | 648 / 971 | 681 / 1018 | 496 / 820 | 712 / 1018 | 519 / 813 |
| sample_switch_overdrive (mV) | >= 150 | 442 / 756 | 644 / 968 | 676 / 1014 | 489 / 815 | 710 / 1016 | 514 / 809 |
| comparator_pair_overdrive (mV) | >= 150 | 158 / 448 | 422 / 719 | 461 / 776 | 205 / 511 | 461 / 738 | 208 / 483 |

Every row of the specification holds at every crossing. The amplifier keeps at least 13.4 dB of S21 (ff_hot_low), at most 4.71 dB of noise figure (ss_hot_high), at least 28.1 dB of supply rejection and at least 4 codes of trim margin. In low gain the step stays within 10.6 to 13.5 dB and the noise figure at or below 9.90 dB (ss_hot_rclow, 0.1 dB inside its row). Of the project's own rows, the noise budget of 4.5 dB misses at the two hot, slow crossings (4.62 and 4.71 dB), as it does at ss_hot, and d1 reads 0.567 V at ss_cold_rclow, 3 mV under its 0.57 V floor, because the stack current there is 2.66 mA and the lower resistors drop s2. It stands in `signoff/pending`. The stack current stays within 2.28 to 2.66 mA and M1 keeps at least 305 mV above Vdsat.

On the first drawing of the shunt, with L1 at 5.5 nH (commit 19a3981), the same benches gave 10.45 dB of S21 at ff_hot_low and 5.24 dB of NF at ss_hot_rclow, and the fix is in doc/failures.md.

The threshold rows miss at every crossing, as they do at the sign-off corners (see `signoff/pending`).

## Calibration with a -35 dBm tone at ff_cold

The second part of `make crossings` runs the cal bench at ff_cold with the tone 10 dB under the calibration level (`signoff sim verify/crossings.toml cal --corner ff_cold_tone35 --samples 0`). On the tree of commit 453568b the search kept code 7 while the AC sweep of the same sample put the peak at code 10, a loss of 0.53 dB, so cal_loss now holds at this tone level. It missed on the earlier trees (1.02 dB on commit 2d12489, 1.19 dB on commit 421a30b).

| Tone | Commit | Code kept | Peak code (AC) | cal_loss | Tone gain | DONE |
|---|---|---|---|---|---|---|
| -35 dBm | 453568b (low-gain shunt, Cc and Cg2 at 0.8, L1 6.9 nH) | 7 | 10 | 0.53 dB | 18.9 dB | 1.14 us |
| -35 dBm | 2d12489 (package, redrawn core) | 6 | 10 | **1.02 dB** | 18.4 dB | 1.14 us |
| -35 dBm | 421a30b | 3 | 8 | **1.19 dB** | 18.1 dB | 1.14 us |
| -35 dBm | d8b7c44 (earlier bias) | 3 | 8 | **1.21 dB** | 18.0 dB | 1.14 us |
| -35 dBm | 0bbb709 (first bias) | 7 | 8 | 0.029 dB | 18.9 dB | 1.14 us |

On commit 2d12489 the detector at -35 dBm rises only from 111.9 mV at code 6 to 122.4 mV at code 9 (118.8 mV at the peak code 10), and no code after code 6 beat the held level by the comparator's threshold (on commit 421a30b, 111.3 mV at code 3 to 122.5 mV at code 7). On commit 453568b the detector rises from 92.1 mV at code 0 to 119.6 mV at code 7 and 123.5 mV at code 9, and the interstage tank's higher gain lifted the level at each step, so the search climbed to code 7. Three attempts at this case are recorded in doc/failures.md, made on the earlier trees. The case no longer stands in `signoff/pending`, but it still rests on a decision margin of a few mV, as the threshold-budget rows show.

## Mismatch at ss_cold

`make mismatch` runs 30 fixed-seed mismatch samples of the cal bench at ss_cold, with the supply ripple and the step before the peak code's strobe in every sample (`signoff sim signoff/arbtunedlna.toml cal --corner ss_cold --samples 30 -j 5`, on the tree of commit 421a30b, with the present bias).

| Figure | Limit | Least | Greatest |
|---|---|---|---|
| cal_time (us) | <= 1.5 | 1.180 | 1.180 |
| cal_loss (dB) | <= 1 | 0 | 0.45 |
| Tone gain after calibration (dB) | >= 13 | 17.21 | 18.53 |
| Code kept | | 0 | 2 |
| Peak code of the AC sweep | | 2 | 2 |
| Comparator pair's drawn offset (mV) | | -4.2 | 4.7 |

Every sample holds every calibration row. The peak code is 2 in every sample, and the search keeps code 2 in 2 samples, code 1 in 27 and code 0 in 1. A code below the peak is kept when the peak code's level does not beat the held level by the threshold, which in this run happens with the supply step 4.4 ns before the peak code's strobe. The loss is at most 0.45 dB. The run does not separate the step's share from the threshold's.

The same record on commit 671aa5c, with the bias before its d1 reference was rewritten, kept code 2 in 5 samples, code 1 in 23 and code 0 in 2, also with a loss of at most 0.45 dB. On commit 0bbb709, with the first bias, it kept code 1 in every sample with a loss of 0.19 to 0.26 dB. Its first run, on commit 809c832, failed 5 of the 30 samples, because a minimum-size ready device balanced its pull-up and the logic never left reset (doc/failures.md).

## Supply steps of both directions at every code

`make upstep` steps VDD_PKG by 30 mV, down and then up, 2, 3, 5 and 10 ns before a strobe, with the detector and comparator of the threshold bench on the tone level of each code in turn (benches/threshold_step.sp, whose circuit is the one the threshold bench uses). Each code's level at d2 comes from the AC of every code at the same corner, and the hold has captured that level before the strobe, because a decision can only go wrong when vdet is near the held level. The residue is vdet less the held level at the strobe, less the same lead in the undisturbed run, so a positive residue favours "better". Every corner runs at its own supply (1.8 V at tt, 1.62 V at ss_hot and ss_cold, 1.98 V at ff_cold).

The command was `signoff sim verify/upstep.toml upstep --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/verify/upstep`, on the tree of commit 1c527ee, followed by tools/upstep_table.py, which writes build/verify/upstep_worst.log. All 512 steps ran (16 codes, 4 leads, 2 directions, 4 corners), and none failed.

Worst residue of each code over the four leads and the four corners:

| Code | Up (mV) | Lead, corner | Down (mV) | Lead, corner |
|---|---|---|---|---|
| 0 | +3.75 | 3 ns, tt | -3.38 | 3 ns, tt |
| 1 | +3.75 | 3 ns, tt | -3.38 | 3 ns, tt |
| 2 | +3.75 | 3 ns, tt | -3.38 | 3 ns, tt |
| 3 | +3.75 | 3 ns, tt | -3.38 | 3 ns, tt |
| 4 | +3.75 | 3 ns, tt | -3.39 | 3 ns, ff_cold |
| 5 | +3.79 | 3 ns, ff_cold | -3.39 | 3 ns, ff_cold |
| 6 | +3.84 | 3 ns, ff_cold | -3.46 | 3 ns, ff_cold |
| 7 | +3.85 | 3 ns, ff_cold | -3.48 | 3 ns, ff_cold |
| 8 | +3.85 | 3 ns, ff_cold | -3.48 | 3 ns, ff_cold |
| 9 | +3.85 | 3 ns, ff_cold | -3.47 | 3 ns, ff_cold |
| 10 | +3.81 | 3 ns, ff_cold | -3.42 | 3 ns, ff_cold |
| 11 | +3.74 | 3 ns, tt | -3.39 | 3 ns, ff_cold |
| 12 | +3.74 | 3 ns, tt | -3.38 | 3 ns, ff_cold |
| 13 | +3.74 | 3 ns, tt | -3.38 | 3 ns, ff_cold |
| 14 | +3.73 | 3 ns, tt | -3.38 | 3 ns, ff_cold |
| 15 | +3.72 | 3 ns, ff_cold | -3.38 | 3 ns, ff_cold |

At each corner, the peak code (largest tone at d2) against the worst code:

| Corner | Peak code | Up at the peak code (mV) | Worst up (mV), code | Down at the peak code (mV) | Worst down (mV), code |
|---|---|---|---|---|---|
| tt | 5 | +3.746 | +3.747, codes 1 and 8 | -3.385 | -3.385, code 5 |
| ss_hot | 2 | +3.536 | +3.536, code 2 | -3.243 | -3.243, code 2 |
| ss_cold | 2 | +3.416 | +3.419, code 7 | -3.039 | -3.039, code 2 |
| ff_cold | 8 | +3.851 | +3.851, code 8 | -3.483 | -3.483, code 8 |

The upward step leaves more than the downward one at every code and corner, by 0.29 to 0.41 mV, and its residue has the sign that lets a code win. It peaks at a lead of 3 ns at tt and ff_cold and of 5 ns at the slow corners. The residue hardly depends on the code. Over the sixteen codes of one corner it changes by at most 0.5 mV (ss_hot, where it falls with the tone level towards code 15), and near the peak it is flat.

At tt and ss_cold a code other than the peak code gives a larger upward residue than the peak code, by 1.3 uV at tt (codes 1 and 8) and 3.2 uV at ss_cold (code 7). The CI threshold bench steps the supply at the peak code only, so its supply-step term can fall short of the worst code's by that much. This is 0.1% of the term, and the worst code is not the same at every corner, so the CI bench was not given a second code.

The CI threshold bench now takes e's supply-step term as the worst of both directions at the peak code. At tt this term rose from 3.22 to 3.61 mV at 1.62 V and from 3.48 to 3.84 mV at 1.98 V (e_step_up_3ns_mv), so e is 12.78 and 13.06 mV and the margin h - 3 sigma - e is -9.18 and -8.37 mV (`signoff sim signoff/arbtunedlna.toml threshold --corner tt`, on the tree of commit 082e091). The other corners of the CI bench were not rerun with the upward step.

## Model linearity and calibration over wide tank offsets

`make linearity` fits the model at each sign-off corner with the model bench (`signoff sim signoff/arbtunedlna.toml model --corner CORNER --samples 0 --out build/verify/linearity/CORNER/bench`, two corners at a time) and then simulates the fitted model alone in ngspice (`python3 tools/linearity.py --out build/verify/linearity`). This run was on the tree of commit 453568b, with uncommitted changes to documents and the plot script only, and took 3.9 minutes on two cores.

The two-tone sweep places tones at 2.435 and 2.445 GHz, equal levels a tone in 2 dB steps, from -50 to -10 dBm in high gain and from -40 to 0 dBm in low gain, at the calibrated code, which the logic keeps in low gain. The IIP3 is the mean of the levels' own extrapolations over the lowest run of levels in which the IM3 product rises with a slope of 3 +- 0.2 and the fundamental with a slope of 1 +- 0.1, on the worse side. The P1dB comes from a single tone at 2.44 GHz over the same span in 0.5 dB steps, against the gain at its lowest level. Both figures are modelled.

| Corner | Mode | Code | Gain (dB) | IIP3 (dBm, modelled) | Slope region (dBm) | IM3 slope | P1dB (dBm, modelled) | IIP3 less P1dB (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | high gain | 7 | 17.71 | -13.3 | -50 to -32 | 2.99 | -22.7 | 9.4 |
| tt | low gain | 7 | 4.27 | -0.8 | -40 to -18 | 2.97 | -10.1 | 9.3 |
| ss_hot | high gain | 4 | 15.66 | -12.8 | -50 to -30 | 3.00 | -22.3 | 9.5 |
| ss_hot | low gain | 4 | 4.47 | -2.5 | -40 to -20 | 2.97 | -11.8 | 9.3 |
| ss_cold | high gain | 4 | 18.05 | -13.5 | -50 to -32 | 3.01 | -23.2 | 9.6 |
| ss_cold | low gain | 4 | 6.01 | -2.8 | -40 to -20 | 2.97 | -12.1 | 9.3 |
| ff_cold | high gain | 10 | 18.82 | -14.6 | -50 to -32 | 2.98 | -24.1 | 9.4 |
| ff_cold | low gain | 10 | 5.07 | -1.5 | -40 to -20 | 2.97 | -10.8 | 9.3 |

The calibration search runs on the model with every trim centre f02_N scaled by 1 + x, for x from -15% to +15% in 1% steps. Each code's output amplitude at 2.44 GHz for the -25 dBm tone comes from one transient of all sixteen codes, so it includes compression. The search keeps code 0, then each later code whose level exceeds the held level by more than the threshold, as the calibration logic does. The detector is not in the model, so the threshold is given in dB of output level. It is 0 dB, and 0.33 dB for the comparator threshold h over the detector slope. The threshold bench at tt at 1.62 V gives 9.75 mV over 31.0 mV/dB (`signoff sim signoff/arbtunedlna.toml threshold --corner tt` on commit e17e2f4), which is 0.31 dB, so 0.33 dB errs on the harsh side. The loss is the best code's small-signal S21 at 2.44 GHz less the kept code's. Each cell gives the kept code, the best code and the loss in dB. A loss above the specification's 1 dB, or a best code of 0 or 15 (the trim range no longer covers the tank), is in bold.

Threshold 0 dB:

| Offset | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -15% | 2 / 2, 0.00 | **0 / 0, 0.00** | 1 / 1, 0.00 | 4 / 4, 0.00 |
| -14% | 2 / 3, 0.00 | 1 / 1, 0.00 | 1 / 1, 0.00 | 5 / 5, 0.00 |
| -13% | 3 / 3, 0.00 | 1 / 1, 0.00 | 1 / 1, 0.00 | 5 / 5, 0.00 |
| -12% | 3 / 3, 0.00 | 1 / 1, 0.00 | 2 / 2, 0.00 | 6 / 6, 0.00 |
| -11% | 4 / 4, 0.00 | 2 / 2, 0.00 | 2 / 2, 0.00 | 6 / 6, 0.00 |
| -10% | 4 / 4, 0.00 | 2 / 2, 0.00 | 2 / 2, 0.00 | 7 / 7, 0.00 |
| -9% | 5 / 5, 0.00 | 3 / 3, 0.00 | 3 / 3, 0.00 | 7 / 7, 0.00 |
| -8% | 5 / 5, 0.00 | 3 / 3, 0.00 | 3 / 3, 0.00 | 8 / 8, 0.00 |
| -7% | 5 / 5, 0.00 | 3 / 3, 0.00 | 4 / 4, 0.00 | 8 / 8, 0.00 |
| -6% | 6 / 6, 0.00 | 4 / 4, 0.00 | 4 / 4, 0.00 | 9 / 9, 0.00 |
| -5% | 6 / 6, 0.00 | 4 / 4, 0.00 | 4 / 4, 0.00 | 9 / 9, 0.00 |
| -4% | 7 / 7, 0.00 | 4 / 4, 0.00 | 5 / 5, 0.00 | 10 / 10, 0.00 |
| -3% | 7 / 7, 0.00 | 5 / 5, 0.00 | 5 / 5, 0.00 | 10 / 10, 0.00 |
| -2% | 8 / 8, 0.00 | 5 / 5, 0.00 | 5 / 5, 0.00 | 11 / 11, 0.00 |
| -1% | 8 / 8, 0.00 | 6 / 6, 0.00 | 6 / 6, 0.00 | 11 / 11, 0.00 |
| +0% | 9 / 9, 0.00 | 6 / 6, 0.00 | 6 / 6, 0.00 | 12 / 12, 0.00 |
| +1% | 9 / 9, 0.00 | 6 / 6, 0.00 | 7 / 7, 0.00 | 12 / 12, 0.00 |
| +2% | 10 / 10, 0.00 | 7 / 7, 0.00 | 7 / 7, 0.00 | 13 / 13, 0.00 |
| +3% | 10 / 10, 0.00 | 7 / 7, 0.00 | 7 / 7, 0.00 | 14 / 14, 0.00 |
| +4% | 11 / 11, 0.00 | 8 / 8, 0.00 | 8 / 8, 0.00 | 14 / 14, 0.00 |
| +5% | 11 / 11, 0.00 | 8 / 8, 0.00 | 8 / 8, 0.00 | **15 / 15, 0.00** |
| +6% | 12 / 12, 0.00 | 8 / 8, 0.00 | 9 / 9, 0.00 | **15 / 15, 0.00** |
| +7% | 12 / 12, 0.00 | 9 / 9, 0.00 | 9 / 9, 0.00 | **15 / 15, 0.00** |
| +8% | 13 / 13, 0.00 | 9 / 9, 0.00 | 10 / 10, 0.00 | **15 / 15, 0.00** |
| +9% | 13 / 13, 0.00 | 10 / 10, 0.00 | 10 / 10, 0.00 | **15 / 15, 0.00** |
| +10% | 14 / 14, 0.00 | 10 / 10, 0.00 | 10 / 10, 0.00 | **15 / 15, 0.00** |
| +11% | 14 / 14, 0.00 | 10 / 11, 0.00 | 11 / 11, 0.00 | **15 / 15, 0.00** |
| +12% | **15 / 15, 0.00** | 11 / 11, 0.00 | 11 / 11, 0.00 | **15 / 15, 0.00** |
| +13% | **15 / 15, 0.00** | 11 / 11, 0.00 | 12 / 12, 0.00 | **15 / 15, 0.00** |
| +14% | **15 / 15, 0.00** | 12 / 12, 0.00 | 12 / 12, 0.00 | **15 / 15, 0.00** |
| +15% | **15 / 15, 0.00** | 12 / 12, 0.00 | 13 / 13, 0.00 | **15 / 15, 0.00** |

At tt the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of +12% to +15%, where the best S21 falls to 17.79 dB against 17.82 dB with no offset.
At ss_hot the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15%, where the best S21 falls to 15.82 dB against 15.85 dB with no offset.
At ss_cold the largest loss is 0.00 dB, within 1 dB at every offset. The best code is inside the range at every offset.
At ff_cold the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of +5% to +15%, where the best S21 falls to 18.46 dB against 18.92 dB with no offset.

Threshold 0.33 dB:

| Offset | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -15% | 0 / 2, 0.33 | **0 / 0, 0.00** | 0 / 1, 0.05 | 2 / 4, 0.23 |
| -14% | 2 / 3, 0.00 | 0 / 1, 0.06 | 0 / 1, 0.11 | 2 / 5, 0.32 |
| -13% | 2 / 3, 0.06 | 0 / 1, 0.12 | 0 / 1, 0.16 | 4 / 5, 0.06 |
| -12% | 2 / 3, 0.11 | 0 / 1, 0.16 | 0 / 2, 0.24 | 4 / 6, 0.11 |
| -11% | 2 / 4, 0.19 | 0 / 2, 0.26 | 0 / 2, 0.32 | 4 / 6, 0.19 |
| -10% | 2 / 4, 0.28 | 2 / 2, 0.00 | 2 / 2, 0.00 | 4 / 7, 0.26 |
| -9% | 4 / 5, 0.01 | 2 / 3, 0.01 | 2 / 3, 0.05 | 7 / 7, 0.00 |
| -8% | 4 / 5, 0.06 | 2 / 3, 0.06 | 2 / 3, 0.10 | 6 / 8, 0.09 |
| -7% | 4 / 5, 0.11 | 2 / 3, 0.10 | 2 / 4, 0.14 | 6 / 8, 0.17 |
| -6% | 4 / 6, 0.19 | 2 / 4, 0.16 | 2 / 4, 0.22 | 6 / 9, 0.23 |
| -5% | 4 / 6, 0.26 | 2 / 4, 0.24 | 2 / 4, 0.29 | 6 / 9, 0.31 |
| -4% | 7 / 7, 0.00 | 2 / 4, 0.30 | 4 / 5, 0.02 | 9 / 10, 0.01 |
| -3% | 6 / 7, 0.07 | 4 / 5, 0.03 | 4 / 5, 0.07 | 7 / 10, 0.30 |
| -2% | 6 / 8, 0.13 | 4 / 5, 0.08 | 4 / 5, 0.10 | 10 / 11, 0.02 |
| -1% | 6 / 8, 0.20 | 4 / 6, 0.12 | 4 / 6, 0.17 | 10 / 11, 0.05 |
| +0% | 6 / 9, 0.27 | 4 / 6, 0.19 | 4 / 6, 0.23 | 9 / 12, 0.21 |
| +1% | 9 / 9, 0.00 | 4 / 6, 0.25 | 4 / 7, 0.29 | 9 / 12, 0.28 |
| +2% | 8 / 10, 0.09 | 4 / 7, 0.32 | 7 / 7, 0.00 | 11 / 13, 0.10 |
| +3% | 8 / 10, 0.15 | 6 / 7, 0.06 | 6 / 7, 0.08 | 11 / 14, 0.15 |
| +4% | 8 / 11, 0.21 | 6 / 8, 0.10 | 6 / 8, 0.14 | 12 / 14, 0.11 |
| +5% | 9 / 11, 0.14 | 6 / 8, 0.16 | 6 / 8, 0.20 | **12 / 15, 0.16** |
| +6% | 9 / 12, 0.19 | 6 / 8, 0.21 | 6 / 9, 0.26 | **12 / 15, 0.22** |
| +7% | 9 / 12, 0.27 | 6 / 9, 0.28 | 6 / 9, 0.33 | **12 / 15, 0.28** |
| +8% | 12 / 13, 0.00 | 9 / 9, 0.00 | 7 / 10, 0.21 | **14 / 15, 0.08** |
| +9% | 12 / 13, 0.03 | 9 / 10, 0.01 | 7 / 10, 0.29 | **14 / 15, 0.09** |
| +10% | 12 / 14, 0.07 | 7 / 10, 0.30 | 10 / 10, 0.00 | **14 / 15, 0.11** |
| +11% | 11 / 14, 0.24 | 10 / 11, 0.00 | 10 / 11, 0.02 | **15 / 15, 0.00** |
| +12% | **13 / 15, 0.06** | 10 / 11, 0.03 | 10 / 11, 0.05 | **15 / 15, 0.00** |
| +13% | **14 / 15, 0.03** | 9 / 11, 0.17 | 9 / 12, 0.21 | **15 / 15, 0.00** |
| +14% | **14 / 15, 0.06** | 9 / 12, 0.23 | 9 / 12, 0.27 | **13 / 15, 0.28** |
| +15% | **14 / 15, 0.08** | 9 / 12, 0.29 | 11 / 13, 0.07 | **13 / 15, 0.28** |

At tt the largest loss is 0.33 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of +12% to +15%, where the best S21 falls to 17.79 dB against 17.82 dB with no offset.
At ss_hot the largest loss is 0.32 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15%, where the best S21 falls to 15.82 dB against 15.85 dB with no offset.
At ss_cold the largest loss is 0.33 dB, within 1 dB at every offset. The best code is inside the range at every offset.
At ff_cold the largest loss is 0.32 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of +5% to +15%, where the best S21 falls to 18.46 dB against 18.92 dB with no offset.

## Package ground from 0 to 1 nH

The IP's VSS reaches the board's ground through the package ground (0.5 nH at Q = 10 in every bench). `make package` runs tools/package.py, which takes the sparam bench's deck at tt and ff_cold from `signoff sim`, sets the ground's inductance from 0 to 1 nH in copies inside its run folder, and returns the 50 ohm load either to the IP's VSS (as the benches do) or to the board's ground beside the source. K and abs(delta) are the worst over every code from 0.1 to 10 GHz, and S11 (worst in the band) and S21 at 2.44 GHz are taken at the calibrated code. The table below is the run's package.md, from `make package` on commit 453568b (with the low-gain shunt drawn, the smaller Cc and Cg2 and L1 at 6.9 nH), whose tree held uncommitted edits of documents only.

| Corner | Load returned to | Ground (nH) | K min | abs(delta) max | S11 (dB) | S21 (dB) | Meets K > 1 and S11 <= -8 dB |
|---|---|---|---|---|---|---|---|
| tt | IP's VSS | 0 | 14.01 | 0.590 | -16.6 | 17.05 | yes |
| tt | IP's VSS | 0.1 | 13.99 | 0.587 | -15.9 | 17.03 | yes |
| tt | IP's VSS | 0.2 | 13.90 | 0.584 | -15.4 | 17.28 | yes |
| tt | IP's VSS | 0.3 | 13.79 | 0.581 | -14.8 | 17.27 | yes |
| tt | IP's VSS | 0.5 | 13.49 | 0.574 | -13.9 | 17.25 | yes |
| tt | IP's VSS | 0.7 | 13.18 | 0.604 | -13.1 | 17.23 | yes |
| tt | IP's VSS | 1 | 12.62 | 0.645 | -12.1 | 17.18 | yes |
| tt | board | 0 | 14.01 | 0.590 | -16.6 | 17.05 | yes |
| tt | board | 0.1 | 1.86 | 0.587 | -14.3 | 18.53 | yes |
| tt | board | 0.2 | 0.45 | 0.584 | -9.6 | 19.49 | no |
| tt | board | 0.3 | 0.00 | 0.581 | -5.4 | 20.98 | no |
| tt | board | 0.5 | -0.35 | 1.114 | 1.8 | 24.19 | no |
| tt | board | 0.7 | -0.50 | 2.167 | 9.0 | 28.96 | no |
| tt | board | 1 | -0.61 | 6.756 | 36.4 | 46.07 | no |
| ff_cold | IP's VSS | 0 | 9.07 | 0.602 | -12.7 | 18.30 | yes |
| ff_cold | IP's VSS | 0.1 | 9.01 | 0.602 | -12.3 | 18.29 | yes |
| ff_cold | IP's VSS | 0.2 | 8.95 | 0.621 | -12.0 | 18.28 | yes |
| ff_cold | IP's VSS | 0.3 | 8.88 | 0.639 | -11.7 | 18.25 | yes |
| ff_cold | IP's VSS | 0.5 | 8.70 | 0.670 | -11.1 | 18.18 | yes |
| ff_cold | IP's VSS | 0.7 | 8.52 | 0.700 | -10.6 | 18.12 | yes |
| ff_cold | IP's VSS | 1 | 8.25 | 0.730 | -9.9 | 18.02 | yes |
| ff_cold | board | 0 | 9.07 | 0.602 | -12.7 | 18.30 | yes |
| ff_cold | board | 0.1 | 1.03 | 0.600 | -10.1 | 19.42 | yes |
| ff_cold | board | 0.2 | 0.01 | 0.608 | -5.6 | 21.16 | no |
| ff_cold | board | 0.3 | -0.32 | 0.972 | -0.9 | 22.48 | no |
| ff_cold | board | 0.5 | -0.57 | 3.398 | 8.2 | 27.29 | no |
| ff_cold | board | 0.7 | -0.67 | 14.269 | 17.6 | 36.16 | no |
| ff_cold | board | 1 | -0.75 | 8.671 | 19.0 | 33.27 | no |

With the load on the IP's VSS, every inductance up to 1 nH keeps K above 8 and S11 at or below -9.9 dB at both corners. With the load on the board's ground, 0.1 nH is the largest that passes at both corners (K 1.03 and S11 -10.1 dB at ff_cold), and 0.2 nH takes K to 0.01 at ff_cold. The load must therefore return to the IP's own VSS.

## Trim range over load coil offsets

`make offsets` runs the sparam bench at tt, ss_hot, ss_cold and ff_cold with L2 scaled from -10% to +10% in 2% steps, through a generated copy of the top level and of the sparam deck in build/verify/offsets (`python3 tools/offsets.py --out build/verify/offsets`, which calls `signoff sim` on a generated configuration that includes signoff/arbtunedlna.toml, two runs at a time). The product keeps its nominal L2 of 3.75 nH. The best code is the one with the highest S21 at 2.44 GHz. This run was on the tree of commit 453568b, with the low-gain shunt drawn and the interstage tank re-centred. The run's tree also held uncommitted edits of documents, which change no circuit or bench.

Each cell gives the best code, its distance from the nearer end of the range (the trim_centring row asks for at least 4), and its S21 at 2.44 GHz.

| L2 offset | L2 (nH) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -10% | 3.375 | 10 (5, 17.47 dB) | 7 (7, 15.30 dB) | 7 (7, 17.82 dB) | 13 (**2**, 18.65 dB) |
| -8% | 3.450 | 9 (6, 17.58 dB) | 6 (6, 15.42 dB) | 6 (6, 17.91 dB) | 13 (**2**, 18.74 dB) |
| -6% | 3.525 | 8 (7, 17.67 dB) | 6 (6, 15.55 dB) | 6 (6, 18.02 dB) | 12 (**3**, 18.84 dB) |
| -4% | 3.600 | 8 (7, 17.78 dB) | 5 (5, 15.64 dB) | 5 (5, 18.09 dB) | 11 (4, 18.91 dB) |
| -2% | 3.675 | 7 (7, 17.89 dB) | 5 (5, 15.77 dB) | 5 (5, 18.19 dB) | 11 (4, 18.98 dB) |
| +0% | 3.750 | 7 (7, 17.99 dB) | 5 (5, 15.86 dB) | 5 (5, 18.26 dB) | 10 (5, 19.07 dB) |
| +2% | 3.825 | 6 (6, 18.08 dB) | 4 (4, 15.99 dB) | 4 (4, 18.36 dB) | 10 (5, 19.13 dB) |
| +4% | 3.900 | 6 (6, 18.18 dB) | 4 (4, 16.09 dB) | 4 (4, 18.44 dB) | 9 (6, 19.21 dB) |
| +6% | 3.975 | 5 (5, 18.25 dB) | 3 (**3**, 16.16 dB) | 3 (**3**, 18.49 dB) | 8 (7, 19.28 dB) |
| +8% | 4.050 | 5 (5, 18.34 dB) | 3 (**3**, 16.27 dB) | 3 (**3**, 18.58 dB) | 8 (7, 19.36 dB) |
| +10% | 4.125 | 5 (5, 18.40 dB) | 3 (**3**, 16.35 dB) | 3 (**3**, 18.64 dB) | 7 (7, 19.42 dB) |

The range keeps 4 codes at both ends from -4% to +4% of L2. Below -4% ff_cold's best code comes within 3 codes of the top, and from +6% the slow corners' within 3 codes of the bottom. The best code stays inside the range (1 to 14) over the whole sweep, so the search still finds a peak, but a margin under 4 codes is a failure of the centring goal. At the nominal L2 the slow corners sit 5 codes from the bottom and ff_cold 5 from the top. The spread from ss to ff_cold is 5 codes, so the 4-code goal leaves two codes of slack in all. Other rows (S11, K, calibration loss) were not run over the offsets.
