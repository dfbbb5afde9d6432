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

Every figure below is from the schematic (no block is drawn yet). Each was made by `signoff sim signoff/arbtunedlna.toml BENCH --corner CORNER` on the tree of the commit that adds this table, and the whole sign-off run of `.ci/run` on that tree gave the same figures, except at ss_hot as noted below. Figures at the calibrated code are the worst over every code whose S21 at 2.44 GHz lies within 1 dB of the best code's. A figure in bold misses its row and stands in `signoff/pending`.

| Row | Specification | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | >= 13 dB | 16.7 dB | 13.4 dB | 13.6 dB | 18.5 dB | sparam |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -18.0 dB | -20.3 dB | -21.2 dB | -14.6 dB | sparam |
| Rollett K, 0.1 to 10 GHz | > 1 | 16.4 | 24.1 | 25.2 | 9.3 | sparam |
| Rollett abs(delta) | < 1 | 0.59 | 0.58 | 0.59 | 0.64 | sparam |
| Noise figure | <= 5.0 dB | 3.52 dB | 4.74 dB | 3.43 dB | 2.72 dB | noise |
| Supply rejection | >= 25 dB | 44.5 dB | 42.5 dB | 42.1 dB | 43.8 dB | supply |
| Calibration time | <= 1.5 us | 1.36 us | 1.36 us | 1.36 us | 1.34 us | cal |
| Calibration loss | <= 1 dB | 0.02 dB | **1.18 dB** | **1.63 dB** | 0 dB | cal |
| Tone gain after calibration | >= 13 dB | 16.9 dB | **12.4 dB** | **11.4 dB** | 18.2 dB | cal |
| Comparator threshold h | (no row) | 11 mV | 9 mV | 11 mV | 13 mV | cmp_threshold |
| Start-up time | <= 300 ns | 190 ns | 253 ns | **308 ns** | 161 ns | startup |
| Stack current after start-up | >= 0.5 mA | 2.14 mA | 2.17 mA | 1.40 mA | 1.88 mA | startup |
| Output with no input | <= -40 dBV | -213 dBV | -190 dBV | -180 dBV | -226 dBV | startup |
| Receive power, calibration idle | <= 9 mW at tt | 4.29 mW | | | | power |

The mismatch run (8 samples at tt) gave a calibration time of 1.36 us in every sample and a calibration loss of 0 to 0.25 dB. The logic bench reports 0 failed checks and the reset test 0 unknown outputs. The stock OpenROAD flow routes the logic with no violation, with setup and hold slack of 5.82 ns and 0.27 ns at the slow corner and 5.92 ns and 0.10 ns at the fast corner, under a 5% derate. One complete calibration run at ss_cold took 94 s of CPU time.

The misses at ss_hot and ss_cold come from the detector and hold, not from the amplifier: the small-signal S21 of the best code is 14.3 dB at ss_hot and 14.2 dB at ss_cold. At ss_cold the hold switches barely conduct at the detector's 0.80 V and the search keeps code 0. At ss_hot the detector output is clipped near VDDA, so the choice there rests on millivolt drifts: the whole sign-off run kept code 8 (1.18 dB, shown in the table), and `signoff sim` on the same tree kept code 15 (5.30 dB, tone gain 8.2 dB).

## Setup and use

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Verilator and the SKY130 PDK under `$PDK_ROOT`. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

`make all` builds the co-simulation library, build/cal_cosim.so, from Verilator's model of the logic and the project's own shim, and draws the core into build/lna_core.gds. ngspice's vlnggen is not used, because its shim frees the model's context at the end of set-up and can lose an output event when ngspice rejects a timestep. Build it and run the sign-off of the whole IP:

    make all && signoff run signoff/arbtunedlna.toml

The drawn core has its own sign-off, signoff/lna_core.toml, with DRC, LVS, extraction and the core bench. Run the tests:

    python3 -m pytest -v tests

`bash .ci/run` installs what it uses, builds, runs the tests and signs off every configuration in `signoff/`, as CI does.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input, the source of M1 |
| RFOUT | out | 50 ohm RF output, through the series match capacitor |
| VDD_PKG | supply | package supply, 1.62 to 1.98 V, through the 1 nH bond wire |
| VSS | supply | ground |
| EN | in | enables the bias; its rise starts the calibration |
| CLK | in | 50 MHz calibration clock, used by the logic only |
| DONE | out | high once the calibrated code is applied |

The analog top level, circuits/arbtunedlna.spice, meets the logic at these pins. Each logic output enters through a kit buffer (sky130_fd_sc_hd__buf_2), and each return leaves through a kit inverter (sky130_fd_sc_hd__inv_1), so it arrives at the logic active low.

| Pin | Direction | Function |
|---|---|---|
| code3 to code0 | from logic | trim code of the load tank bank, 8 while in reset |
| det_en | from logic | enables the detector and its bias current |
| strobe | from logic | clocks the StrongARM comparator, one cycle for each code |
| upd | from logic | closes the hold switch (during the settle wait and after each accepted code) |
| better_n | to logic | low when the detector exceeded the held level by the threshold at the last strobe |
| ready_n | to logic | low once vb1, and so the stack current, is near its final level |

EN must stay low until VDD_PKG has settled between 1.62 and 1.98 V. If the supply ramps with EN high, EN must then be pulsed low to restart the calibration, because ready shows only that the bias current is up.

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

Device sizes come from the project's own gm/ID tables in `gmid/`, made by `make gmid` (tools/gmid.py), with the plot in doc/gmid.png.

## Layout

layout/lna_core.py draws lna_core with gdstk (`make layout`), and `make layout-png` renders doc/lna_core_layout.png from it. The cell is 346 um by 316 um. The bypass and decoupling MIMs share one met3 plate on VSS along the bottom. M1 (12 fingers) sits in a VSS guard ring, M2 (24 fingers) in a deep n-well tied to VDDA with its isolated p-well on s2, and the trim bank is a 4 x 4 array of unit MIMs (15 units and a dummy with both plates on d2) with the 8-unit bit spread over the array and each unit's switch beside it. Every port is labelled on metal in the top cell. Every whole-circuit bench of signoff/arbtunedlna.toml simulates the core as Magic extracts it (capacitance only), so the core's schematics carry no estimated wire loads. Note that Magic's extraction counts met4 over met3 inside every MIM, about 4% more than the MIM's own capacitance, and the untrimmed interstage tank is centred for that.

![lna_core layout](doc/lna_core_layout.png)

## Calibration

The logic is held in reset while EN or ready is low, with code 8 applied. ready rises once vb1, the gate level of the input device, is within a few percent of its final level. Once EN and ready are both high, the logic tracks the detector on the hold capacitor for 4 cycles while the stack current settles. Then for each code from 0 to 15 it applies the code, strobes the comparator and, when the detector exceeds the held level by the threshold (always for code 0), updates the hold and records the code. It then applies the best code, raises DONE and drops det_en. DONE rises 55 or 56 cycles after ready, depending on its phase to CLK (1.22 us after EN at ss_cold in the cal bench).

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
| threshold | command | twelve mismatch copies of the comparator against a staircase, the detector on a tone at each code's level, supply steps at leads of 2 to 10 ns and ripple, AC of every code, at 1.62 and 1.98 V | h_mv, sigma_mv, e and its terms, slope_mv_db, h_margin_mv, loss_bound_db, levels and overdrives |
| det_idle | deck | detector and comparator on their own supply pin, enabled and idle | currents |
| cal | command | AC of every code, then the whole circuit with the logic in d_cosim, supply ripple and a 30 mV step before the peak code's strobe, on the same mismatch sample | done_us, loss_db, tone_gain_db, step_lead_ns |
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

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI prints. The design review and its coverage are in doc/design_review.rst, and the design failures met so far in doc/failures.md.
