# arbtunedlna

arbtunedlna is a 2.44 GHz low-noise amplifier IP for the radio of a wireless microcontroller, on SKY130. A common-gate input stage, gm-boosted by a 1:1 transformer at a coupling of 0.7, carries the same DC current as a common-source stage stacked above it through an interstage tank. At start-up a calibration loop steps a 4-bit MIM bank on the output tank through all sixteen codes and keeps the code with the highest detector level. After the calibration a low-gain mode, selected by the LG pin, shunts the interstage node and trades about 12 dB of gain for 12 dB of IIP3. It is supplied from 1.62 to 1.98 V through a 1 nH bond wire and an on-chip 5 nH choke, its VSS reaches the board through a 0.5 nH package ground, and it works from -40 to 85 C.

```
 VDD_PKG --[bond 1 nH]--[choke 5 nH]--+ VDDA ==[100 pF]== VSS --[0.5 nH]-- board
                        |
                      [L2 3.75 nH]         +--[Cout]--> RFOUT (50 ohm to VSS)
                        |                  |
                        d2 ----------------+-- trim bank, 4 bits (MIM + nfet switches)
                        |                  +-- env_det --> cmp_hold --better_n--> cal_fsm
          g2 <-Cc--+   M2 (CS, own n-well)                  ^ upd, strobe        | code, det_en, lg
  vb2 -R-+-Cg2-VSS |    |                                   +--------------------+
                   |    s2 ==[20 pF]== VSS                 bias_cgm --ready_n--^
                   |   [L1 6.9 nH]  interstage tank, R_d1 near 1 kohm
                   +--- d1 --[3 pF]--[145]--[nfet]-- VSS   low-gain shunt, gate on lg
                        |
                       M1 (CG)  g1 -[2.2]-[Lp 10 nH]-- vb1 ==[10 pF]
                        |                 k = 0.7, vg = -0.7 vs
 RFIN (50 ohm) -------- s1 --[Ls 10 nH]-- VSS
```

## Results

The datasheet, doc/datasheet.md, gives every row at every corner with its limit and margin, the figures of both gain modes, the transistor and modelled IIP3 and P1dB, the model's parameters, the calibration's threshold figures and the plots. Its figures come from `signoff run` of both configurations in `.ci/run` on a clean clone of commit e6e1794, with an empty HOME, which passed in 16.9 minutes on 8 cores and ended `SIGNOFF OPEN` for arbtunedlna (49 of 54 rows met) and `SIGNOFF PASS` for lna_core. Its 233 figures of arbtunedlna and those of lna_core equal, to the last digit, those of the sign-off run of commit 453568b, from which the datasheet's tables and plots were generated. The commits between them factor the intermod bench and the noise, supply and tone measurements, and the commits after e6e1794 change only documents. The core is the netlist that Magic extracts from the drawn layout, and the bias, detector, comparator and kit cells are their schematics. Every bench has the package: a 0.5 nH ground between the IP's VSS and the board, the load on the IP's VSS and the output taken across it.

| Figure | Worst over the corners | Limit |
|---|---|---|
| S21 at 2.44 GHz, calibrated code | 14.9 dB (ss_hot) | >= 13 dB |
| Noise figure, with M1's gate-resistance estimate | 4.75 dB (ss_hot) | <= 5.0 dB |
| S11, 2.40 to 2.48 GHz | -11.1 dB (ff_cold) | <= -8 dB |
| Supply rejection | 28.1 dB (ff_cold) | >= 25 dB |
| Rollett K | 8.7 (ff_cold) | > 1 |
| Calibration time, corners and 8 mismatch samples | 1.20 us (ss_hot, ss_cold) | <= 1.5 us |
| Calibration loss, corners and 8 mismatch samples | 0.57 dB (tt, mismatch) | <= 1 dB |
| Tone gain after calibration | 14.4 dB (ss_hot) | >= 13 dB |
| Receive power at tt | 5.74 mW | <= 9 mW |
| Model's peak S21 less the transistors', high and low gain | 0.24 and 0.21 dB | <= 1 dB |
| Gain step, high less low gain | 10.6 dB (ss_hot) to 13.5 dB (tt, ff_cold) | 10 to 14 dB |
| S11 and noise figure in low gain | -12.3 dB (ff_cold), 9.2 dB (ss_hot) | <= -8 dB, <= 10 dB |
| Input IIP3 and P1dB in low gain, transistors | -1.7 dBm, -11.1 dBm (ss_cold) | >= -5 dBm, >= -15 dBm |
| Input IIP3 and P1dB in high gain, transistors | -15.6 dBm, -24.6 dBm (ff_cold) | |
| Output settled after an LG edge | 3.2 ns (tt) | <= 100 ns |
| Low-gain switch's Vgs less Vth at -10 dBm | 787 mV (ss_cold) | >= 300 mV |
| Best code's distance from the ends of the trim range | 5 codes | >= 4 codes |
| Largest device voltage, core and detector, both modes | 1.97 V (ff_cold) | <= 1.95 V |
| Floating nets in the extracted core | 0 | 0 |

The five rows that miss are the project's own, and each stands in `signoff/pending` with its recorded attempts: the two threshold-budget rows, the 4.5 dB noise budget at ss_hot, and the device voltages at ff_cold in both modes, where the gates driven from VDDA see the 1.98 V supply less about 35 mV. The stretch noise figure (4.0 dB) is missed at ss_hot, and the stretch S11 (-10 dB) is met at every corner. Every planted fault was caught, and the drawn core is clean in KLayout's and Magic's DRC, matches its schematic in LVS and has no floating net. Every row of the specification also holds at the six crossings of the ranges in doc/verification.md.

## Setup and use

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, OpenVAF, Verilator and the SKY130 PDK under `$PDK_ROOT`. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

`make all` builds the co-simulation library, build/cal_cosim.so, from Verilator's model of the logic and the project's own shim, and draws the core into build/lna_core.gds. ngspice's vlnggen is not used, because its shim frees the model's context at the end of set-up and can lose an output event when ngspice rejects a timestep. Build it and run the sign-off of the whole IP:

    make all && signoff run signoff/arbtunedlna.toml

The drawn core has its own sign-off, signoff/lna_core.toml, with DRC, LVS, extraction and the core bench. Run the tests:

    python3 -m pytest -v tests

`bash .ci/run` installs what it uses, builds, runs the tests and signs off every configuration in `signoff/`, as CI does.

## Blocks

| Block | File | Function |
|---|---|---|
| CG stage | circuits/lna_cg.spice | M1, 36 fingers of 1 um at L = 0.15 um with the gate strapped at both ends (about 2.2 ohm, carried as Rg1_est at g1), gm1 (1 + k) = 20 mS for a 50 ohm input, with gate damping |
| CS stage | circuits/lna_cs.spice | M2, 120 um in a deep n-well with its body on s2, Cc and Cg2 divider, 20 pF source bypass, series output match |
| Low-gain shunt | circuits/lg_shunt.spice | 3 pF MIM (bottom plate on d1), 145 ohm poly resistor and a 48 um nfet switch with its source on VSS, its off drain held at VSS through 40 kohm |
| Trim bank | circuits/trim_bank.spice | 15 units of 50 fF in binary groups, nfet switches, off drains held from vb1 by low-Vt pull-ups |
| Core | circuits/lna_core.spice | both stages, the bank, the low-gain shunt, bias bypass and 100 pF of supply decoupling; drawn by layout/lna_core.py |
| Bias | circuits/bias_cgm.spice | beta multiplier with start-up, the M1 replica at M1's own Vds, the vb2 replica on a Vbe and IR-drop reference that holds d1 near 0.60 V, detector current, ready from the M1 replica |
| Detector references | circuits/det_ref.spice | vbdet from a replica of the detector follower, which stays on after the search, and vbh for the threshold, off with the detector, both referred to VSS |
| Detector | circuits/env_det.spice | nfet source follower AC-coupled from d2 and biased from vbdet, peak hold and a 1 kohm filter into the sample capacitor, off when det_en is low |
| Comparator and hold | circuits/cmp_hold.spice | StrongARM with a pfet input pair and a weak tail, threshold from a MIM ratio precharged to vbh, NOR latch, nfet sample and hold switches with dummies onto 1 pF |
| Passives | circuits/passives.spice | coils, transformer, supply bond and package ground, each with Q = 10 at 2.44 GHz |
| Top | circuits/arbtunedlna.spice | the blocks, the passives, the supply choke, M1's gate-resistance estimate and the kit buffers and inverters at the logic pins |
| Logic | rtl/cal_fsm.sv | the calibration search and the LG synchroniser, which passes LG to the core only after DONE, wrapped for d_cosim by rtl/cal_cosim.v |
| Co-simulation shim | cosim/cal_shim.cpp | loads the Verilator model of rtl/cal_cosim.v into d_cosim |
| Model | model/lna.va | Verilog-A model of the two tanks with their cubic terms and a second stage 1 for low gain, fitted by benches/model.py and simulated through OSDI |

Device sizes come from the project's own gm/ID tables in `gmid/`, made by `make gmid` (tools/gmid.py), with the plot in doc/gmid.png.

## Layout

layout/lna_core.py draws lna_core with gdstk (`make layout`), and `make layout-png` renders doc/lna_core_layout.png from it. The cell is 346 um by 316 um. The bypass and decoupling MIMs share one met3 plate on VSS along the bottom. M1 (36 fingers of 1 um, gate strapped at both ends) sits in a VSS guard ring, M2 (24 fingers, gate strapped at both ends) in a deep n-well tied to VDDA through the n-tap ring's strip onto the decoupling plate, with its isolated p-well on s2, and the trim bank is a 4 x 4 array of unit MIMs (15 units and a dummy with both plates on d2) with the 8-unit bit spread over the array and each unit's switch and pull-up beside it. The pull-ups' sources and n-wells share a hold bus that runs to Cvb1's plate. Every port is labelled on metal in the top cell. Every whole-circuit bench of signoff/arbtunedlna.toml simulates the core as Magic extracts it (capacitance only), so the core's schematics carry no estimated wire loads. Note that Magic's extraction counts met4 over met3 inside every MIM, about 4% more than the MIM's own capacitance, and the untrimmed interstage tank is centred for that.

![lna_core layout](doc/lna_core_layout.png)

## Benches

Every deck runs as it stands in ngspice. The whole-circuit decks include benches/pins.sp, the package of the board: VDD_PKG behind the bond, the IP's VSS on the board through the 0.5 nH package ground, and EN and the code pins driven from the board. The RF source returns to the board, the 50 ohm load to the IP's VSS as the on-chip next stage would, and every output is taken across the load, V(RFOUT) - V(VSS). A command bench writes its corner, netlists and levels into a parameter file in its run folder, which its deck includes.

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| sparam | deck and post | AC of both ports, 0.1 to 10 GHz and the band, every code | s21_db, s11_db, k_min, delta_max, peak_code, peak_code_margin |
| lowgain | deck and post | every code in high gain over the band, then in low gain: AC of both ports, the package supply alone, and .noise | step_min_db, step_max_db, s11_db, k_min, delta_max, nf_db, rejection_db |
| noise | deck and post | .noise and AC in the band, every code, source at 290 K | nf_db |
| supply | deck and post | AC from VDD_PKG and from RFIN, every code | rejection_db |
| oppoint | deck and post | 1 us transient at code 8, levels averaged over the last 100 ns, Vdsat from the gm/ID tables | stack_ma, d1_v, m1_margin_mv, m2_margin_mv, g2_headroom_mv |
| startup | deck and post | EN edge, and a supply ramp with EN high | settle_ns, stack_ma, quiet_dbv |
| power | deck and post | 1 us transient with the logic pins in the done state | rx_mw |
| cmp_threshold | deck | the comparator and hold alone, against a 2 mV staircase | h_mv |
| threshold | command | twelve mismatch copies of the comparator against a staircase, the detector on a tone at each code's level, 30 mV supply steps down and up at leads of 2 to 10 ns before the peak code's strobe, and ripple, AC of every code, at 1.62 and 1.98 V | h_mv, sigma_mv, e and its terms, slope_mv_db, h_margin_mv, loss_bound_db, levels and overdrives |
| det_idle | deck | detector and comparator on the packaged supply, current through a 0 V meter, enabled and idle | currents |
| devices | command | the peak code by AC, then a -25 dBm tone at the peak code and at code 0, and a -10 dBm tone in low gain with the detector off, the largest abs(Vds), abs(Vgs) and abs(Vgd) of every core and detector transistor, and the low-gain switch's least Vgs less its threshold | vmax_v, lg_vmax_v, lg_switch_od_mv |
| cal | command | AC of every code, then the whole circuit with the logic in d_cosim, supply ripple and a 30 mV step before the peak code's strobe, on the same mismatch sample | done_us, loss_db, tone_gain_db, step_lead_ns |
| model | command | AC of every code with d1 probed, 2.44 GHz transients at five levels, the same at the calibrated code in low gain, the fit of both modes, then the Verilog-A model in ngspice through OSDI | peak_error_db, lg_peak_error_db, lg_stage1_residual_db, peak_s21_db, fitted parameters, iip3_dbm, p1db_dbm and their lg_ twins |
| intermod | command | the calibrated code by AC, then two tones at 2.44 and 2.45 GHz at four levels and one tone at ten levels in each mode, and LG up and down under a -30 dBm tone, on the whole circuit | high_iip3_dbm, low_iip3_dbm, high_p1db_dbm, low_p1db_dbm, lg_settle_ns |
| core | deck and post | AC of the drawn core alone with its lumped coils, bias pins fed through 1 kohm (signoff/lna_core.toml) | s21_db |
| extracted | command | the count of floating nets (Rfloat) in the extracted netlist of the core (signoff/lna_core.toml) | floating_nets |
| logic | command | Verilator self-checking bench and Icarus reset test | failures, unknown_outputs |
| flow | command | the stock OpenROAD flow on the logic, slow and fast corners | flow slacks and violations |

The measurements are product code in `measure/`, tested in `tests/`. Noise figure is referred to a 290 K source: the source resistor is held at 290 K through its dtemp, the load is noiseless, and a noise analysis taken over the wrong port pair is refused.

## Records outside CI

Runs too long for CI are make targets whose logs go to build/verify/, and their results, failures too, are recorded in doc/verification.md:

| Target | What it runs |
|---|---|
| `make crossings` | sparam, lowgain, noise, supply, startup, power, oppoint, threshold and det_idle at six crossings of the specification's ranges (verify/crossings.toml), and the cal bench with a -35 dBm tone at ff_cold |
| `make mismatch` | 30 fixed-seed mismatch samples of the cal bench at ss_cold |
| `make linearity` | the model bench at every corner, then two-tone IIP3 and P1dB over input level in both gain modes and the calibration search across tank offsets of -15% to +15%, from the model alone |
| `make package` | the sparam bench with the package ground from 0 to 1 nH and the load on the IP's VSS or on the board, at tt and ff_cold (tools/package.py) |
| `make offsets` | the sparam bench with L2 from -10% to +10% in 2% steps at the four corners, the best code and its margin to the ends (tools/offsets.py) |
| `make upstep` | 30 mV supply steps down and up before the strobe of every code, at leads of 2, 3, 5 and 10 ns, at the four corners (verify/upstep.toml), with the worst residue per code, lead and direction in build/verify/upstep_worst.log |

## Datasheet plots

`make datasheet-plots` runs the sparam and lowgain benches at tt, the noise bench at each corner, and the cal, model and intermod benches at tt with `signoff sim` into build/datasheet/, two at a time, and then tools/datasheet_plots.py, which writes the PNGs in doc/plots/. Each run is recorded beside its folder (NAME.run) with its command, corner and commit, and each figure prints that in its footer. The PNGs are generated, so you regenerate them rather than edit them. The datasheet's tables are generated too, by tools/datasheet_table.py from the spec/values.csv and the command logs of a whole sign-off run, between marker lines in doc/datasheet.md.

## Open items

What is not met stands in `signoff/pending`, which CI prints: the two threshold-budget rows (the comparator's threshold against its offset and the decision errors, five attempts recorded), the noise budget of 4.5 dB at ss_hot and the device voltages at ff_cold in both modes (three attempts each, the low-gain row sharing the cause and the attempts of the high-gain one), d1 under its own floor at the slow, cold crossing with low resistors and capacitors, and a `tool:` item for the floating well that signoff's LVS passes, for which the core's own count of floating nets stands in. The design review and its coverage are in doc/design_review.rst, and the design failures met so far in doc/failures.md.
