# Verification records

These runs are too long for CI, so they are make targets whose logs go to build/verify/. Each result below is copied from the run named beside it, failures too. In every run the core is the netlist that Magic extracts from the drawn layout, and the other blocks are their schematics.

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

The command was `signoff sim verify/crossings.toml sparam noise supply startup power oppoint threshold det_idle --corner ss_cold_rclow,ss_hot_rclow,ss_hot_high,ss_cold_high,ff_hot_low,ff_cold_rchigh -j 3` (`make crossings`), on the tree of commit 2d12489, with the package ground in every bench, the supply choke, the redrawn core and the re-centred trim range. It shared the machine with the sign-off run of the same tree. The threshold rows run at 1.62 and 1.98 V at each crossing, shown as two figures. A figure in bold misses its row.

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ss_hot_high | ss_cold_high | ff_hot_low | ff_cold_rchigh |
|---|---|---|---|---|---|---|---|
| s21 (dB) | >= 13 | 16.9 | 14.8 | 15.9 | 18.2 | 13.1 | 18.9 |
| nf (dB) | <= 5 | 2.98 | 4.69 | 4.61 | 2.96 | 4.3 | 2.74 |
| nf_budget (dB) | <= 4.5 | 2.98 | **4.69** | **4.61** | 2.96 | 4.3 | 2.74 |
| s11 (dB) | <= -8 | -11.9 | -12.6 | -17.3 | -19.7 | -11.3 | -21.5 |
| supply_rejection (dB) | >= 25 | 28.1 | 28 | 28.3 | 28.3 | 28 | 28.3 |
| stability_k | >= 1 | 9.45 | 9.96 | 17.8 | 15.6 | 11.1 | 12.1 |
| stability_delta | <= 1 | 0.658 | 0.601 | 0.565 | 0.578 | 0.628 | 0.584 |
| trim_centring (codes) | >= 4 | 5 | 5 | 5 | 5 | 5 | 4 |
| rx_power (mW) | <= 9 | 5.64 | 5.56 | 5.91 | 6.07 | 5.44 | 5.85 |
| startup_time (ns) | <= 300 | 111 | 130 | 136 | 122 | 106 | 103 |
| startup_current (mA) | >= 0.5 | 2.66 | 2.63 | 2.3 | 2.36 | 2.58 | 2.28 |
| quiet_output (dBV) | <= -40 | -136 | -137 | -139 | -142 | -148 | -130 |
| stack_current (mA) | 2.2 to 2.7 | 2.66 | 2.63 | 2.3 | 2.36 | 2.58 | 2.28 |
| d1_level (V) | 0.57 to 0.63 | **0.567** | 0.581 | 0.629 | 0.619 | 0.595 | 0.627 |
| m1_headroom (mV) | >= 300 | 360 | 305 | 368 | 421 | 328 | 453 |
| m2_headroom (mV) | >= 500 | 881 | 828 | 1161 | 1208 | 840 | 1235 |
| g2_headroom (mV) | >= 100 | 113 | 139 | 481 | 449 | 223 | 571 |
| threshold_margin (mV) | >= 0 | **-9.22** / **-8.97** | **-8.39** / **-6.83** | **-8.58** / **-8.36** | **-9** / **-8.67** | **-6.26** / **-6.14** | **-7.66** / **-7.67** |
| threshold_loss_bound (dB) | <= 0.8 | **0.828** / **0.804** | **1.19** / **1.11** | **1.32** / **1.28** | **0.931** / **0.898** | **1.38** / **1.19** | **0.889** / **0.8** |
| detector_level_supply (mV) | <= 20 | 8.78 / 8.98 | 8.12 / 8.26 | 8.27 / 8.36 | 8.83 / 8.98 | 9.68 / 10.1 | 9.48 / 10.2 |
| detector_follower_margin (mV) | >= 100 | 1253 / 1574 | 1319 / 1649 | 1335 / 1672 | 1277 / 1607 | 1341 / 1654 | 1270 / 1570 |
| hold_switch_overdrive (mV) | >= 150 | 459 / 772 | 658 / 982 | 670 / 1001 | 482 / 804 | 719 / 1025 | 512 / 806 |
| sample_switch_overdrive (mV) | >= 150 | 455 / 770 | 654 / 979 | 665 / 997 | 475 / 800 | 717 / 1023 | 508 / 802 |
| comparator_pair_overdrive (mV) | >= 150 | 168 / 459 | 430 / 727 | 453 / 764 | 193 / 499 | 466 / 743 | 203 / 477 |

Every row of the specification holds at every crossing. The amplifier keeps at least 13.1 dB of S21 (ff_hot_low, 0.1 dB above its limit), at most 4.69 dB of noise figure (ss_hot_rclow), at least 28.0 dB of supply rejection and at least 4 codes of trim margin. Two of the project's own rows miss. The noise budget of 4.5 dB misses at the two hot, slow crossings (4.69 and 4.61 dB), as it does at ss_hot. d1 reads 0.567 V at ss_cold_rclow, 3 mV under its 0.57 V floor (0.574 V on commit 421a30b, before the redraw), because the stack current there is 2.66 mA and the lower resistors drop s2, and it stands in `signoff/pending`. The stack current stays within 2.28 to 2.66 mA and M1 keeps at least 305 mV above Vdsat.

The threshold rows miss at every crossing, as they do at the sign-off corners (see `signoff/pending`).

## Calibration with a -35 dBm tone at ff_cold

The second part of `make crossings` runs the cal bench at ff_cold with the tone 10 dB under the calibration level (`signoff sim verify/crossings.toml cal --corner ff_cold_tone35 --samples 0`). On the tree of commit 2d12489 the search kept code 6 while the AC sweep of the same sample put the peak at code 10, a loss of 1.02 dB, so cal_loss still misses its 1 dB limit at this tone level (1.19 dB on commit 421a30b).

| Tone | Commit | Code kept | Peak code (AC) | cal_loss | Tone gain | DONE |
|---|---|---|---|---|---|---|
| -35 dBm | 2d12489 (package, redrawn core) | 6 | 10 | **1.02 dB** | 18.4 dB | 1.14 us |
| -35 dBm | 421a30b | 3 | 8 | **1.19 dB** | 18.1 dB | 1.14 us |
| -35 dBm | d8b7c44 (earlier bias) | 3 | 8 | **1.21 dB** | 18.0 dB | 1.14 us |
| -35 dBm | 0bbb709 (first bias) | 7 | 8 | 0.029 dB | 18.9 dB | 1.14 us |

On commit 2d12489 the detector at -35 dBm rises only from 111.9 mV at code 6 to 122.4 mV at code 9 (118.8 mV at the peak code 10), and no code after code 6 beat the held level by the comparator's threshold (on commit 421a30b, 111.3 mV at code 3 to 122.5 mV at code 7). Three attempts at this case are recorded in doc/failures.md. The third, a threshold of about 5.5% of the detector level, kept code 4 (0.74 dB) but raised the loss bound at the specified tone, so it was not kept. The calibration rows hold with the specified -25 dBm tone at every corner, and this miss stands in `signoff/pending` (tone_35dbm) with the threshold budget.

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

`make linearity` fits the model at each sign-off corner with the model bench (`signoff sim signoff/arbtunedlna.toml model --corner CORNER --samples 0 --out build/verify/linearity/CORNER/bench`, two corners at a time) and then simulates the fitted model alone in ngspice (`python3 tools/linearity.py --out build/verify/linearity`). This run was on the tree of commit 5c624ad and took 3.6 minutes on two cores.

The two-tone sweep places tones at 2.435 and 2.445 GHz, equal levels from -50 to -10 dBm a tone in 2 dB steps, at the calibrated code. The IIP3 is the mean of the levels' own extrapolations over the lowest run of levels in which the IM3 product rises with a slope of 3 +- 0.2 and the fundamental with a slope of 1 +- 0.1, on the worse side. The P1dB comes from a single tone at 2.44 GHz from -50 to -10 dBm in 0.5 dB steps, against the gain at -50 dBm. Both figures are modelled.

| Corner | Code | Gain (dB) | IIP3 (dBm, modelled) | Slope region (dBm) | IM3 slope | P1dB (dBm, modelled) | IIP3 less P1dB (dB) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 18.30 | -13.8 | -50 to -32 | 2.99 | -23.3 | 9.4 |
| ss_hot | 2 | 16.97 | -13.5 | -50 to -32 | 3.00 | -23.0 | 9.5 |
| ss_cold | 2 | 19.02 | -14.2 | -50 to -32 | 3.01 | -23.9 | 9.6 |
| ff_cold | 7 | 18.63 | -14.5 | -50 to -32 | 2.98 | -23.9 | 9.4 |

The calibration search runs on the model with every trim centre f02_N scaled by 1 + x, for x from -15% to +15% in 1% steps. Each code's output amplitude at 2.44 GHz for the -25 dBm tone comes from one transient of all sixteen codes, so it includes compression. The search keeps code 0, then each later code whose level exceeds the held level by more than the threshold, as the calibration logic does. The detector is not in the model, so the threshold is given in dB of output level. It is 0 dB, and 0.33 dB for the comparator threshold h over the detector slope. The threshold bench at tt at 1.62 V gives 9.75 mV over 31.0 mV/dB (`signoff sim signoff/arbtunedlna.toml threshold --corner tt` on commit e17e2f4), which is 0.31 dB, so 0.33 dB errs on the harsh side. The loss is the best code's small-signal S21 at 2.44 GHz less the kept code's. Each cell gives the kept code, the best code and the loss in dB. A loss above the specification's 1 dB, or a best code of 0 or 15 (the trim range no longer covers the tank), is in bold.

Threshold 0 dB:

| Offset | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -15% | **0 / 0, 0.00** | **0 / 0, 0.00** | **0 / 0, 0.00** | 2 / 2, 0.00 |
| -14% | **0 / 0, 0.00** | **0 / 0, 0.00** | **0 / 0, 0.00** | 2 / 2, 0.00 |
| -13% | 1 / 1, 0.00 | **0 / 0, 0.00** | **0 / 0, 0.00** | 3 / 3, 0.00 |
| -12% | 1 / 1, 0.00 | **0 / 0, 0.00** | **0 / 0, 0.00** | 3 / 3, 0.00 |
| -11% | 1 / 1, 0.00 | **0 / 0, 0.00** | **0 / 0, 0.00** | 4 / 4, 0.00 |
| -10% | 2 / 2, 0.00 | **0 / 0, 0.00** | **0 / 0, 0.00** | 4 / 4, 0.00 |
| -9% | 2 / 2, 0.00 | **0 / 0, 0.00** | 1 / 1, 0.00 | 5 / 5, 0.00 |
| -8% | 3 / 3, 0.00 | 1 / 1, 0.00 | 1 / 1, 0.00 | 5 / 5, 0.00 |
| -7% | 3 / 3, 0.00 | 1 / 1, 0.00 | 1 / 1, 0.00 | 6 / 6, 0.00 |
| -6% | 4 / 4, 0.00 | 1 / 1, 0.00 | 2 / 2, 0.00 | 6 / 6, 0.00 |
| -5% | 4 / 4, 0.00 | 2 / 2, 0.00 | 2 / 2, 0.00 | 7 / 7, 0.00 |
| -4% | 4 / 4, 0.00 | 2 / 2, 0.00 | 2 / 2, 0.00 | 7 / 7, 0.00 |
| -3% | 5 / 5, 0.00 | 2 / 2, 0.00 | 3 / 3, 0.00 | 8 / 8, 0.00 |
| -2% | 5 / 5, 0.00 | 3 / 3, 0.00 | 3 / 3, 0.00 | 8 / 8, 0.00 |
| -1% | 6 / 6, 0.00 | 3 / 3, 0.00 | 3 / 3, 0.00 | 8 / 9, 0.00 |
| +0% | 6 / 6, 0.00 | 4 / 4, 0.00 | 4 / 4, 0.00 | 9 / 9, 0.00 |
| +1% | 7 / 7, 0.00 | 4 / 4, 0.00 | 4 / 4, 0.00 | 10 / 10, 0.00 |
| +2% | 7 / 7, 0.00 | 4 / 4, 0.00 | 5 / 5, 0.00 | 10 / 10, 0.00 |
| +3% | 7 / 7, 0.00 | 5 / 5, 0.00 | 5 / 5, 0.00 | 11 / 11, 0.00 |
| +4% | 8 / 8, 0.00 | 5 / 5, 0.00 | 5 / 5, 0.00 | 11 / 11, 0.00 |
| +5% | 8 / 8, 0.00 | 6 / 6, 0.00 | 6 / 6, 0.00 | 12 / 12, 0.00 |
| +6% | 9 / 9, 0.00 | 6 / 6, 0.00 | 6 / 6, 0.00 | 12 / 12, 0.00 |
| +7% | 9 / 9, 0.00 | 6 / 6, 0.00 | 7 / 7, 0.00 | 13 / 13, 0.00 |
| +8% | 10 / 10, 0.00 | 7 / 7, 0.00 | 7 / 7, 0.00 | 13 / 13, 0.00 |
| +9% | 10 / 10, 0.00 | 7 / 7, 0.00 | 7 / 7, 0.00 | 14 / 14, 0.00 |
| +10% | 11 / 11, 0.00 | 8 / 8, 0.00 | 8 / 8, 0.00 | **15 / 15, 0.00** |
| +11% | 11 / 11, 0.00 | 8 / 8, 0.00 | 8 / 8, 0.00 | **15 / 15, 0.00** |
| +12% | 12 / 12, 0.00 | 8 / 8, 0.00 | 9 / 9, 0.00 | **15 / 15, 0.00** |
| +13% | 12 / 12, 0.00 | 9 / 9, 0.00 | 9 / 9, 0.00 | **15 / 15, 0.00** |
| +14% | 13 / 13, 0.00 | 9 / 9, 0.00 | 9 / 9, 0.00 | **15 / 15, 0.00** |
| +15% | 13 / 13, 0.00 | 10 / 10, 0.00 | 10 / 10, 0.00 | **15 / 15, 0.00** |

At tt the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15% to -14%, where the best S21 falls to 18.48 dB against 18.49 dB with no offset.
At ss_hot the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15% to -9%, where the best S21 falls to 16.78 dB against 17.09 dB with no offset.
At ss_cold the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15% to -10%, where the best S21 falls to 18.96 dB against 19.19 dB with no offset.
At ff_cold the largest loss is 0.00 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of +10% to +15%, where the best S21 falls to 18.65 dB against 18.76 dB with no offset.

Threshold 0.33 dB:

| Offset | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -15% | **0 / 0, 0.00** | **0 / 0, 0.00** | **0 / 0, 0.00** | 0 / 2, 0.17 |
| -14% | **0 / 0, 0.00** | **0 / 0, 0.00** | **0 / 0, 0.00** | 0 / 2, 0.24 |
| -13% | 0 / 1, 0.03 | **0 / 0, 0.00** | **0 / 0, 0.00** | 0 / 3, 0.32 |
| -12% | 0 / 1, 0.09 | **0 / 0, 0.00** | **0 / 0, 0.00** | 2 / 3, 0.06 |
| -11% | 0 / 1, 0.13 | **0 / 0, 0.00** | **0 / 0, 0.00** | 2 / 4, 0.11 |
| -10% | 0 / 2, 0.22 | **0 / 0, 0.00** | **0 / 0, 0.00** | 2 / 4, 0.18 |
| -9% | 0 / 2, 0.30 | **0 / 0, 0.00** | 0 / 1, 0.02 | 2 / 5, 0.25 |
| -8% | 2 / 3, 0.02 | 0 / 1, 0.04 | 0 / 1, 0.07 | 5 / 5, 0.00 |
| -7% | 2 / 3, 0.07 | 0 / 1, 0.09 | 0 / 1, 0.11 | 5 / 6, 0.01 |
| -6% | 2 / 4, 0.11 | 0 / 1, 0.13 | 0 / 2, 0.17 | 4 / 6, 0.15 |
| -5% | 2 / 4, 0.19 | 0 / 2, 0.20 | 0 / 2, 0.24 | 4 / 7, 0.21 |
| -4% | 2 / 4, 0.26 | 0 / 2, 0.28 | 0 / 2, 0.30 | 4 / 7, 0.28 |
| -3% | 5 / 5, 0.00 | 2 / 2, 0.00 | 2 / 3, 0.03 | 7 / 8, 0.00 |
| -2% | 4 / 5, 0.07 | 2 / 3, 0.04 | 2 / 3, 0.07 | 7 / 8, 0.04 |
| -1% | 4 / 6, 0.12 | 2 / 3, 0.08 | 2 / 3, 0.10 | 7 / 9, 0.07 |
| +0% | 4 / 6, 0.18 | 2 / 4, 0.13 | 2 / 4, 0.17 | 6 / 9, 0.26 |
| +1% | 4 / 7, 0.25 | 2 / 4, 0.20 | 2 / 4, 0.23 | 6 / 10, 0.32 |
| +2% | 4 / 7, 0.33 | 2 / 4, 0.25 | 2 / 5, 0.29 | 8 / 10, 0.11 |
| +3% | 7 / 7, 0.00 | 2 / 5, 0.33 | 5 / 5, 0.00 | 8 / 11, 0.17 |
| +4% | 6 / 8, 0.14 | 4 / 5, 0.06 | 4 / 5, 0.08 | 10 / 11, 0.04 |
| +5% | 6 / 8, 0.20 | 4 / 6, 0.09 | 4 / 6, 0.13 | 10 / 12, 0.07 |
| +6% | 6 / 9, 0.27 | 4 / 6, 0.16 | 4 / 6, 0.19 | 12 / 12, 0.00 |
| +7% | 9 / 9, 0.00 | 4 / 6, 0.21 | 4 / 7, 0.24 | 11 / 13, 0.08 |
| +8% | 9 / 10, 0.02 | 4 / 7, 0.27 | 4 / 7, 0.31 | 11 / 13, 0.12 |
| +9% | 8 / 10, 0.15 | 7 / 7, 0.00 | 7 / 7, 0.00 | 10 / 14, 0.30 |
| +10% | 10 / 11, 0.02 | 7 / 8, 0.00 | 7 / 8, 0.02 | **14 / 15, 0.01** |
| +11% | 10 / 11, 0.04 | 6 / 8, 0.14 | 6 / 8, 0.16 | **13 / 15, 0.09** |
| +12% | 9 / 12, 0.20 | 6 / 8, 0.19 | 6 / 9, 0.21 | **13 / 15, 0.13** |
| +13% | 9 / 12, 0.26 | 6 / 9, 0.25 | 6 / 9, 0.28 | **13 / 15, 0.16** |
| +14% | 9 / 13, 0.33 | 6 / 9, 0.31 | 8 / 9, 0.06 | **14 / 15, 0.08** |
| +15% | 12 / 13, 0.04 | 9 / 10, 0.01 | 7 / 10, 0.24 | **14 / 15, 0.09** |

At tt the largest loss is 0.33 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15% to -14%, where the best S21 falls to 18.48 dB against 18.49 dB with no offset.
At ss_hot the largest loss is 0.33 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15% to -9%, where the best S21 falls to 16.78 dB against 17.09 dB with no offset.
At ss_cold the largest loss is 0.31 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of -15% to -10%, where the best S21 falls to 18.96 dB against 19.19 dB with no offset.
At ff_cold the largest loss is 0.32 dB, within 1 dB at every offset. The best code is at the end of the range at offsets of +10% to +15%, where the best S21 falls to 18.65 dB against 18.76 dB with no offset.

Note that the offsets are taken from the model's own centres. At zero offset the model's best code at 2.44 GHz sits two codes above the transistors' calibrated code at every corner in this run (6 against 4 at tt, 4 against 2 at ss_hot and ss_cold, 9 against 7 at ff_cold), because the model's stage 1 is the calibrated code's while the transistors' stage 1 loses gain at the higher codes. The transistors therefore sit near -4% in this table, and the trim range keeps less margin on the low side than the table shows.

## Package ground from 0 to 1 nH

The IP's VSS reaches the board's ground through the package ground (0.5 nH at Q = 10 in every bench). `make package` runs tools/package.py, which takes the sparam bench's deck at tt and ff_cold from `signoff sim`, sets the ground's inductance from 0 to 1 nH in copies inside its run folder, and returns the 50 ohm load either to the IP's VSS (as the benches do) or to the board's ground beside the source. K and abs(delta) are the worst over every code from 0.1 to 10 GHz, and S11 (worst in the band) and S21 at 2.44 GHz are taken at the calibrated code. The table below is the run's package.md, from `make package` on commit e6b9a80 (with the supply choke, the redrawn core and the re-centred trim range).

| Corner | Load returned to | Ground (nH) | K min | abs(delta) max | S11 (dB) | S21 (dB) | Meets K > 1 and S11 <= -8 dB |
|---|---|---|---|---|---|---|---|
| tt | IP's VSS | 0 | 12.32 | 0.590 | -15.8 | 17.76 | yes |
| tt | IP's VSS | 0.1 | 12.31 | 0.587 | -15.2 | 17.75 | yes |
| tt | IP's VSS | 0.2 | 12.27 | 0.584 | -14.6 | 17.74 | yes |
| tt | IP's VSS | 0.3 | 12.21 | 0.581 | -14.1 | 17.73 | yes |
| tt | IP's VSS | 0.5 | 12.03 | 0.575 | -13.2 | 17.71 | yes |
| tt | IP's VSS | 0.7 | 11.82 | 0.607 | -12.5 | 17.69 | yes |
| tt | IP's VSS | 1 | 11.39 | 0.649 | -11.5 | 17.64 | yes |
| tt | board | 0 | 12.32 | 0.590 | -15.8 | 17.76 | yes |
| tt | board | 0.1 | 1.74 | 0.587 | -13.6 | 19.02 | yes |
| tt | board | 0.2 | 0.41 | 0.584 | -8.9 | 20.20 | no |
| tt | board | 0.3 | -0.02 | 0.596 | -4.4 | 21.54 | no |
| tt | board | 0.5 | -0.35 | 1.407 | 3.5 | 25.76 | no |
| tt | board | 0.7 | -0.49 | 3.276 | 12.2 | 31.78 | no |
| tt | board | 1 | -0.59 | 12.116 | 22.4 | 39.15 | no |
| ff_cold | IP's VSS | 0 | 7.69 | 0.602 | -12.1 | 18.12 | yes |
| ff_cold | IP's VSS | 0.1 | 7.68 | 0.606 | -11.8 | 18.08 | yes |
| ff_cold | IP's VSS | 0.2 | 7.66 | 0.625 | -11.5 | 18.05 | yes |
| ff_cold | IP's VSS | 0.3 | 7.63 | 0.644 | -11.3 | 18.19 | yes |
| ff_cold | IP's VSS | 0.5 | 7.53 | 0.678 | -10.7 | 18.16 | yes |
| ff_cold | IP's VSS | 0.7 | 7.41 | 0.711 | -10.3 | 18.12 | yes |
| ff_cold | IP's VSS | 1 | 7.21 | 0.747 | -9.6 | 18.05 | yes |
| ff_cold | board | 0 | 7.69 | 0.602 | -12.1 | 18.12 | yes |
| ff_cold | board | 0.1 | 0.89 | 0.600 | -9.6 | 19.34 | no |
| ff_cold | board | 0.2 | -0.05 | 0.644 | -5.0 | 20.60 | no |
| ff_cold | board | 0.3 | -0.34 | 1.268 | -0.6 | 22.45 | no |
| ff_cold | board | 0.5 | -0.57 | 5.370 | 8.9 | 26.28 | no |
| ff_cold | board | 0.7 | -0.66 | 10.939 | 16.6 | 34.35 | no |
| ff_cold | board | 1 | -0.73 | 5.820 | 20.7 | 35.96 | no |

With the load on the IP's VSS, every inductance up to 1 nH keeps K above 7 and S11 at or below -9.6 dB at both corners. With the load on the board's ground, no package ground passes at ff_cold: 0.1 nH already takes K to 0.89 and S11 to -9.6 dB, and at tt 0.1 nH is the largest that passes. The load must therefore return to the IP's own VSS.

## Trim range over load coil offsets

`make offsets` runs the sparam bench at tt, ss_hot, ss_cold and ff_cold with L2 scaled from -10% to +10% in 2% steps, through a generated copy of the top level and of the sparam deck in build/verify/offsets (`python3 tools/offsets.py --out build/verify/offsets`, which calls `signoff sim` on a generated configuration that includes signoff/arbtunedlna.toml, two runs at a time). The product keeps its nominal L2 of 3.75 nH. The best code is the one with the highest S21 at 2.44 GHz. This run was on the tree of commit e6b9a80, with the redrawn core, the package ground and the supply choke. The run's tree also held uncommitted edits of the README and the review table, which change no circuit or bench.

Each cell gives the best code, its distance from the nearer end of the range (the trim_centring row asks for at least 4), and its S21 at 2.44 GHz.

| L2 offset | L2 (nH) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -10% | 3.375 | 10 (5, 17.96 dB) | 7 (7, 15.76 dB) | 7 (7, 18.23 dB) | 14 (**1**, 18.53 dB) |
| -8% | 3.450 | 9 (6, 18.06 dB) | 6 (6, 15.88 dB) | 6 (6, 18.33 dB) | 13 (**2**, 18.63 dB) |
| -6% | 3.525 | 8 (7, 18.16 dB) | 6 (6, 16.01 dB) | 6 (6, 18.43 dB) | 12 (**3**, 18.72 dB) |
| -4% | 3.600 | 8 (7, 18.28 dB) | 5 (5, 16.11 dB) | 5 (5, 18.51 dB) | 12 (**3**, 18.79 dB) |
| -2% | 3.675 | 7 (7, 18.39 dB) | 5 (5, 16.23 dB) | 5 (5, 18.61 dB) | 11 (4, 18.88 dB) |
| +0% | 3.750 | 7 (7, 18.49 dB) | 4 (4, 16.32 dB) | 4 (4, 18.68 dB) | 10 (5, 18.97 dB) |
| +2% | 3.825 | 6 (6, 18.58 dB) | 4 (4, 16.45 dB) | 4 (4, 18.79 dB) | 10 (5, 19.04 dB) |
| +4% | 3.900 | 6 (6, 18.69 dB) | 4 (4, 16.55 dB) | 4 (4, 18.86 dB) | 9 (6, 19.11 dB) |
| +6% | 3.975 | 5 (5, 18.75 dB) | 3 (**3**, 16.63 dB) | 3 (**3**, 18.92 dB) | 8 (7, 19.17 dB) |
| +8% | 4.050 | 5 (5, 18.86 dB) | 3 (**3**, 16.74 dB) | 3 (**3**, 19.00 dB) | 8 (7, 19.26 dB) |
| +10% | 4.125 | 5 (5, 18.92 dB) | 3 (**3**, 16.81 dB) | 2 (**2**, 19.06 dB) | 8 (7, 19.31 dB) |

The range keeps 4 codes at both ends from -2% to +4% of L2. Below -2% ff_cold's best code comes within 3 codes of the top, and from +6% the slow corners' within 3 codes of the bottom. The best code stays inside the range (1 to 14) over the whole sweep, so the search still finds a peak, but a margin under 4 codes is a failure of the centring goal. At the nominal L2 the slow corners sit exactly 4 codes from the bottom and ff_cold 5 from the top. The spread from ss to ff_cold is 6 codes, so the 4-code goal leaves one code of slack in all. Other rows (S11, K, calibration loss) were not run over the offsets.
