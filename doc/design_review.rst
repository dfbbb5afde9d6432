Design review
=============

The plan was reviewed before design work by reading it against the specification and the locked limits. The first cut was then reviewed by reading its netlists and waveforms, and the revised plan by reading it again (findings 10 to 18). The landed IP was then reviewed by reading and by short runs of its own decks (findings 19 to 24 and 27), and the plan of the low-gain mode by reading it against an ideal shunt in the whole circuit (findings 25 and 26). Each finding below gives its failing case, its severity, the fix now in the design (or the reason there is none) and the test or run that covers it. A covering part that is not built yet is named as such, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Decision errors accumulate through the hold
     - Past the peak each code reads only a few mV lower, so a net 5 mV bias towards "better" accepts every later code and the search ends at code 15, up to 1.7 dB down.
     - high
     - The comparator carries a threshold h set by a MIM ratio, so the held level only rises. The comparator sees a sampled copy of vdet, and the hold tracks vdet during the wait after ready.
     - cal_loss at every corner, cal_loss_mismatch (8 samples at tt), the 30-sample mismatch record at ss_cold, and the logic bench's falling-tail cases with a comparator that favours "better".
   * - Interstage load too low for the noise budget
     - A 280 ohm load at d1 adds 0.71 to the noise factor, giving 4.7 to 5.1 dB at ss_hot.
     - high
     - L1 is 6.9 nH, so R_d1 is near 1 kohm, with no other resistive load on d1 in high gain (the low-gain shunt adds its MIM's bottom plate and, through its resistor, the switch's drain). A Cc to Cg2 divider sets the swing at g2.
     - nf at every corner on the extracted core.
   * - Headroom of M1 and M2 at the slow corners
     - With d1 at 0.4 V M1 leaves saturation on the tone, and with its body on VSS M2 needs g2 above the supply at ss_cold.
     - high
     - d1 is held near 0.60 V by an M2 replica on a mix of an IR drop and a pnp's Vbe. M2 sits in its own deep n-well with its body on s2. vb2 comes from a replica fed by a low-density pfet mirror that stays saturated within 0.15 V of VDDA.
     - The project's rows d1_level, m1_headroom, m2_headroom and g2_headroom (oppoint bench) at every corner, s21, nf and function at the slow corners, and the crossing record.
   * - No reset while the supply ramps with EN high
     - With EN as the only reset, a slow ramp lets the search end on a dead bias and keep code 0.
     - medium
     - ready rises once vb1 is near its final level, and the logic is held in reset while EN or ready is low. The port contract requires EN low until VDD_PKG has settled.
     - The startup bench's supply-ramp case, and the logic bench's case of a ready that never rises. No bench ramps the supply over 1 ms.
   * - The model's two stages do not connect
     - Fitting s1 to d1 and g2 to d2 leaves out the divider and both matches, so the model's peak is not S21.
     - medium
     - Stage 1 is fitted from the source EMF to d1 and stage 2 from d1 to RFOUT into 50 ohm, both from AC sweeps of the whole circuit on the extracted core, so the model's S21 is their product.
     - model_agreement and the project's row model_peak_s21 at every corner (model bench), and the coupling-capacitor fault, whose two entries fail s21 and model_peak_s21.
   * - Cubic terms from DC curves are wrong
     - DC curves miss the transformer boost and the stack's fixed average current.
     - medium
     - c31 and c32 come from the fundamental at d1 and at RFOUT in 2.44 GHz transients of the whole circuit at five levels from -40 to -24 dBm, at the calibrated code.
     - The model bench at every corner (the fit refuses a cubic residual above 0.2 dB), and the modelled IIP3 and P1dB in the datasheet and in ``make linearity``.
   * - The calibration tone compresses the amplifier
     - At 18 dB of S21 the -25 dBm tone is about 1 dB compressed at ff_cold.
     - medium
     - The choice is checked against a small-signal AC sweep of the same sample.
     - function at every corner, cal_loss, and the -35 dBm cal run at ff_cold in the crossing record.
   * - Trim range does not fit the corner spread
     - A range of plus or minus 8% leaves 2.44 GHz one step from the end of the bank at ss.
     - medium
     - The bank spans about 2.1 to 2.9 GHz at tt in steps near 2%. Cfix was cut once the wiring of the drawn core was known.
     - cal_loss at every corner (the cal bench prints the peak code) and the crossing record.
   * - CI time undercounted
     - The whole circuit has about 95 devices and a cal run may take 4 minutes, 12 runs in all.
     - medium
     - The cal bench prints its ngspice CPU time, and CI's wall time is recorded in the README.
     - The ngspice_cpu_s figure of every cal run.
   * - The detector's level follows VDDA
     - The follower's gate sat on d2, so vdet clipped near VDDA at ss_hot and sat where the pfet switches barely conducted at ss_cold.
     - high
     - The follower's gate is AC-coupled from d2 and biased from vbdet, a replica level of the bias block referred to VSS. The sample and hold switches are nfets, and the StrongARM has a pfet input pair.
     - cal_loss and function at every corner, and the project's rows detector_level_supply, detector_follower_margin, hold_switch_overdrive, sample_switch_overdrive and comparator_pair_overdrive (threshold bench) at every corner and at 1.62 and 1.98 V.
   * - Decision errors at the strobe exceed the budget
     - vdet settles slowly after a code change, the sample reconnection dips it, and the StrongARM kick is imbalanced.
     - high
     - A faster detector (40 uA sink, 1 kohm into the sample capacitor), a weak comparator tail that lets the pair integrate first, and a tail held at VSS between strobes. Each remaining error is a term of e.
     - The project's rows threshold_margin and threshold_loss_bound (threshold bench), which still miss and stand in ``signoff/pending``.
   * - Too little margin before extraction
     - At ss_hot the schematic gave S21 13.43 dB and NF 4.74 dB, and the drawn core adds capacitance to d1, d2 and g2.
     - medium
     - The interstage tank was re-centred above the band at tt for the wiring of the drawn core, and Cfix cut. Every whole-circuit bench runs on the extracted core.
     - s21, nf and core_s21 at every corner on the extracted core.
   * - ready rises before the stack current
     - ready followed the bias mirror, so the stack settled only after 308 ns at ss_cold.
     - medium
     - ready now comes from a copy of the M1 replica finger once vb1 is within about 30 mV of its final level, and the start-up pull-up is stronger. ready still rises 35 to 70 ns before the stack current is within 5% (startup bench), while the first strobe follows ready by at least 120 ns (synchroniser and 4-cycle wait).
     - startup_time at every corner, cal_time, and the 30-sample mismatch record at ss_cold, in which a minimum-size ready device once kept the logic in reset.
   * - Calibration overruns 1.5 us once ready waits for the stack
     - With ready from the stack and a 16-cycle wait, DONE would come at 1.64 us at ss_cold.
     - high
     - The wait after ready is 4 cycles, so DONE comes 55 or 56 cycles after ready.
     - cal_time at every corner and cal_time_mismatch, and the logic bench's timing checks.
   * - The loss rule leaves out the comparator offset
     - A part with 4.5 mV of offset can lose 0.95 dB where the old rule allowed 0.73 dB.
     - high
     - The rule is (h + 3 sigma + e)/s plus the peak-code offset, with sigma measured on twelve mismatch copies of the comparator.
     - threshold_loss_bound at every corner and at 1.62 and 1.98 V. It still misses (listed in ``signoff/pending``).
   * - The threshold follows VDDA, and a slow die at 1.98 V is never run
     - h was VDDA Cq / Ch, so it grew 22% from 1.62 to 1.98 V.
     - medium
     - Cq's plate is precharged to vbh, a level referred to VSS, so h moves with vbh (about 7% over the supply range) rather than with VDDA. The threshold rows run at 1.62 and 1.98 V at every corner, and the crossing record runs slow devices at 1.98 V.
     - threshold_margin, threshold_loss_bound and the crossing record.
   * - The cal bench's supply disturbances never reach a deciding strobe
     - A step after the third code decays before the peak code's strobe, and a 50 MHz ripple cancels at every capture.
     - medium
     - The cal bench runs the sample's AC sweep first and steps VDD_PKG down by 30 mV 4.4 ns before the strobe of the peak code, checked by the bench. A 10 mV peak-to-peak ripple at 37 MHz with 1 ns edges runs for the whole transient. The threshold bench measures each disturbance's residue at leads of 2 to 10 ns. The upward step at every code is not swept yet.
     - cal_loss and function at every corner and in every mismatch sample, and the step and ripple terms of e.
   * - The stack current and d1 drift at ss_cold
     - At ss_cold the first cut carried 1.71 mA against 2.50 mA at tt, with d1 at 0.42 V.
     - medium
     - The M1 replica runs at M1's own Vds and d1's reference mixes a pnp's Vbe into the IR drop on a resistor of the same diffusion as the reference's, so d1 holds within 30 mV of 0.60 V at the corners and at the crossings. The beta multiplier's resistor is 5 um wide n+ diffusion, and its short Mn1 puts a threshold step across that resistor, so part of the reference current goes as 1/R and no longer falls with the cold mobility.
     - The project's rows stack_current and d1_level (oppoint bench) at every corner, and the crossing record.
   * - Every bench has an ideal ground
     - The IP's VSS, both ports and every source shared one ideal node, and with 0.2 nH between the IP's VSS and the ports' ground S11 was -6.6 dB and K fell below 1 at 0.3 nH.
     - high
     - Every bench puts the package ground (0.5 nH at Q = 10) between the IP's VSS and the board, returns the source to the board and the load to the IP's VSS, and takes the output across the load. The supply's current then moved VSS by a third of the ripple and took supply rejection to 15 dB, so a 5 nH supply choke sits between the bond and VDDA.
     - Every row of the sign-off runs on the packaged benches, ``make package`` (0 to 1 nH, both load returns, tt and ff_cold) in the verification record, and the datasheet's limits on the ground inductance.
   * - Off trim switches exceed the 1.8 V devices' range
     - An off unit's drain sat at VDDA and rode d2's swing to 2.32 V at ff_cold.
     - medium-high
     - The off drains are held from vb1 (about 1 V) by low-Vt pull-ups whose n-wells are on vb1, so the off drains stay between about 0.45 and 1.36 V. The gates driven from VDDA still see VDDA - VSS at 1.98 V.
     - The project's row device_voltage (devices bench) at every corner. It misses at ff_cold by the rail drive and stands in ``signoff/pending`` with three recorded attempts.
   * - M1's gate resistance is in neither the models nor the extraction
     - 12 fingers of 3 um contacted at one end carried about 44 ohm that nothing simulated, worth 0.46 dB of NF at ss_hot.
     - medium
     - M1 is 36 fingers of 1 um with its gate strapped at both ends, and M2 is strapped at both ends. The estimate beside M1 is 1.8 ohm typical and 2.2 ohm at the high resistor corner, and every bench carries 2.2 ohm at g1 (Rg1_est).
     - nf at every corner with the estimate, and the project's row nf_budget (at most 4.5 dB), which misses at ss_hot and stands in ``signoff/pending`` with three recorded attempts.
   * - M2's deep n-well floats, and LVS passes it
     - The n-well ring's VDDA strip stopped short of the decoupling capacitor's plate, and the extracted core held a floating well that LVS matched.
     - high
     - The strip's via stack now lands on the plate. Because LVS does not see a floating well, lna_core's own bench counts the floating nets of the extracted netlist.
     - The project's row floating_nets in lna_core's sign-off, at zero, with the fault deep_nwell_untied caught, and the ``tool:`` item in ``signoff/pending``.
   * - The trim range is not centred on the corner spread
     - After extraction the best code was 2 at the slow corners and 7 to 8 at ff_cold.
     - medium
     - L2 is 3.75 nH and Cfix 3 um square, so the best code is 7 at tt, 4 at both slow corners and 10 at ff_cold.
     - The project's row trim_centring (sparam bench) at every corner, and ``make offsets`` (L2 from -10% to +10%) in the verification record.
   * - The published figures describe an earlier tree
     - The README and datasheet quoted a run made before the bias was rewritten.
     - low
     - The README, the datasheet's tables and plots and the pending reasons are regenerated from the sign-off run of the tree they describe, which they name.
     - The runs named in the README and the datasheet.
   * - Supply rejection against the board drops 9 dB once the load is on the IP's VSS
     - A load returned to the IP's VSS rides on the package ground, so the output read against the board understates the rejection.
     - high
     - The supply, S-parameter, noise, tone and model benches take the output across the load, V(RFOUT) - V(VSS).
     - supply_rejection at every corner.
   * - A low-gain switch from d1 to s2 has almost no overdrive
     - With its source near 0.6 V over a body at VSS the switch keeps 0.14 V of overdrive at ss_cold and 1.62 V, so it reaches about 235 ohm, the step falls to 9.1 dB, and at -10 dBm it opens for part of every cycle.
     - high
     - The shunt is a MIM and a poly resistor from d1 to an nfet whose source is on VSS, so its gate at VDDA has Vgs = VDDA. Its off drain is held at VSS by a 40 kohm poly resistor. The MIM's bottom plate sits on d1, where its capacitance is lossless tank capacitance.
     - The project's rows lg_switch_overdrive (devices bench, -10 dBm in low gain) and lg_gain_step_min and lg_gain_step_max (lowgain bench) at every corner, the fault lg_shunt_resistor_tenth, and the crossing record.
   * - The low-gain rows rest on a cubic term that the model does not pin down
     - The high-gain c31 is under a tenth of the cascade's cubic and changes sign across corners, so carried into low gain it predicts -5.5 dBm of IIP3 at tt and -7.0 dBm at ff_cold, while the transistors with an ideal shunt give -3.1 to +0.2 dBm.
     - medium
     - IIP3 and P1dB in low gain are rows on the transistors, from two-tone and one-tone transients of the whole circuit. The model's low-gain stage 1 is fitted from its own runs with the shunt switched in, never carried over.
     - The project's rows lg_iip3, lg_p1db and lg_settling (intermod bench), model_lg_agreement and model_lg_fit (model bench) at every corner, and ``make linearity`` in both modes.
