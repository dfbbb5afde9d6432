# arbtunedlna

arbtunedlna is a 2.44 GHz low-noise amplifier IP for the radio of a wireless microcontroller, on SKY130. A common-gate input stage, gm-boosted by a 1:1 transformer at a coupling of 0.7, carries the same DC current as a common-source stage stacked above it through an interstage tank. At start-up a calibration loop steps a 4-bit MIM bank on the output tank through all sixteen codes and keeps the code with the highest detector level. It is supplied from 1.62 to 1.98 V through a 1 nH bond wire and works from -40 to 85 C.

```
 VDD_PKG --[bond 1 nH]--+ VDDA ==[100 pF]== VSS
                        |
                      [L2 4 nH]            +--[Cout]--> RFOUT (50 ohm)
                        |                  |
                        d2 ----------------+-- trim bank, 4 bits (MIM + nfet switches)
                        |                  +-- env_det --> cmp_hold --better_n--> cal_fsm
          g2 <-Cc--+   M2 (CS, own n-well)                  ^ upd, strobe        | code, det_en
  vb2 -R-+-Cg2-VSS |    |                                   +--------------------+
                   |    s2 ==[20 pF]== VSS                 bias_cgm --ready_n--^
                   |   [L1 6.5 nH]  interstage tank, R_d1 near 1 kohm
                   +--- d1
                        |
                       M1 (CG)  g1 --[Lp 10 nH]-- vb1 ==[10 pF]
                        |                 k = 0.7, vg = -0.7 vs
 RFIN (50 ohm) -------- s1 --[Ls 10 nH]-- VSS
```

## Results

Every figure below is from the whole sign-off run of `.ci/run` on a clean clone of commit d44cccd, which took 12.4 minutes on 8 cores and ended `SIGNOFF OPEN` for arbtunedlna and `SIGNOFF PASS` for lna_core. The core is the netlist that Magic extracts from the drawn layout, and the bias, detector, comparator and kit cells are their schematics. Figures at the calibrated code are the worst over every code whose S21 at 2.44 GHz lies within 1 dB of the best code's. A figure in bold misses its row and stands in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | >= 13 dB | 17.65 dB | 16.71 dB | 17.08 dB | 17.83 dB | sparam |
| S21 of the core alone | >= 13 dB | 17.97 dB | 16.91 dB | 17.77 dB | 17.95 dB | core |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -14.8 dB | -17.3 dB | -23.9 dB | -12.2 dB | sparam |
| Rollett K, 0.1 to 10 GHz | > 1 | 11.5 | 15.9 | 17.8 | 7.3 | sparam |
| Rollett abs(delta) | < 1 | 0.59 | 0.58 | 0.59 | 0.60 | sparam |
| Noise figure | <= 5.0 dB | 3.44 dB | 4.36 dB | 3.00 dB | 2.66 dB | noise |
| Supply rejection | >= 25 dB | 44.9 dB | 45.6 dB | 46.3 dB | 44.6 dB | supply |
| Calibration time | <= 1.5 us | 1.16 us | 1.20 us | 1.20 us | 1.14 us | cal |
| Calibration loss | <= 1 dB | 0.01 dB | 0.03 dB | 0.22 dB | 0.03 dB | cal |
| Tone gain after calibration | >= 13 dB | 18.18 dB | 16.42 dB | 16.47 dB | 18.09 dB | cal |
| Start-up time | <= 300 ns | 110 ns | 159 ns | 183 ns | 102 ns | startup |
| Stack current after start-up | >= 0.5 mA | 2.45 mA | 2.33 mA | 1.67 mA | 2.47 mA | startup |
| Output with no input | <= -40 dBV | -251 dBV | -247 dBV | -234 dBV | -251 dBV | startup |
| Receive power, calibration idle | <= 9 mW at tt | 5.48 mW | | | | power |
| Stack current at code 8 (own row) | 2.2 to 2.7 mA | 2.45 mA | 2.33 mA | **1.67 mA** | 2.47 mA | oppoint |
| d1 (own row) | 0.57 to 0.63 V | 0.614 V | 0.580 V | 0.592 V | 0.621 V | oppoint |
| M1 Vds less Vdsat (own row) | >= 300 mV | 401 mV | 333 mV | 432 mV | 448 mV | oppoint |
| M2 Vds less Vdsat (own row) | >= 500 mV | 1041 mV | 869 mV | 920 mV | 1260 mV | oppoint |
| VDDA less g2 (own row) | >= 100 mV | 356 mV | 186 mV | 166 mV | 595 mV | oppoint |

The threshold budget of the search is held by the project's own rows at 1.62 and 1.98 V at each corner (threshold bench, figures given as 1.62 V / 1.98 V):

| Row or term | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Threshold h | | 9.8 / 10.7 mV | 9.8 / 10.5 mV | 7.2 / 7.8 mV | 8.3 / 9.2 mV |
| Comparator offset sigma | | 2.1 / 2.0 mV | 2.0 / 2.6 mV | 1.9 / 2.1 mV | 1.8 / 1.9 mV |
| Decision errors e | | 12.4 / 12.7 mV | 13.1 / 12.6 mV | 12.7 / 12.8 mV | 11.3 / 12.1 mV |
| Detector slope s | | 31 / 35 mV/dB | 24 / 26 mV/dB | 28 / 30 mV/dB | 29 / 37 mV/dB |
| h - 3 sigma - e | >= 0 | **-8.8 / -8.0 mV** | **-9.3 / -9.8 mV** | **-11.1 / -11.2 mV** | **-8.5 / -8.6 mV** |
| (h + 3 sigma + e) / s + peak-code offset | <= 0.8 dB | **0.91 / 0.84 dB** | **1.21 / 1.18 dB** | **0.91 / 0.88 dB** | **0.86** / 0.73 dB |
| Detector level, 1.62 to 1.98 V | <= 20 mV | 10.1 / 10.4 mV | 8.3 / 8.4 mV | 8.4 / 8.5 mV | 8.9 / 10.0 mV |
| Follower Vds less Vdsat | >= 100 mV | 1279 / 1599 mV | 1333 / 1669 mV | 1326 / 1658 mV | 1303 / 1590 mV |
| Hold switch overdrive | >= 150 mV | 570 / 883 mV | 668 / 998 mV | 526 / 852 mV | 546 / 825 mV |
| Sample switch overdrive | >= 150 mV | 565 / 878 mV | 662 / 993 mV | 520 / 847 mV | 544 / 823 mV |
| Comparator pair overdrive | >= 150 mV | 317 / 606 mV | 456 / 766 mV | 231 / 537 mV | 223 / 479 mV |

The mismatch run (8 samples at tt) gave a calibration time of 1.16 us in every sample and a calibration loss of 0 to 0.49 dB. The logic bench reports 0 failed checks and the reset test 0 unknown outputs. The stock OpenROAD flow routes the logic with no violation, with setup and hold slack of 5.80 ns and 0.27 ns at the slow corner and 5.92 ns and 0.10 ns at the fast corner, under a 5% derate. The drawn core is 346 um by 316 um, clean in KLayout's and Magic's DRC, and matches its schematic in LVS. Both planted faults of the whole IP and the layout fault of the core were caught. The stretch noise figure (4.0 dB) is missed at ss_hot (4.36 dB), and the stretch S11 (-10 dB) is met at every corner.

The search keeps a code within 0.5 dB of the best at every corner and in every mismatch sample, yet the threshold rows miss. The decision errors come to 11 to 13 mV against the 5 mV that the budget assumed, led by the hold's capture after an update (up to 4.5 mV), what the 30 mV supply step leaves at the strobe (about 3.3 mV) and the kickback imbalance (up to 4.5 mV).

## Setup and use

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Verilator and the SKY130 PDK under `$PDK_ROOT`. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

`make all` builds the co-simulation library, build/cal_cosim.so, from Verilator's model of the logic and the project's own shim, and draws the core into build/lna_core.gds. ngspice's vlnggen is not used, because its shim frees the model's context at the end of set-up and can lose an output event when ngspice rejects a timestep. Build it and run the sign-off of the whole IP:

    make all && signoff run signoff/arbtunedlna.toml

The drawn core has its own sign-off, signoff/lna_core.toml, with DRC, LVS, extraction and the core bench. Run the tests:

    python3 -m pytest -v tests

`bash .ci/run` installs what it uses, builds, runs the tests and signs off every configuration in `signoff/`, as CI does.

## Blocks

| Block | File | Function |
|---|---|---|
| CG stage | circuits/lna_cg.spice | M1, 36 um at L = 0.15 um, gm1 (1 + k) = 20 mS for a 50 ohm input, with gate damping |
| CS stage | circuits/lna_cs.spice | M2, 120 um in a deep n-well with its body on s2, Cc and Cg2 divider, 20 pF source bypass, series output match |
| Trim bank | circuits/trim_bank.spice | 15 units of 50 fF in binary groups, nfet switches, off drains held at VDDA |
| Core | circuits/lna_core.spice | both stages, the bank, bias bypass and 100 pF of supply decoupling; drawn by layout/lna_core.py |
| Bias | circuits/bias_cgm.spice | beta multiplier with start-up, the M1 replica at M1's own Vds, the vb2 replica that holds d1 near 0.60 V, detector current, ready from the M1 replica |
| Detector references | circuits/det_ref.spice | vbdet from a replica of the detector follower and vbh for the threshold, both referred to VSS and off with the detector |
| Detector | circuits/env_det.spice | nfet source follower AC-coupled from d2 and biased from vbdet, peak hold and a 1 kohm filter into the sample capacitor, off when det_en is low |
| Comparator and hold | circuits/cmp_hold.spice | StrongARM with a pfet input pair and a weak tail, threshold from a MIM ratio precharged to vbh, NOR latch, nfet sample and hold switches with dummies onto 1 pF |
| Passives | circuits/passives.spice | coils, transformer and bond wire, each with Q = 10 at 2.44 GHz |
| Top | circuits/arbtunedlna.spice | the blocks, the passives and the kit buffers and inverters at the logic pins |
| Logic | rtl/cal_fsm.sv | the calibration search, wrapped for d_cosim by rtl/cal_cosim.v |
| Co-simulation shim | cosim/cal_shim.cpp | loads the Verilator model of rtl/cal_cosim.v into d_cosim |
| Model | model/lna.va | Verilog-A model of the two tanks with their cubic terms, fitted by benches/model.py and simulated through OSDI |

Device sizes come from the project's own gm/ID tables in `gmid/`, made by `make gmid` (tools/gmid.py), with the plot in doc/gmid.png.

## Layout

layout/lna_core.py draws lna_core with gdstk (`make layout`), and `make layout-png` renders doc/lna_core_layout.png from it. The cell is 346 um by 316 um. The bypass and decoupling MIMs share one met3 plate on VSS along the bottom. M1 (12 fingers) sits in a VSS guard ring, M2 (24 fingers) in a deep n-well tied to VDDA with its isolated p-well on s2, and the trim bank is a 4 x 4 array of unit MIMs (15 units and a dummy with both plates on d2) with the 8-unit bit spread over the array and each unit's switch beside it. Every port is labelled on metal in the top cell. Every whole-circuit bench of signoff/arbtunedlna.toml simulates the core as Magic extracts it (capacitance only), so the core's schematics carry no estimated wire loads. Note that Magic's extraction counts met4 over met3 inside every MIM, about 4% more than the MIM's own capacitance, and the untrimmed interstage tank is centred for that.

![lna_core layout](doc/lna_core_layout.png)

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| sparam | deck and post | AC of both ports, 0.1 to 10 GHz and the band, every code | s21_db, s11_db, k_min, delta_max |
| noise | deck and post | .noise and AC in the band, every code, source at 290 K | nf_db |
| supply | deck and post | AC from VDD_PKG and from RFIN, every code | rejection_db |
| oppoint | deck and post | 1 us transient at code 8, levels averaged over the last 100 ns, Vdsat from the gm/ID tables | stack_ma, d1_v, m1_margin_mv, m2_margin_mv, g2_headroom_mv |
| startup | deck and post | EN edge, and a supply ramp with EN high | settle_ns, stack_ma, quiet_dbv |
| power | deck and post | 1 us transient with the logic pins in the done state | rx_mw |
| cmp_threshold | deck | the comparator and hold alone, against a 2 mV staircase | h_mv |
| threshold | command | twelve mismatch copies of the comparator against a staircase, the detector on a tone at each code's level, 30 mV supply steps down and up at leads of 2 to 10 ns before the peak code's strobe, and ripple, AC of every code, at 1.62 and 1.98 V | h_mv, sigma_mv, e and its terms, slope_mv_db, h_margin_mv, loss_bound_db, levels and overdrives |
| det_idle | deck | detector and comparator on their own supply pin, enabled and idle | currents |
| cal | command | AC of every code, then the whole circuit with the logic in d_cosim, supply ripple and a 30 mV step before the peak code's strobe, on the same mismatch sample | done_us, loss_db, tone_gain_db, step_lead_ns |
| model | command | AC of every code with d1 probed, 2.44 GHz transients at five levels, the fit, then the Verilog-A model in ngspice through OSDI | peak_error_db, peak_s21_db, fitted parameters, iip3_dbm, p1db_dbm |
| core | deck and post | AC of the drawn core alone with its lumped coils, bias pins fed through 1 kohm (signoff/lna_core.toml) | s21_db |
| logic | command | Verilator self-checking bench and Icarus reset test | failures, unknown_outputs |
| flow | command | the stock OpenROAD flow on the logic, slow and fast corners | flow slacks and violations |

The measurements are product code in `measure/`, tested in `tests/`. Noise figure is referred to a 290 K source: the source resistor is held at 290 K through its dtemp, the load is noiseless, and a noise analysis taken over the wrong port pair is refused.

## Records outside CI

Runs too long for CI are make targets whose logs go to build/verify/, and their results, failures too, are recorded in doc/verification.md:

| Target | What it runs |
|---|---|
| `make crossings` | sparam, noise, supply, startup, power, oppoint, threshold and det_idle at six crossings of the specification's ranges (verify/crossings.toml), and the cal bench with a -35 dBm tone at ff_cold |
| `make mismatch` | 30 fixed-seed mismatch samples of the cal bench at ss_cold |
| `make linearity` | the model bench at every corner, then two-tone IIP3 and P1dB over input level and the calibration search across tank offsets of -15% to +15%, from the model alone |
| `make upstep` | 30 mV supply steps down and up before the strobe of every code, at leads of 2, 3, 5 and 10 ns, at the four corners (verify/upstep.toml), with the worst residue per code, lead and direction in build/verify/upstep_worst.log |

## Datasheet plots

`make datasheet-plots` runs the sparam bench at tt, the noise bench at each corner, and the cal and model benches at tt with `signoff sim` into build/datasheet/, two at a time, and then tools/datasheet_plots.py, which writes the PNGs in doc/plots/. Each run is recorded beside its folder (NAME.run) with its command, corner and commit, and each figure prints that in its footer. The PNGs are generated, so you regenerate them rather than edit them.

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI prints: the Verilog-A model, its agreement row, the datasheet and the coupling-capacitor fault, the stack current at ss_cold, the two threshold-budget rows, the upward supply step, and the bias's misses at the crossings. The design review and its coverage are in doc/design_review.rst, and the design failures met so far in doc/failures.md.
