# Design failures

Each entry is a failure met while the blocks were brought up, closed over the corners and drawn, with its cause and the fix now in the circuit. An entry marked open has no fix yet and stands in `signoff/pending`.

## M2 had no gate headroom with its body on VSS
The gm/ID tables give a threshold of 0.80 V for nfet_01v8 at L = 0.15 um with 0.6 V of source-to-body bias at tt, so g2 would sit near 1.5 V at tt and above VDDA at ss_cold. M2 was moved into its own deep n-well with the body on s2, which was the planned fallback. g2 now sits at 1.38 V at tt.

## The stack current came out at 1.5 mA
The M1 replica runs at Vds = Vgs (about 1.0 V) while M1 sees 0.57 V, and channel-length modulation at L = 0.15 um made the 1/18 replica ratio give 1.5 mA instead of 2.5 mA. The replica was narrowed to 1/24 of M1 and the reference raised to 20 uA. The stack now carries 2.4 mA at tt.

## S11 rose above 0 dB at 10 GHz
The gate coil resonates with Cgs near 7 GHz, and above that the common-gate input shows a negative resistance (|S11| of +1.5 dB at 10 GHz, K of -195). A 15 ohm series gate resistor alone only moved it to +1.0 dB. A series RC of 96 ohm and 98 fF from the gate to VSS damps it, and K is now above 9 at every corner from 0.1 to 10 GHz.

## S21 at the slow corners fell below 13 dB
With L1 = 5.5 nH the interstage tank is untrimmed and sharp (Q near 10), and at ss_hot the calibrated-code window gave 12.5 dB. L1 was raised to 6.5 nH (R_d1 near 1 kohm) and Cc and Cg2 scaled down to keep the tank at 2.44 GHz and the divider at 0.37. S21 at the calibrated code is now 13.4 dB at ss_hot, 13.6 dB at ss_cold, 16.7 dB at tt and 18.5 dB at ff_cold, and NF at tt fell from 3.64 to 3.52 dB.

## A width skew gave no comparator threshold
The first threshold came from an input device 8% wider on the hold side. Its drain capacitance grew by the same 8%, so the StrongARM discharged both sides at the same rate and the threshold was lost in the kickback offset (about -6 mV, favouring vdet). The threshold now comes from a MIM ratio: a delayed copy of the hold switch's gate edge lifts vhold through Cq once the switch is open.

## The hold switch could not reach vdet
vdet sits near 1.06 V at tt. A pfet with its body on VDDA has a threshold near 1 V there, so the first update left vhold 200 mV above vdet and the search kept code 0 (loss 2.6 dB). The switch and its dummy now sit in an n-well tied to vdet, which removes the body effect.

## Comparator kickback corrupted the held level
The StrongARM inputs (40 um x 1 um) kicked vdet and vhold by over 100 mV at each strobe edge, and the hold update, which starts on the same clock edge as the comparator reset, captured vdet while it was still kicked. The search again kept code 0 (loss 2.5 dB). The comparator now sees vdet through a sampled copy on its own 1 pF, so both inputs float during the decision. The input pair was cut to 10 um x 1 um, and the hold switch closes about 4 ns after upd rises, once the reset kick has returned to vhold.

## The first hold update started from a stale level
Before the search vhold floats near 1.46 V, and the detector can pull its filter node down by only 9 mV/ns (20 uA into 2.2 pF), so the code-0 update left vhold 77 mV above vdet and no later code could beat it. The logic now holds the hold switch closed during the settle wait (16 cycles then, 4 now), so the hold tracks the detector at code 8 and every later update is small. The search then kept code 5 at tt, 0.16 dB below the best.

## The search kept code 0 at the slow corners
At ss_cold vdet sat near 0.80 V, where the pfet sample and hold switches barely conducted even with their n-well on vdet, and the first update left vhold 30 mV above vdet. At ss_hot the follower's output sat at 1.30 V for every code, clipped by its drain at VDDA = 1.62 V. With h at 9 mV the search kept code 8 (1.18 dB) at ss_hot and code 0 (1.63 dB) at ss_cold. The follower's gate is now AC-coupled from d2 and biased from vbdet, a replica level referred to VSS, so vdet sits 0.1 to 0.3 V above VSS at every corner. The sample and hold switches are nfets and the StrongARM has a pfet input pair, each with over 150 mV of overdrive at that level. With these blocks, `signoff sim signoff/arbtunedlna.toml cal --corner CORNER --samples 0` keeps code 4 at tt (0.31 dB below the best), code 3 at ss_hot (0.10 dB), code 4 at ss_cold (0 dB) and code 8 at ff_cold (0.11 dB), with tone gains of 16.5, 13.6, 13.2 and 17.9 dB.

## ready rose before the stack current
ready followed the bias mirror, which was up about 125 ns after EN, while vb1 then charged its 10 pF bypass through the M1 replica and M1 conducted only from about 190 ns. At ss_cold the stack took 308 ns to settle within 5%, over the 300 ns start-up row. The M1 replica branch now carries 11 mirror units (200 uA at tt) instead of 7, so vb1 charges faster, and Rg2 was halved to 10 kohm so that g2 follows vb2 sooner. ready now comes from Mrd, a third of the replica device on vb1, which outgrows a 55 uA pull-up once vb1 is within a few percent of its final level. The logic then waits 4 cycles with the hold tracking the detector, instead of 16. The startup bench (`signoff sim signoff/arbtunedlna.toml startup --corner CORNER`) gives a start-up time of 97 ns at tt, 153 ns at ss_hot, 142 ns at ss_cold and 92 ns at ff_cold, with ready 50 to 131 ns after EN, and the cal bench gives DONE at 1.18 us at tt and 1.22 us at ss_hot and ss_cold.

## The threshold came out at 21 mV
Once the comparator worked on a sampled copy of vdet, its own offset no longer cancelled part of the Cq step, and a 2 mV staircase showed h near 21 mV at tt, about 1.3 dB at the detector's 16 mV/dB. Cq was cut from 2.1 um to 1.4 um square (the MIM model adds 0.15 um to each side), which gives h of 9 to 13 mV over the corners in the cmp_threshold bench. The calibration loss at tt fell from 0.16 dB to 0.02 dB, and the worst of the 8 mismatch samples from 0.42 dB to 0.25 dB.

## Every mismatch sample lost its first strobe in the sign-off run
In the first whole sign-off runs, 7 or 8 of the 8 mismatch samples of the cal bench showed 15 strobes, the one for code 0 missing, while the typical run, and every rerun of the same decks by hand or through `signoff sim`, showed 16. The same deck gave 85087 time points in the sign-off run and 85099 in the reruns, so the timestep sequence differs between them in the last bits. d_cosim cannot take back a co-simulation step, so when ngspice rejects a timestep that holds a clock edge, XSPICE withdraws the output events of that step while the Verilator model keeps the state it reached. The replayed edge then changes nothing, and a shim that reports only changed bits never sends the strobe again. The co-simulation library is now built by the Makefile from Verilator's model and the project's own shim (cosim/cal_shim.cpp), which reports every output bit after each input change, so d_cosim resends whatever it withdrew. The shim also owns the model's VerilatedContext for the whole run, where the vlnggen shim frees it at the end of set-up. The lost strobe was not reproduced outside the sign-off run, so the fix is confirmed only by the sign-off run that follows it.

## The first core layout extracted without a single nfet
Each guard ring drew its p+ implant as one rectangle over the whole ring, so PSDM covered the nfet diffusion inside it. Magic then read no nfet at all, the diffusion became one conductor, and LVS found s1 shorted to d1 and to the substrate, and s2 shorted to d2. The implant is now drawn on each side of the ring only.

## The trim pull-up gates were open
The met1 link from each pull-up's gate contact ended at the edge of the via pad on the gate riser, so the 15 pfet gates came out as 15 nets of their own. The link now covers the via pad, and LVS matches.

## Extraction costs 1.5 dB of S21 at the slow corners
The drawn core (layout/lna_core.py, `signoff extract signoff/lna_core.toml lna_core`) adds 45 fF between d1 and g2, 95 fF from g2 to VSS, 13 fF from d1 to s1 and VSS, and about 90 fF on d2. Most of the d1 and g2 part is met4 over met3 inside Cc and Cg2: Magic's extraction keeps capm on a plane of its own, so it does not screen the top plate's met4 from the bottom plate, and every MIM gains about 84 aF/um2 (4.2%) in parallel. The interstage tank at d1 is not trimmed, so the extra capacitance detunes it. In `signoff sim signoff/arbtunedlna.toml sparam`, run with the core's layout key added to that configuration, S21 at the calibrated code fell from 14.34 to 12.68 dB at ss_hot and from 14.05 to 12.57 dB at ss_cold against the schematic, and the best trim code moved from 5 to 3. Removing the d1 and g2 wiring capacitance from the extracted netlist by hand gave back about 2 dB of peak S21 at ss_hot. The core bench alone, with the bias pins fed from sources, still gives 14.2 dB at ss_hot (`signoff run signoff/lna_core.toml`). The interstage tank was then re-centred above the band at tt (see the note on the interstage tank below), and in the sign-off run of `.ci/run` on commit d44cccd the extracted core gives S21 at the calibrated code of 16.7 dB at ss_hot and 17.1 dB at ss_cold.

## d1 followed the reference current
d1 was set by the M2 replica sitting on the IR drop of the mirror current in a poly resistor. The beta multiplier's current falls at cold, so d1 fell with it, to 0.42 V at ss_cold and 0.48 V at ff_cold against 0.57 V at tt, and M1 had only 0.26 V above Vdsat at ss_cold. r1 now mixes a diode level (Md, 60 um at L = 0.15 um) through Rmix with the IR drop on Rr1, so that the diode's rise at cold cancels the fall of the IR drop. A copy of the L1 drop (Rl1_r2) sits under the replica, because M2's source is s2, not d1. The oppoint bench gives d1 of 0.614 V at tt, 0.580 V at ss_hot, 0.592 V at ss_cold and 0.621 V at ff_cold.

## The M2 replica's mirror ran out of headroom at 1.62 V
With vb2 near 1.43 V, the pfet feeding the M2 replica has only about 0.17 V across it at VDDA = 1.62 V, under its Vdsat of 0.24 V at ss_hot. Its current falls to 82 uA against 106 uA at tt, so the replica reads low and d1 sits 20 mV under 0.60 V at ss_hot. The replica also runs at Vds = Vgs (0.8 V) while M2 sees 0.9 to 1.3 V, and drain-induced barrier lowering at L = 0.15 um moves d1 up at 1.98 V. Rr1 was set to centre the two errors, so d1 stays within 21 mV of 0.60 V. A longer M2 (L = 0.18 um) halves the second error, but it raises M2's threshold by 30 to 90 mV and costs gain, so it was not taken.

## The start-up injector overdrove the mirror
The start-up pull-up was shortened from L = 10 um to 4 um and the injector widened to speed up the bias. The stronger injector pulled pb to 0.43 V at ff_cold, so every mirror delivered too much current for about 50 ns, vb1 overshot to 1.07 V (final 0.99 V), the stack current peaked at 3.2 mA and ready rose during the overshoot. The injector is back at W = 0.42 um, L = 1 um, with the shorter pull-up kept. The stack current now peaks at 2.61 mA at ff_cold, and start-up takes 92 to 153 ns over the corners.

## The interstage tank sat low
In an AC sweep of the whole circuit at code 8, the untrimmed tank at d1 peaked at 2.39 GHz at tt and at 2.28 GHz at ss_hot, and the same sweep over every code at ss_hot gave 14.8 dB at the best code and 14.0 dB at the calibrated code. Cc and Cg2 were cut from 22.3 and 27.4 um square to 21 and 25.6 um square, which keeps the divider and, in the same sweep, puts the d1 peak at 2.46 GHz at tt, 2.34 GHz at ss_hot and 2.56 GHz at ff_cold, above centre at tt so that the wiring of the drawn core moves it down. The estimated wire loads were raised at the same time (d1 50 fF, g2 30 fF, d2 60 fF) and Cfix cut from 6.7 to 5.5 um square to keep the load tank's range. The sparam bench gives S21 at the calibrated code of 17.6 dB at tt, 15.8 dB at ss_hot, 16.5 dB at ss_cold and 17.9 dB at ff_cold.

## The stack current fell at ss_cold
Attempt 1. The first cut ran the M1 replica at Vds = Vgs while M1 sees about 0.55 V. The replica now sits under Mc1, a copy of M2 at M2's current density with a copy of the L1 drop, and over Rdeg, a copy of the input coil's DC drop, so M1 carries 12.1 to 12.7 times the replica's current at every corner. The stack current still falls to 1.71 mA at ss_cold against 2.45 mA at tt (2.37 mA at ss_hot, 2.41 mA at ff_cold), because the reference itself falls. The beta multiplier's current goes as 1/(mu R^2), and at -40 C with the high-resistance corner the replica branch carries 135 uA against 200 uA at tt. Mixing in a current with the opposite temperature drift (the current in Rmix, or a diode level over a poly resistor) was worked through with the operating points of every corner. Each such current also rises at ff_cold, where the resistor is low, so no mix holds all four corners within 10%. A reference whose current does not follow the resistor's process corner was needed.


Attempt 2. The beta multiplier's resistor Rs was moved from res_high_po to n+ diffusion (res_generic_nd, 1 um wide), which has the narrowest corner spread of the kit's resistors. In ngspice it reads 4% low at ss_cold and 14% high at ss_hot against tt, where res_high_po reads 9.5% and 16% high. Every resistor of the kit moves the same way with the corner, so none cancels it outright. The oppoint bench gave 2.45 mA at tt, 2.39 mA at ss_hot, 2.02 mA at ss_cold and 2.41 mA at ff_cold, so ss_cold still missed, because the current still went as 1/(mu R^2).

Attempt 3 (kept). Mn1 was shortened to 0.25 um (4 um wide) and Mn2 widened to 32 um at 1 um, with the diffusion Rs 44.5 um long. The short Mn1's threshold sits 80 to 85 mV above Mn2's at every corner, and that step is most of the voltage across Rs, so that share of the current goes as 1/R and does not follow the cold mobility. With more replica current at cold, d1 rose to 0.632 V at ff_cold, so Rmix was lengthened from 3 to 6 um and Rr1 from 11.5 to 12.5 um, and the IR drop now weighs more than the diode level. The oppoint bench on the extracted core gives 2.46 mA at tt, 2.32 mA at ss_hot, 2.35 mA at ss_cold and 2.63 mA at ff_cold, with d1 from 0.575 to 0.624 V. The M2 replica's own offset (+35 mV at ff_cold, -16 mV at ss_cold) leaves about 5 mV of margin at each end of the d1 window. Mn1 is now 1 um2 against 4 um2 before, so the reference current spreads more between mismatch samples.

Note that signoff runs ngspice with `set ngbehavior=hsa`, and scratch decks for tuning the bias need the same line, because without it the current ratios at the corners came out different.
## A floating StrongARM tail dragged the hold
With the pfet-input StrongARM the tail node floated between strobes and decayed through the input pair, and its Cgs coupling moved the floating vhold by up to 4 mV between strobes, while the sampled copy stayed on vdet. The tail is now held at VSS while the comparator is idle, so every strobe starts from the same state and its kick on vhold returns exactly at reset.

## The detector recovered too slowly for the hold update
With 20 uA in the follower, 3.3 kohm and 2 pF after the peak capacitor, vdet was still 10 mV from its level 20 ns after a 1 dB code step, and the hold, which shares its charge with vdet when it closes, captured a level 5 to 7 mV low. The sink now runs at 40 uA, the follower is 24 um wide so that it conducts near weak inversion at the peaks, and the filter is 1 kohm into the 1 pF sample capacitor. The residue at the strobe fell to under 2 mV at tt.

## A supply return for the hold unbalanced the comparator
A supply step reaches vdet through the gate coupling, high-passed at about 3 ns, while the hold is referred to VSS. Returning Ch to a high-passed copy of VDDA cut the step's error from 6 mV to 3 mV, but the return network added capacitance in series with Ch, so the comparator's kick lifted vhold more than the sampled copy, and h rose from 11.5 mV to 28 mV. Enlarging Ch to 2.3 pF to restore the balance made the hold's charge-sharing dip worse (a capture error of 9 mV). The return was removed, and the supply step stands as a term of the threshold budget.

## A strong StrongARM tail raised the offset spread
With an 8 um tail the comparator resolved within 1 ns of the threshold step, while its inputs were still being kicked, and the latch's own mismatch reached the decision. Twelve mismatch copies at tt gave an offset sigma of 3.1 mV. A 2 um x 0.5 um tail lets the pair integrate first, and with the 1 um long pair the threshold bench gave 1.2 to 2.4 mV over the corners. A 1 um x 1 um tail gave 1.2 mV at tt but took 10 ns to decide, too close to the 20 ns strobe, so it was not kept.

## The detector's sink left saturation at ss_hot
At ss_hot and 1.62 V the tone's peak level put vdet near 0.14 V, and the 1 um long sink sat 7 mV inside triode, which cut the detector slope. The sink and its diode are now 0.5 um long, which leaves 20 mV of margin there.

## The comparator pair lacked overdrive at ff_cold and 1.62 V
On the threshold bench the tone's peak put vdet near 0.31 V at ff_cold and 1.62 V, where the 1 um long pfet pair has a threshold near 1.12 V, so the pair had only 115 mV of overdrive with the tail on. The pair is now 0.5 um long, which gives 184 mV there. Its offset sigma at that corner rose from 1.2 to 2.0 mV (2.0 to 3.9 mV over every corner and supply), and its kickback imbalance fell from 5.6 to 3.4 mV.

## A supply step lingered on the follower's gate
With 27 kohm of gate bias the coupling from d2 decayed over about 3 ns, and the threshold bench found 5.5 to 6.6 mV of the 30 mV step still on vdet 5 ns before a strobe, the largest term of e. The bias resistor was cut to 9 kohm, so the gate settles within about 1 ns, and the step term at ss_hot fell from 5.9 to 3.2 mV while S21 there stayed at 16.7 dB (`signoff sim signoff/arbtunedlna.toml threshold --corner ss_hot`, then sparam). What remains of the step comes from the stack's own transient, not the gate. The threshold margin at ss_hot and 1.62 V rose from -8.7 to -5.4 mV and the loss bound fell from 1.31 to 1.19 dB, both still short of their rows.

## ready stayed low in one mismatch sample in six at ss_cold
In the 30-sample mismatch record of the cal bench at ss_cold (`make mismatch`), 5 samples never left reset. In sample 8 the minimum-size ready device (1 um x 0.15 um) drew a threshold 49 mV high, and its current balanced its 55 uA pull-up at 31.1 uA each, so rdy_n sat at the inverter's threshold and ready never rose. The device is now a copy of the M1 replica finger (3 um x 0.15 um) with a copy of its degeneration resistor, against a pull-up of half the replica current. A short transient of the whole circuit at ss_cold for seeds 1 to 30 then held rdy_n at 72 to 109 mV in every seed, with ready 106 to 122 ns after EN.

## One load tank could not fit every code
The model bench first fitted stage 2 (V(rfout) over V(d1)) with one gain k2 and one Q2 shared by the sixteen codes. On the extracted core at tt the single-code fits gave k2 from 0.69 at code 0 (2.96 GHz) down to 0.53 at code 15 (2.13 GHz) and Q2 from 2.1 up to 3.2, and the shared fit missed by 3.5 dB. The trim changes only the tank's capacitance, so Q2 goes roughly as 1/f02, and the Cc divider and the output match make the gain rise with frequency. A fixed law (gain as f02, Q2 as 1/f02) fitted the normal core to 0.75 dB but missed by 1.6 dB with the coupling-capacitor fault, whose gain no longer rises with f02. Stage 2 now has a gain tilt and a Q tilt, powers of f02 / 2.44 GHz fitted with k2 and Q2, and the joint fit lands within 0.5 to 0.9 dB over the corners (0.2 dB with the fault). The tilts came out at 0.81 to 1.03 for the gain and -0.94 to -1.19 for Q2 (`signoff sim signoff/arbtunedlna.toml model` at each corner).

## Stage 1 of the model changes with the code
The transistors' gain from the EMF to d1 falls from about 7.8 at code 0 to 6.4 at code 15 at tt, so the load tank's code reaches d1 back through stage 2. The model has one stage 1, so it is fitted at the calibrated code (the code with the highest S21 at 2.44 GHz), and model_agreement is taken at that code. Taken over every code, the model's peak fell 1.003 dB below the transistors' at ff_cold in the first run, and the model's error at the code farthest from the calibrated one is 1.2 to 1.5 dB at every corner (1.23 to 1.46 dB in the sign-off run of commit a113e03). The bench prints both (all_codes_peak_error_db and worst_code_error_db) beside the row's figure.

## Later tone transients started from a wrong state
The model bench's transient deck first ran its five tone levels one after another in one ngspice run. Only the first started from the operating point. Each later one started with s2 about 160 mV high and spent tens of ns recovering, so the gain of the stage from the EMF to d1 at -40 dBm came out 1% above its value at -35 dBm. The deck now resets the circuit before each level, and the gain falls monotonically with level at every corner.

## The model ranks the codes one or two codes high
In `make linearity` the model's best code at 2.44 GHz with no tank offset sat two codes above the transistors' calibrated code at every corner (6 against 4 at tt, 4 against 2 at ss_hot and ss_cold, 9 against 7 at ff_cold), and its gain against code is flatter (14.96 dB against 13.73 dB at code 15 at tt). The transistors' stage 1 loses gain as the code rises, and the model's stage 1 is the calibrated code's, so the model's S21 at 2.44 GHz is up to 1.3 dB high at the top codes. Fitting stage 2 over a fixed band around 2.44 GHz fitted stage 2 itself to 0.1 dB but left the ranking as it was, and dividing each code's output by the calibrated code's d1 gave responses that were no longer tanks. The model stays as it is, with its peak gain compared at the calibrated code, and the offset table of `make linearity` is read with the transistors near -4% rather than at 0%.

## IM3 of the model was buried in ngspice's own error
The first two-tone sweep of the model gave an IM3 slope of 2.1 at -50 dBm. At reltol = 1e-6 the time-step control follows the two-tone beat and put products of -67 to -77 dBc into the IM3 bins even for a linear model. The sweep runs at reltol = 1e-8 (a floor near -93 dBc), and the slope is 2.97 to 3.04 from -50 dBm.

## The two-tone region ran past the gain's collapse
`make linearity` on commit 421a30b gave an IIP3 of -15.9 dBm at ss_hot, 2.5 dB under the model bench's -13.4 dBm, and only 7.1 dB above the P1dB. At that corner c31 came out near zero, so the model's gain fell to a null near -18 dBm a tone while its IM3 kept rising 3 dB per dB, and the region of slope 3 +- 0.2 ran from -50 to -16 dBm, through levels whose extrapolations were -32 and -47 dBm. The region now also needs the fundamental's slope within 1 +- 0.1, and the sweep gives -13.5 dBm there, 9.5 dB above the P1dB, with every corner's region ending at -32 dBm. A test sweep of a cubic whose gain nulls inside the sweep covers it.

## The upward supply step leaves more than the downward one (open)
`make upstep` stepped VDD_PKG 30 mV down and up 2, 3, 5 and 10 ns before the strobe of every code at the four corners. The upward step left +3.4 to +3.85 mV of vdet over the held level against -3.0 to -3.48 mV for the downward step, 0.29 to 0.41 mV more at every code and corner, with the sign that lets a code win. The residue barely depends on the code (at most 0.5 mV across the codes at ss_hot) and peaks at a 3 ns lead at tt and ff_cold and a 5 ns lead at the slow corners. No fix yet. The threshold bench now takes the worse of both directions at the peak code, which adds about 0.37 mV to e at tt.

## A clamped detector doubled the slope but not the margin
Attempt 5 at the threshold budget replaced the follower's 9 kohm gate bias with a clamp, an nfet from VDDA whose gate sits on two stacked diodes fed with 10 uA from ib_det, and a high-po bleed to VSS. The clamp holds the gate's lowest point, so the gate's peak rises by twice the tone's amplitude, and the two diodes cancel the clamp's and the follower's thresholds. The threshold bench (`signoff sim signoff/arbtunedlna.toml threshold --corner CORNER`, on the tree of commit d8b7c44 with the clamp in place) gave a slope of 41 to 46 mV/dB at ss_hot and 54 to 69 mV/dB elsewhere, against 24 to 26 mV/dB at ss_hot before. The step term fell to about 1.5 mV and the ripple to 0.5 mV, and the loss bound fell to 0.44 to 0.58 dB at tt, ss_cold and ff_cold but stayed at 0.80 to 0.85 dB at ss_hot. The hold's capture error grew with the slope (-7.3 mV at ss_hot and ss_cold), because the hold opens about 10 ns after it closes, before vdet has recovered from the charge it shares, and the kickback imbalance rose with vdet's level to 3.5 to 7.7 mV. e came to 12.6 to 16.2 mV against an h of 10 to 13 mV, so the margin stayed at -8 to -11 mV. The pfet source that feeds the clamp level sits close to VDDA, so vdet moved 20 to 31 mV between 1.62 and 1.98 V, over the 20 mV row. The clamp was not kept, and the cal, sparam and power benches were not run with it. What remains is a hold that captures a settled vdet (a longer hold window, or a buffer ahead of the hold) together with a larger h, and a clamp level whose current does not follow VDDA.

## A repeated time point voided one mismatch sample
In the sign-off run of commit 4d61969, sample 4 of the cal bench's mismatch run at tt stopped with "enable time: not strictly increasing", because ngspice wrote the time point at 1.5902 us twice (two points 1e-16 s apart, equal at wrdata's eleven digits). Every transient reader of the benches now cuts a run of equal time points to its last sample, the state after the event, and a time that goes backwards still fails.

## The bias left its own windows at the crossings
At the crossings of the specification's ranges (commit d8b7c44), d1 spread from 0.553 to 0.678 V against its 0.57 to 0.63 V window, the stack current reached 2.76 mA against 2.7 mA with the resistors low at the slow corners, and M1 kept 291 mV above Vdsat at ss_hot_rclow. The operating points showed three causes. The pfet that fed the M2 replica had 0.13 V across it at ss_cold and 1.62 V against a Vdsat of 0.21 V, so the replica current rose 32% from 1.62 to 1.98 V and d1 with it (0.596 V at ss_cold, 0.678 V at ss_cold_high). The diode level in r1 (Md) moves 58 mV between ss and ff. The 1 um diffusion strip of Rs moves -11% and +12% at the resistor corners, of which about 4% is its edge tolerance. The attempts below were run with the oppoint bench's deck of each corner, taken from `signoff sim verify/crossings.toml oppoint --corner CORNER` on commit ec80eac and rerun with the bias subcircuit replaced (with `set ngbehavior=hsa`, as signoff runs it), over the four sign-off corners and the six crossings.

Attempt 1. Every pfet of the pb mirror was widened 4 and 16 times at L = 1 um to lower its Vdsat. At 16 times Mp_b2 still had only 0.08 V across it at ss_cold and 1.62 V, because d1 rose with the current it now delivered, and d1 spread from 0.564 to 0.682 V (0.561 to 0.681 V at 4 times). The mirror family would have grown to over 3000 um of pfet width. Not kept.

Attempt 2. r1 was set by the replica current alone on a high-po resistor, with Md, Mp_d and Rmix removed and Mp_b2 fed from its own pfet diode at a sixteenth of the main mirror's density. The IR drop holds over temperature, because the high-po resistor rises 5% from -40 to 85 C while the reference current falls with the diffusion's 20%. But the reference current follows the diffusion's corner while the high-po follows its own, so r1 moved 7.7% between the resistor corners, and the replica current still rose 11% from 1.62 to 1.98 V through channel-length modulation of Mp_b2 and of the nfet mirror that feeds its diode. d1 spread from 0.535 to 0.690 V. Not kept.

Attempt 3 (kept). r1 mixes a pnp's Vbe (sky130_fd_pr__pnp_05v5_W3p40L3p40 at about 60 uA) through Rmix with the replica current's drop on Rr1, and both resistors are the diffusion of Rs, so that their ratio holds at both resistor corners. Vbe falls about 185 mV from -40 to 85 C and the IR drop rises with the threshold step, and Rmix sets the mix. Mp_b2 and its own diode Mp3 run at a sixteenth of the main mirror's density at L = 2 um from a long nfet mirror (L = 4 um), and Rs, Rr1 and Rmix are 5 um wide. In the operating points d1 spread over 50 mV (0.574 to 0.624 V). The oppoint bench then gave a start-up time of 471 ns at tt, because p3 carries about 50 pF of gate and Mny's 17 uA took about 200 ns to bring Mp_b2 into conduction. Feeding Mp3 with the full replica current (108 uA) cut it to 263 to 329 ns, still over 300 ns at ss_hot. A kick now pulls p3 down while vb2 is below an inverter's threshold, gated by EN, and the startup bench gives 59 to 140 ns over the four corners (`signoff sim signoff/arbtunedlna.toml startup --corner CORNER`). The replica costs 0.2 mW more than the diode mix it replaces.

## The -35 dBm calibration kept a code below the peak
With a -35 dBm tone at ff_cold the search kept code 3 against the AC peak at code 8, a loss of 1.21 dB (`signoff sim verify/crossings.toml cal --corner ff_cold_tone35 --samples 0`, commit 95f686c), because the detector rose only about 11 mV over the codes near the peak, while the threshold h is a fixed step of 10 to 13 mV.

Attempt 1 (not kept). Cq's plate was precharged from vdet instead of vbh, so the sampled copy drops by a fraction of the detector level (near 4.5%, Cq 4.4 um square), and the threshold bench's kickback window read the plate's own level. At -35 dBm the search kept code 7 against 8, a loss of 0.022 dB. At -25 dBm cal_loss was 0.16 to 0.18 dB at ff_cold, ss_hot and ss_cold. threshold_margin rose to -6.0 and -3.6 mV at ff_cold but fell to -12.4 and -12.1 mV at ss_hot, where vdet is lowest (195 mV) and h fell to 9.7 mV, so the change was not kept.

Attempt 2 (not kept). Attempt 1 with the detector's sink at 60 uA and the follower 36 um wide, to cut the hold's capture error. The loss at -35 dBm was 0.001 dB, but at ss_hot the capture error fell by less than 1 mV while the slope fell to 22 to 24 mV/dB, and threshold_margin (-12.0 and -12.4 mV) and threshold_loss_bound (1.40 and 1.43 dB) were both worse than before. The -25 dBm cal bench was not run with it.

Attempt 3 (not kept). Attempt 1 with a larger fraction: Cq 5.2 um square, precharged from vdet, about 5.5% of the detector level, with the 40 uA detector. It was run on the tree of commit 421a30b with `signoff sim verify/crossings.toml cal --corner ff_cold_tone35 --samples 0` and with the cal and threshold benches of signoff/arbtunedlna.toml at ss_hot and ff_cold, against the same benches without the change. At -35 dBm the search kept code 4 against the peak code 8, a loss of 0.74 dB (1.19 dB without the change), so the tone met its 1 dB. At -25 dBm and ff_cold it kept code 7, 0.02 dB down. h rose with vdet, from 9.8 and 10.6 mV to 15.3 and 19.7 mV at ff_cold (vdet 274 and 344 mV at 1.62 and 1.98 V) and from 9.4 and 10.2 mV to 10.3 and 12.1 mV at ss_hot (vdet 192 and 210 mV). threshold_margin rose from -8.0 and -8.6 mV to -2.7 and +0.8 mV at ff_cold and from -10.3 to -9.1 mV at ss_hot and 1.98 V, and stayed at -10.1 mV at ss_hot and 1.62 V. But threshold_loss_bound, the bound that guards the specification's 1 dB at the specified -25 dBm tone, rose from 0.92 and 0.78 dB to 1.11 and 1.01 dB at ff_cold and from 1.24 and 1.23 dB to 1.32 and 1.34 dB at ss_hot, because h now grows faster than the slope. The change was not kept, since it trades the specified tone's worst case for a tone the specification does not name. A fixed h must still cover 3 sigma + e (18 to 20 mV at these corners) and a proportional one must do so where vdet is lowest, so a tone 10 dB down needs sigma and e cut to fit an h near 8 mV rather than a different law for h.

# Package-ready core

## Supply rejection with the package ground
With the package ground of 0.5 nH at Q = 10 in the supply bench, the IP's VSS moves against the board's ground when 1 V is applied on VDD_PKG. The supply's current at 2.44 GHz loops through the bond, the 100 pF decoupling and the package ground (about 45 mA), so VSS moves by about a third of the ripple, while the RF source returns to the board. The movement reaches the input as a signal and is amplified like one. Taken across the load, V(RFOUT) - V(VSS), the output is about 1.3 V per volt on VDD_PKG, and the rejection fell from 44.9 to 15.2 dB at tt and from 45.1 to 15.2 dB at ff_cold (`signoff sim signoff/arbtunedlna.toml supply --corner tt` and `--corner ff_cold`, commit 37257ee), against the 25 dB required. Measuring across the load removes only the load's own movement, not what enters at the input.

The attempts were run at tt on the supply deck of that run (commit 9c7d664, the drawn core of that tree), with one element changed, and the rejection read at the best code:

| Attempt | Rejection at tt |
|---|---|
| None (package ground only) | 15.2 dB |
| Transformer primary returned to the board instead of VSS | 18.9 dB |
| The same, and vb1 also bypassed to the board | 19.5 dB |
| Supply choke of 2 nH (Q = 10) between the bond and VDDA | 22.7 dB |
| Supply choke of 5 nH (Q = 10) | 28.2 dB |
| Parallel trap of 1 nH and 4.25 pF at 2.44 GHz between the bond and VDDA | 31.2 dB |

Returning the input's ground to the board helps little, because M1's body, Cin and vb1's bypass are all on VSS. The trap gives the most at the band's centre, but it is narrow against the MIM's corners and puts a series resonance of its capacitance with the bonds a little above the band. The 5 nH choke was kept: with the decoupling it forms a low-pass filter with a Q under 1 at about 200 MHz, and it drops about 26 mV of DC. With it the supply bench gives 28.1 to 28.3 dB at the four corners, and the sparam bench S21 of 17.5, 16.5, 18.6 and 17.6 dB and S11 of -12.5, -15.6, -19.8 and -10.6 dB at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/arbtunedlna.toml supply` and `sparam` at each corner, tree of commit 9c7d664 with the choke).

## Threshold budget with the package ground
With the package ground in the threshold tone decks, the supply step left residues of tens of mV at the strobe at tt (for example -23 to +29 mV at 1.62 V and up to 124 mV at 1.98 V), so threshold_margin read -308 mV and threshold_loss_bound 9.6 dB at tt, and detector_level_supply 21.2 mV against 20 mV. In the run without a step at tt and 1.98 V, VDDA against the board began to swing at about 292 ns, after the update at 290 ns.

The swing was a fault of the deck, not of the supply loop or the tone. The deck ties the IP to the board through nothing but the bond, the package ground and, since the choke, the choke, so the IP's common mode against the board is an inductive cut-set with no capacitance or resistance. Trapezoidal integration leaves such a cut-set ringing near the time step's Nyquist frequency (about 21 GHz at the 20 ps step), the logic edges excite it, and the ringing grew to 2.4 V peak to peak once the choke was added to the deck. VDDA, the detector and the hold moved together with it, so V(VDDA, VSS) stayed within 0.3 mV, and only the levels read against the board, 0.3 ns apart, carried it into the residues. The supply loop itself (bond, choke, decoupling and package ground) resonates near 6 MHz with a Q under 1 and did not ring. Either gear integration or a 50 ohm tie from VSS to the board removes the ringing in the same deck (tt, 1.98 V). In the whole circuit the RF port's 50 ohm gives that tie.

The fix is in the benches. The tone, staircase and current decks (threshold, cmp_threshold and det_idle) integrate with gear and feed the supply through the bond and the 5 nH choke as the top level does, and every detector, hold and bias level is read against the IP's VSS, which the comparator sees. The logic pins are still read against the board, which drives them. The mismatch deck has the package supply after its comparators, so that the decoupling's draw leaves theirs unchanged. No block was changed. With this, `signoff sim signoff/arbtunedlna.toml threshold --corner C` at each corner (commit ecfd25c) gives:

| Corner, supply | threshold_margin | threshold_loss_bound | detector_level_supply | Supply step residue |
|---|---|---|---|---|
| tt, 1.62 V | -9.3 mV | 0.93 dB | 10.3 mV | 3.6 mV |
| tt, 1.98 V | -8.0 mV | 0.85 dB | 10.6 mV | 3.8 mV |
| ss_hot, 1.62 V | -10.0 mV | 1.26 dB | 8.4 mV | 3.5 mV |
| ss_hot, 1.98 V | -9.1 mV | 1.20 dB | 8.5 mV | 3.6 mV |
| ss_cold, 1.62 V | -9.2 mV | 0.90 dB | 9.0 mV | 3.7 mV |
| ss_cold, 1.98 V | -8.9 mV | 0.88 dB | 9.1 mV | 3.9 mV |
| ff_cold, 1.62 V | -8.2 mV | 0.93 dB | 9.4 mV | 3.2 mV |
| ff_cold, 1.98 V | -7.9 mV | 0.78 dB | 10.4 mV | 3.5 mV |

The margin and the loss bound are back in the range they had without the package (-8.0 to -10.3 mV and 0.78 to 1.24 dB over the corners), the loss bound at ss_hot and 1.62 V being 0.02 dB above that range, and they stay on the pending list for the reasons given there. The follower, hold switch, sample switch and pair rows are met at every corner, the smallest being a pair overdrive of 179 mV at ss_cold and 1.62 V against 150 mV.

## The trim range sat low on the corner spread
On the extracted core the best code was 2 at ss_hot and ss_cold, 5 at tt and 8 at ff_cold (`signoff sim signoff/arbtunedlna.toml sparam --corner CORNER`, commit 235dd01), so the slow corners had 2 codes left below them and codes above 11 were never used. Cfix was only about 70 fF, a little over one code. Cfix is now 3 um square (about half a code less) and L2 is 3.75 nH instead of 4 nH, which together move the best code to 5, 5, 7 and 11 (ss_hot, ss_cold, tt, ff_cold). 3.8 nH gave 4, 4, 7 and 10, and 3.7 nH without the Cfix change gave 6 at tt and 4 at ss_hot. The cost is about 0.4 dB of S21 at every corner, so the worst S21 over the codes within 1 dB of the best at ss_hot falls from 16.53 to 15.80 dB, under the plan's 16 dB worst-corner budget and above the 13 dB row. A larger Cout (15 um) with 3.65 nH gave back only 0.1 dB of peak S21 and needs a layout change, so it was not kept.

## The weak pull-up barely conducts from vb1
With the pull-up's source on vb1 (about 1.0 V) and its n-well on VDDA, the pfet (L = 4 um, W = 0.42 um) has abs(Vgs) near 1 V against a threshold raised by 0.55 to 0.97 V of body bias. In a DC test with the corner's vb1 on its source and its drain at 0 V it gives 6.7 nA at tt, 41 nA at ss_hot, 2.8 nA at ss_cold and 0.37 nA at ff_cold, against 1.6 to 4.9 uA with its source on VDDA, so an off drain (about 60 fF) needs microseconds to hundreds of microseconds to reach vb1. In a transient of the whole circuit with the schematic core, the -25 dBm tone and the codes stepped from 0 to 12 every 60 ns (an ad hoc deck, not a bench of the project), the drains switched off during the search stayed between -0.24 and +0.34 V at ff_cold and ss_cold, vb1 moved by less than 3 mV, the stack current was the same as with the pull-ups on VDDA, and every device stayed within 1.95 V except by the rail drive below. The detector's level at each code then differed from the same search with the pull-ups on VDDA by -2.6 to +2.6 mV at ff_cold and by -1.8 to +6.9 mV at ss_cold, largest near the peak, because an off unit whose drain sits near 0 V conducts a little at the tone's negative peaks. With the schematic core the cal bench kept code 12 against a best code of 15 at ff_cold (0.43 dB) and code 6 against 7 at ss_cold (0.18 dB), both within the 1 dB row (`signoff sim signoff/arbtunedlna.toml cal --corner CORNER --samples 0 --schematic`, commit 48b67df). The schematic's tank peaks higher than the drawn core's, so these runs judge the hold, not the centring, and the same runs with the pull-ups on VDDA were not made. No size fixes this. L = 0.15 um gives 1.4 to 6 uA but leaves only 40 to 105 kohm from the off drain to vb1, which would add about 0.4 dB of tank loss at the best code, and a shorter L = 0.5 um still gives only 5.5 nA at ff_cold. The n-well on vb1 would raise the current about tenfold at L = 4 um, which is still too little. The pull-up was kept at its size. Its DC level, reached long after the search, is vb1 at every corner.

## Gates driven from VDDA exceed 1.95 V at 1.98 V (open)
At ff_cold, with VDDA at 1.975 V, every gate driven from VDDA to VSS sees the whole supply, whatever the tone. On the schematic core with the off drains held from vb1 the device-voltage bench finds 1.975 to 1.987 V at the on trim switches (Vgs and Vgd), at the pull-ups of the on units (Vgd, gate at VDDA against a drain at 0 V) and at the detector's enable inverter (Vds, Vgs, Vgd). Each is held by a rail, not by the tone. The largest voltage that swings with the tone is M2's Vds, 1.76 V at ff_cold. Thick-oxide switches would meet the rating, but the kit's nfet_g5v0d10v5 reads negative thermal noise when fully on, which voids the noise bench, and its larger capacitance for the same on resistance would cut the tuning range, so it was not tried. Drive levels below VDDA for the trim and enable gates would need a regulated level that the design does not have.

## M2's deep n-well floated and LVS passed it
The extracted core of the sign-off run of commit bf30b75 held `Rfloat0 well_231_89_236_09_dw 0 1e15`, M2's deep n-well, because the VDDA strip from the n-tap ring ended 1.9 um short of the Cdec top plate. LVS matched, since the schematic's M2 has no well terminal. The strip's via stack now sits over the Cdec plate, and the extracted bench of lna_core counts the Rfloat resistors of the extracted netlist against a row of at most 0. The deep_nwell_untied fault leaves out the strip's met4 down to the plate.

## One nf=3 replica does not copy three extracted fingers
With M1 drawn as 36 fingers of 1 um, a replica of one W = 3, nf = 3 device gave a stack current of 2.096 mA at ss_hot and 2.816 mA at ff_cold (`signoff sim signoff/arbtunedlna.toml oppoint`, extracted core). Three separate W = 1 instances, as the extraction gives M1's fingers, gave 2.185 and 2.687 mA. The replicas Mr1 and Mrd are now three instances each. The stack current at ss_hot was still 15 uA under its 2.2 mA floor, against 2.206 mA with 3 um fingers; see the note on the stack current's spread below.

## The stack current's spread outgrew its window after the redraw
With M1 as 36 fingers of 1 um and the replicas on three 1 um instances, the oppoint bench gave 2.412 mA at tt, 2.181 mA at ss_hot, 2.221 mA at ss_cold and 2.686 mA at ff_cold (`signoff sim signoff/arbtunedlna.toml oppoint --corner CORNER`, tree of commit 81d78bb), a spread of 1.232 against the window's 1.227, so no centring could hold all four corners. The runs were split with the oppoint decks of that run, changed one element at a time in a scratch folder:

- The supply choke (5 nH, 26 mV less VDDA) and the package ground move every corner by the same few uA: without the choke 2.189 and 2.695 mA at ss_hot and ff_cold, without the package ground 2.177 and 2.679 mA. Neither widens the spread.
- The reference itself spreads the most. The beta multiplier's current is 0.894 of tt at ss_hot and 1.132 at ff_cold, because Rs (n+ diffusion) reads +18% and -18% there, partly offset by the threshold step (+6% and -7%). The pb mirror gives Mp_b1 0.7% less at ss_hot and 0.3% more at ff_cold, from its lower Vds at 1.62 V.
- M1 carries 12.21 replicas' current at tt, 12.45 at ss_hot, 12.34 at ss_cold and 11.98 at ff_cold. Rdeg's poly corner gives +2% at the slow corners and -2% at ff_cold, as intended. Against it, M1's Vds exceeded the replica's by 34 mV at tt, 23 mV at ss_hot, 19 mV at ss_cold and 56 mV at ff_cold, which in a DC test of one finger at each corner's levels is 1.5%, 0.8%, 0.8% and 3.2% more current in M1. d1 comes from M2, whose drain is near VDDA, and x1 from Mc1, whose drain is vb1, so drain-induced barrier lowering lifts d1 over x1 as VDDA rises, and ff_cold is also the 1.98 V corner. Three 1 um and three 3 um fingers give the same split within 0.3% at the same levels, so the narrower finger does not itself track worse.
- A longer or shorter Rdeg does not help: Rdeg of 2.9, 10, 14 and 18 um with Mp_b1 recentred gave spreads of 1.231, 1.234, 1.237 and 1.240, because the gm/ID of the replica at cold then weighs more than the poly's corner. A tenth of Rs in xhigh poly (negative temperature coefficient) gave 1.225, a twentieth 1.226, and Mc1 1.5 times wider 1.229.

The fix is at the Vds. Mc1's gate now sits on a tap of high poly between vb2 and VDDA, a fifth of the way up (100 um and 400 um at 0.35 um, about 0.5 Mohm, 1 uA), so x1 rises with VDDA - vb2 as d1 does. The scratch runs used xhigh poly legs of the same ratio. With those, the startup bench stopped at ss_hot (timestep too small at 684 ns of the supply ramp, in a diffusion resistor's junction) and at ss_cold (an overflow in an expression, `2.06205e+156, 2 out of range for ^`, and only the xhigh poly's voltage-dependent model raises to a power) on commit 9bcf507, so the legs are now high poly, which gives the same operating points within 0.5 mV. A tap of 0.15 brought M1's Vds within 12 mV of the replica's at every corner (spread 1.203); 0.2 leaves M1's Vds 4 to 33 mV under the replica's and also takes up the pb mirror's Vds error (spread 1.194), and was kept. Rdeg and its ready copy Rrd went from 5.8 to 7 um to centre tt. The oppoint bench (`signoff sim signoff/arbtunedlna.toml oppoint --corner tt,ss_hot,ss_cold,ff_cold`, commit 070e667) gives 2.434, 2.228, 2.280 and 2.661 mA, 1.3% inside the floor and 1.4% inside the ceiling, with d1 of 0.607, 0.585, 0.571 and 0.628 V, M1 headroom 379, 324, 374 and 439 mV, M2 headroom 1025, 846, 896 and 1222 mV, and g2 headroom 339, 163, 133 and 553 mV. d1 keeps only 1.3 mV above its floor at ss_cold and 2.5 mV under its ceiling at ff_cold (3.2 and 7.7 mV before), because the higher current at ss_cold lowers s2 and the lower current at ff_cold raises it.

The oppoint post reads M1's Vdsat from gm/ID tables of 5 um fingers. In BSIM's own Vdsat at each corner's levels a 1 um finger has 15 mV less than a 5 um one at tt, 4 mV at ss_hot, 12 mV at ss_cold and 27 mV at ff_cold, so the M1 headroom row reads low by as much, on the safe side (told to the lead; the post is unchanged).

## Noise at ss_hot with the new M1 and its gate estimate (open)
With M1 as 36 fingers of 1 um gated at both ends, Rg1_est at 2.2 ohm and the replicas on 1 um fingers, `signoff sim signoff/arbtunedlna.toml noise --corner ss_hot` gave an NF of 4.69 dB (tree of commit 81d78bb, stack current 2.181 mA), against the 4.5 dB aimed for and 4.40 dB with 3 um fingers before the package. With the bias fix above (2.228 mA) the bench gives 3.60, 4.67, 3.00 and 2.69 dB at tt, ss_hot, ss_cold and ff_cold (commit 070e667), so only ss_hot misses 4.5 dB. The ss_hot deck of the same bench on commit 9bcf507 (the tap in xhigh poly, 4.668 dB as well) was rerun in a scratch folder with one element changed at a time (NF at the calibrated window):

| Change to the ss_hot deck | NF |
|---|---|
| None | 4.668 dB |
| Rg1_est 0 | 4.621 dB |
| Rg1_est 1.1 ohm | 4.645 dB |
| Supply choke 0 | 4.636 dB |
| Package ground 0 | 4.578 dB |
| Package ground 0.25 nH (four down-bonds) | 4.623 dB |
| Package ground 0.25 nH and Rg1_est 1.1 ohm | 4.601 dB |
| Package ground and Rg1_est 0 | 4.533 dB |
| Package ground, choke and Rg1_est 0 | 4.528 dB |
| The same with the bias of commit 81d78bb (2.18 mA) | 4.548 dB |
| Bias of commit 81d78bb alone | 4.689 dB |
| L2 at 4 nH | 4.665 dB |
| vb1 bypassed with 1 nF more | 4.650 dB |

The package ground costs 0.09 dB, Rg1_est 0.05 dB, the choke 0.03 dB and the lower current 0.02 dB. With all three package and gate elements removed, 4.53 to 4.55 dB remains against 4.40 dB before, so about 0.13 dB belongs to the redrawn core itself (the 1 um fingers as extracted), which no run here separated further.

Attempt 1 (kept). The bias fix above raised the ss_hot current from 2.181 to 2.228 mA: 4.689 to 4.668 dB.

Attempt 2 (not kept). More stack current within the window: Rdeg at 7.5 um gave 2.256 mA at ss_hot and 2.696 mA at ff_cold, at the ceiling, and 4.656 dB. The window's top holds the ss_hot current under about 2.26 mA while the spread is 1.19. Mp_b1 of 24 fingers instead of 22 gave 2.434 mA at ss_hot and 4.590 dB, but 2.901 mA at ff_cold.

Attempt 3 (not kept). Noise from the bias on vb1: 1 nF more on vb1 gave 4.650 dB, so the replica's noise and the bypass reach only 0.02 dB, and a bias change cannot recover more.

No change inside the bias reaches 4.5 dB at ss_hot. Even with the package ground, the choke and Rg1_est all removed the deck gives 4.53 dB, so 4.5 dB needs a change in the core (M1's fingers or the input network) together with a lower package ground inductance or gate resistance, both outside the bias.

## The pull-up's n-well on vb1 was not enough
Moving the pull-up's n-well from VDDA to vb1 removes its body effect, but the standard pfet still has a threshold near 1 V at W = 0.42 um. In a DC test (source and n-well at 1.03 V, gate and drain at 0 V, kit models of each corner) it gave 80 nA at tt, 128 nA at ss_hot, 16 nA at ss_cold and 30 nA at ff_cold at L = 4 um. Widening it did not help (9 to 14 nA at W = 1 and 2 um at the cold corners), and L = 1 um still gave only 38 nA at ss_cold, so an off drain of about 65 fF would still take microseconds to rise.

The pull-up is now a low-Vt pfet (pfet_01v8_lvt, W = 0.42 um, L = 2 um) with its n-well on hold. In the same test it gives 1.0 to 2.4 uA with its drain at 0 V, and 111 to 187 kohm close to vb1. With the drain 0.55 V above the n-well the well draws 21 nA at ss_hot and under 1 nA elsewhere, against 5.7 to 10 uA through the channel, so the junction neither loads nor clamps the drain. Each pull-up keeps its own n-well, drawn under LVTN and tied to the hold bus, and the bank's VDDA bus is gone. `signoff run signoff/lna_core.toml` passes (commit c23052f).

The sparam bench gives the same best codes as before (7, 4, 4 and 10 at tt, ss_hot, ss_cold and ff_cold), with S21 of 17.68, 15.27, 17.66 and 18.19 dB and S11 of -13.2, -16.6, -20.0 and -10.7 dB, against 17.59, 15.22, 17.61 and 18.17 dB and -12.8, -16.0, -20.0 and -10.5 dB on commit 81d78bb (`signoff sim signoff/arbtunedlna.toml sparam --corner CORNER`). L = 4 um gave the same S21 within 0.02 dB on the schematic, but only 0.46 uA at ss_cold.

The off drains were read in a copy of the cal bench's transient deck with one drain of each bit, vb1 and VSS saved (an ad hoc deck, not a bench of the project, tree of commit c23052f, no mismatch). At tt, ss_hot and ff_cold each drain switched off during the search came within 0.2 V of vb1, averaged over a tone cycle, 19 to 52 ns after its bit fell, within the 60 ns code step, and from 40 to 60 ns after the edge it stayed between 0.45 and 1.36 V. At ss_cold the rise took 45 to 72 ns, and at the step from code 7 to 8, where seven units turn off together, bit 0's drain was still 0.32 V under vb1 at 60 ns. Its cycle average settles 40 to 110 mV under vb1, because the pull-up conducts harder when the drain rises above vb1.

| Corner | Within 0.2 V of vb1 | Average at 60 ns | vb1 | Range from 40 to 60 ns |
|---|---|---|---|---|
| tt | 26 to 45 ns | 0.97 to 1.03 V | 1.06 V | 0.45 to 1.35 V |
| ss_hot | 39 to 52 ns | 0.96 to 1.04 V | 1.07 to 1.09 V | 0.48 to 1.27 V |
| ss_cold | 45 to 72 ns | 0.75 to 1.01 V | 1.09 to 1.11 V | 0.15 to 1.30 V |
| ff_cold | 19 to 37 ns | 0.92 to 1.00 V | 1.03 V | 0.45 to 1.36 V |

In the first nanoseconds after its bit falls, a drain still dips to -0.64 V at the tone's negative peaks. The strobe comes 20 ns after each code step, so part of the rise is still under way when the detector is read, and vb1 dips by up to 17 mV at tt when seven units turn off together (code 7 to 8), recovering in about 40 ns. With the tone at -25 dBm the cal bench at tt kept code 5 against the peak code 7 (0.28 dB), and read detector levels 1 to 8 mV lower than on commit 81d78bb at codes 0 to 9, where it kept code 6 (0.05 dB) (`signoff sim signoff/arbtunedlna.toml cal --corner tt --samples 0`). The tone gain fell from 17.95 to 17.57 dB. The same run with L = 4 um also kept code 5 (0.20 dB, 17.66 dB). Both are within the 1 dB row, and the cal bench was not run at the other corners. L = 1 um, which would rise faster at ss_cold, moved the best code at ss_hot and ss_cold from 4 to 5 and failed DRC as drawn, so it was not kept.

## The rail drive stays over 1.95 V at ff_cold with the choke
With the 5 nH supply choke VDDA averages 1.944 to 1.945 V at ff_cold against VSS, 5 mV under the rating, but the trim switches that are on see their drains swing about 20 mV below VSS, and the detector's enable inverter sees the ripple on VDDA. The devices bench gives 1.965 V at the peak code 10 (the on switches' Vgd, gates on trim1 and trim3) with 94 terminal pairs over 1.95 V, and 1.948 V at code 0. At tt, ss_hot and ss_cold the largest figures are 1.789, 1.614 and 1.614 V, each an on switch's Vgs. The largest voltage that swings with the tone is M2's Vds, 1.81 V at ff_cold, and the pull-ups reach 1.953 V (Vgs of an on unit). These runs used `signoff sim signoff/arbtunedlna.toml devices --corner CORNER` with the plain device-voltage deck of commit dffdb5f.

A larger choke of 8 nH, which drops about 13 mV more, gave 1.949 V at ff_cold and the peak code (1.932 V at code 0, `signoff sim signoff/arbtunedlna.toml devices --corner ff_cold` on the tree of commit d581893 with the choke at 8 nH). It was not kept. The drop comes from the coil model's loss resistance, omega L / Q at 2.44 GHz, applied at DC, while a drawn coil's DC resistance is well below its loss at 2.44 GHz, so the row would rest on the model and not on the part, with 1 mV of margin and about 13 mV less headroom at the slow corners. Three attempts are now recorded for this row: the pull-ups on vb1 with their n-wells on VDDA (1.975 to 1.987 V), the low-Vt pull-ups with their n-wells on vb1 and the 5 nH choke (1.965 V, kept), and the 8 nH choke (1.949 V, not kept). What is left is the drive of the gates themselves at 1.98 V, which needs a gate level below VDDA for the trim and enable inverters.

## The start-up bench stopped on a timestep at ss_hot and ff_cold
In the sign-off run of commit e6b9a80 the startup bench stopped at ss_hot ("Timestep too small" at 100 ns, in the junction of Rr1 in the supply-ramp copy) and at ff_cold (at the last time point, cause unrecorded), so startup_time, startup_current and quiet_output gave no value there. Gear integration alone moved the stop at ss_hot to 370 ns, and a tighter reltol moved it to 40 ns. Gear integration with a 1 Tohm shunt on every node (`.options method=gear rshunt=1e12`) ran to the end, and the bench gives 111, 166, 153 and 66 ns of start-up time and 2.435, 2.237, 2.281 and 2.662 mA at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/arbtunedlna.toml startup --corner CORNER` on the tree of commit e6b9a80 with the deck changed).

## d1 left its window at ss_cold after the bias fix
With the tap on Mc1's gate and the low-Vt pull-ups merged, the oppoint bench gave d1 = 0.5695 V at ss_cold, 0.5 mV under its 0.57 V floor, and 0.6254 V at ff_cold (`signoff sim signoff/arbtunedlna.toml oppoint --corner CORNER`, commit 5a9e319). d1 follows r1, so Rr1 was lengthened from 194 to 195.3 um, which lifts d1 by about 1.8 mV at ss_cold and 2 mV at ff_cold and leaves 0.572 and 0.628 V (195.5 um gave 0.5722 and 0.6284 V, 196.5 um put ff_cold at 0.6304 V). The window is now nearly full over the corners, and the crossing with slow devices, -40 C and low resistors reads 0.567 V (listed in `signoff/pending`).

## The drawn low-gain shunt loaded d1 through its resistor
The shunt was first drawn in the order d1, resistor, MIM, switch, and `signoff run signoff/lna_core.toml` on the tree of commit f1c9295 gave core_s21 of 16.49, 12.96, 15.55 and 18.73 dB at tt, ss_hot, ss_cold and ff_cold. ss_hot missed 13 dB by 0.04 dB, and its peak was code 5 at 13.96 dB, against 17.04 dB before the shunt (commit ec00bc7, L1 at 6.5 nH).

The MIM's bottom plate sat on the switch's drain, behind the 140 ohm resistor. In high gain the 3 pF MIM passes nearly all of that node's capacitance to the resistor, so it loaded d1 as a lossy capacitance. Magic's extraction put 38.1 fF to VSS on the drain node, of which about 25 fF was the bottom plate over the substrate (18.8 fF of area and 6.4 fF of perimeter in Magic's metal3 coefficients) and most of the rest the switch's drain wiring. In a copy of the ss_hot core deck of that run (code 5, S21 at 2.44 GHz on the extracted netlist, one change at a time) the splits were:

| Extracted netlist | S21 |
|---|---|
| As extracted | 13.84 dB |
| Without the drain node's 38.1 fF | 15.71 dB |
| Without the 5.8 fF between the resistor and the MIM | 14.13 dB |
| Shunt devices, none of their parasitics | 16.11 dB |
| No shunt | 17.79 dB |

The shunt is now d1, MIM, resistor, switch. The MIM's bottom plate is on d1, joined to the Cc top plate by a met3 and met4 link, so its capacitance to the substrate is lossless tank capacitance that L1 absorbs. Only the switch's drain, its bus and the ends of the resistor and Rh stay behind the resistor. `signoff extract signoff/lna_core.toml` gives these capacitances to VSS:

| Node | Commit aaeee18 | Commit 6a15c18 |
|---|---|---|
| d1 | 6.3 fF | 32.9 fF |
| Between the resistor and the MIM | 5.8 fF | 6.0 fF |
| Switch drain | 38.1 fF | 13.8 fF |

The tank was re-centred with L1, which is set equally in the top level and the core bench. The core bench on commit 6a15c18 with L1 changed and nothing else (`signoff sim signoff/lna_core.toml core --corner tt,ss_hot,ss_cold,ff_cold`) gives core_s21:

| L1 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 6.2 nH | 16.98 dB | 13.17 dB | 15.72 dB | 19.27 dB |
| 6.1 nH | 17.08 dB | 13.62 dB | 16.14 dB | 18.81 dB |
| 6.0 nH | 17.21 dB | 14.04 dB | 16.54 dB | 18.74 dB |
| 5.9 nH | 17.19 dB | 14.26 dB | 17.02 dB | 18.00 dB |
| 5.8 nH | 17.06 dB | 14.77 dB | 17.37 dB | 17.60 dB |
| 5.7 nH | 16.67 dB | 15.35 dB | 18.05 dB | 17.08 dB |
| 5.6 nH | 16.19 dB | 15.51 dB | 18.28 dB | 16.50 dB |
| 5.5 nH | 16.12 dB | 15.55 dB | 18.30 dB | 15.91 dB |
| 5.4 nH | 15.19 dB | 15.29 dB | 18.16 dB | 15.28 dB |
| 5.3 nH | 14.68 dB | 15.12 dB | 17.80 dB | 14.73 dB |

L1 was then set to 5.5 nH, where the worst corner of the core bench is highest (the next entry moves it to 6.9 nH). `signoff run signoff/lna_core.toml` on commit f808ec5 ends SIGNOFF PASS, with core_s21 of 16.12, 15.55, 18.30 and 15.91 dB at tt, ss_hot, ss_cold and ff_cold. In a copy of that run's ss_hot core deck, code 5 gives 16.23 dB as extracted, 16.57 dB without the drain node's 13.8 fF and 16.52 dB with the shunt's devices and the parasitics of its inner nodes removed.

The smaller L1 also moves the IP's own rows. `signoff sim signoff/arbtunedlna.toml oppoint sparam noise --corner tt,ss_hot,ss_cold,ff_cold` gives:

| Row | Commit aaeee18 (L1 6.2 nH) | Commit f808ec5 (L1 5.5 nH) | Limit |
|---|---|---|---|
| s21 | 12.60 dB (ss_hot) | 14.71 dB (ss_hot) | at least 13 dB |
| nf | 5.19 dB (ss_hot) | 4.89 dB (ss_hot) | at most 5 dB |
| s11 | -12.45 dB (ff_cold) | -10.80 dB (ff_cold) | at most -8 dB |
| trim_centring | 5 codes (ss_hot) | 4 codes (ff_cold) | at least 4 codes |
| d1_level | 0.6292 V (ff_cold) | 0.6319 V (ff_cold) | 0.57 to 0.63 V |

d1_level then missed at ff_cold. The coil model's loss resistance falls with L1, from 9.5 to 8.4 ohm, and d1 sits that drop below s2, so d1 rose by 2.8 mV at ff_cold and 2.4 mV at ss_cold. Rr1 was shortened from 195.3 to 193.5 um, which lowers the d1 reference by about 3.6 mV, and the oppoint bench gives d1 of 0.608, 0.585, 0.572 and 0.628 V at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/arbtunedlna.toml oppoint --corner tt,ss_hot,ss_cold,ff_cold` on the working tree of commit ec123ba with Rr1 changed). The core bench's vb2 levels were updated to the same run.

## The detector's follower gate fell below VSS after the search
With the low-gain mode, the devices bench runs a -10 dBm tone after the search, with the detector off as the logic leaves it. The follower's gate level vbdet was switched off with the detector, so the gate sat at VSS and Cac coupled 0.86 V peak to peak of d2's swing onto it. Its gate-to-drain voltage reached 2.20 V at tt (`signoff sim` of the devices bench on the schematic, working tree of commit f534829), over the 1.95 V to which the kit's 1.8 V models are valid. The same happens in high gain at the calibration tone once the search is done. The replica that sets vbdet now stays on while the bias runs (about 20 uA more), so the gate rests near the follower's threshold, and the largest voltage in low gain fell to 1.79 V at tt (schematic, commit e6bf36b). Receive power at tt rose from 5.71 to 5.74 mW.

## The low-gain fit refused stage 1's Q at ff_cold
With the shunt switched in, the interstage tank's Q falls to 1.26 at tt and to 0.94 at ff_cold, so the tank fit refused the low-gain sweep at ff_cold against its range of 1 to 100 (trial run of the low-gain deck on the schematic at code 15, before the bench was committed). The low-gain stage 1 now has its own range of 0.5 to 100, in the fit and in q1_lg of the model, and the high-gain stage 1 keeps its range. The low-gain tank fit misses the transistors' d1 by up to 0.44 dB at ff_cold within 3 dB of the peak, because the shunt's 3 pF in series with its resistor does not load d1 as a pure resistance. The low-gain peak S21 still agrees within 0.06 dB there (`signoff sim signoff/arbtunedlna.toml model --corner ff_cold --samples 0 --schematic`, run by `python3 tools/linearity.py --schematic` on the tree of commit 5a8fee1).

## The low-gain check stopped the model bench under the coupling-capacitor fault
With the coupling capacitor at a tenth of its size the d1 tank moves to about 5.05 GHz in both modes, so at 2.44 GHz the shunt lowered the tone gain at d1 by only 2.2 dB (1.28 to 0.99). The low-gain fit compared that step with a 3 dB floor, refused it as a run with the shunt off and stopped the bench, so the model's peak S21 gave no value instead of failing on its own (`signoff sim signoff/arbtunedlna.toml model --corner tt --schematic` on a copy of the tree of commit 1b0ad35 with tests/faults/coupling_capacitor_tenth.patch applied). The low-gain tones are now checked against the low-gain sweep of the same run at 2.44 GHz (within 1 dB), and only the sweep's peak k1 against the high-gain one (at least 3 dB lower). The same copy with measure/modelfit.py and benches/model.py of commit 2878299 gives a model peak S21 of -0.54 dB against its floor of 13 dB, and a low-gain k1 of 1.76 against 16.3 in high gain.

## The low-gain tank fit stopped the model bench under the coupling-capacitor fault, on the extracted core
The sign-off run of commit 19a3981 failed the fault coupling_capacitor_tenth_model. On the extracted core with the fault, the low-gain stage-1 tank fit missed by 0.607 dB at tt, over the fit's own 0.5 dB bound, so the model bench exited with an error and model_peak_s21 gave no value at two corners instead of failing on its value. The low-gain fit now takes no bound of its own. The bench prints its residual (lg_stage1_residual_db), and the project row model_lg_fit (at most 0.5 dB) judges it. The unfaulted circuit gives 0.18 to 0.38 dB. With the fault, model_peak_s21 fails on its value (-1.36 dB at ss_hot, `signoff run signoff/arbtunedlna.toml --only faults` on the working tree that became commit e25556a).

## CI outgrew 20 minutes with the low-gain benches
The sign-off run of commit f1d3f99 took 882 s for the rows and 174 s for the faults, which put CI at about 22 minutes. The intermod bench took about 160 s a corner (10 ps steps, 30 ns of settling, five two-tone levels). The devices bench took about 105 s a corner, because it waited 220 ns for the stack to start in each case, and its benches started last because their rows came last. The fixes, none of which changes a limit, were as follows. The intermod bench runs at 25 ps steps after 10 ns of settling with four two-tone levels, which takes about 85 s a corner. The high-gain IIP3 and P1dB at ss_hot moved by 0.3 and 0.4 dB from the 20 ps, 15 ns setting, and the datasheet says so. Every devices case starts from the operating point with EN high, which takes about 26 s a corner with the largest voltage at ff_cold unchanged to 1 mV (1.9657 V against 1.9657 V). The long benches' rows now come first, and the linearity tests use coarser level grids. `.ci/run` on a clean clone of commit d8d20a9 then passed in 16.8 minutes.

## The fast, hot crossing lost its gain once L1 came down
With L1 at 5.5 nH the four sign-off corners held, but the crossings of the specification's ranges (`signoff sim verify/crossings.toml sparam lowgain noise oppoint supply --corner` with the six crossings, commit 19a3981 with Rr1 at 193.5 um) gave S21 of 10.45 dB at ff_hot_low, NF of 5.24 dB at ss_hot_rclow, a gain step of 9.41 dB at ff_hot_low and a low-gain NF of 10.14 dB at ss_hot_rclow. The d1 tank's centre moves by about 9% with process and with the capacitor corners (2.43 GHz at ss_hot and 2.67 GHz at ff_hot_low on the extracted core at L1 5.5 nH), and 5.5 nH also cut R_d1 to 840 ohm at the coil's Q of 10. No L1 alone served both ends. A scan from 5.8 to 6.6 nH on the same tree gave ss_hot 14.27 to 11.46 dB against ff_hot_low 11.97 to 14.42 dB, and the gain step left its window at ss_hot above 6.0 nH. L1 at 5.8 nH with the shunt resistor at 5.2 um (commit 6bacbbe) still left ff_hot_low at 12.0 dB.

Cc and Cg2 were then cut to 0.8 of their area, which keeps the divider into g2 near 0.37 and takes about 0.1 pF off d1, so that L1 could rise to 6.9 nH and R_d1 to 1.06 kohm. The shunt resistor went back up to 6 um to hold the step under 14 dB at ff_cold, and Rr1 to 196 um to re-centre d1 for the coil's larger loss resistance. In the sign-off run and `make crossings` of commit 453568b, which holds these values, S21 is 14.9 dB at ss_hot and 13.4 dB at ff_hot_low, NF is 4.75 dB at ss_hot and 4.62 dB at ss_hot_rclow, the gain step spans 10.6 to 13.5 dB, and the low-gain NF is at most 9.90 dB (ss_hot_rclow). d1 reads 0.572 to 0.628 V at the corners and 0.567 V at ss_cold_rclow.
