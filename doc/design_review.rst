Design review
=============

The plan was reviewed before design work by reading it against the specification and the locked limits, and a second set of cases was raised later against the plan and the specification. Each finding below gives its failing case, its severity, the fix now in the design (or the reason there is none) and the test or run that covers it. A covering part that is not built yet is named as such, and its item stands in ``signoff/pending``.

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
     - The comparator carries a threshold h set by a MIM ratio (Cq against the 1 pF hold), so the held level only rises. The comparator sees a sampled copy of vdet, and the hold tracks vdet during the settle wait, so kickback and the first update add no error.
     - cal_loss at every corner, cal_loss_mismatch (8 samples at tt, at most 0.25 dB), and the logic bench's falling-tail cases with a comparator that favours "better". cal_loss still misses at ss_hot and ss_cold, where the detector and hold leave their working range (listed in ``signoff/pending``).
   * - Interstage load too low for the noise budget
     - A 280 ohm load at d1 adds 0.71 to the noise factor, giving 4.7 to 5.1 dB at ss_hot.
     - high
     - L1 is 6.5 nH, so R_d1 is near 1 kohm, with no other resistive load on d1. A Cc to Cg2 divider of 0.37 sets the swing at g2.
     - nf at every corner (3.52 dB at tt, 4.74 dB at ss_hot).
   * - Headroom of M1 and M2 at the slow corners
     - With d1 at 0.4 V M1 leaves saturation on the tone, and with its body on VSS M2 needs g2 above the supply at ss_cold (the gm/ID tables give a threshold of 0.80 V at 0.6 V of source bias even at tt).
     - high
     - d1 is set near 0.57 V by an M2 replica sitting on r1 = 104 uA x 5.8 kohm. M2 is in its own deep n-well with its body on s2, the planned fallback. The vb2 replica is fed by a pfet mirror, and its headroom at ss_cold is still to be shown.
     - s21, nf and function at ss_cold and ss_hot. The crossing runs outside CI are not done yet.
   * - No reset while the supply ramps with EN high
     - With EN as the only reset, a slow ramp lets the search end on a dead bias and keep code 0.
     - medium
     - The bias raises ready once its mirror current is up, and the logic is held in reset while EN or ready is low.
     - The startup bench's supply-ramp case, and the logic bench's case of a ready that never rises. Note that ready rises before the stack current, which the 16-cycle wait covers at tt but not at ss_cold (listed in ``signoff/pending``).
   * - The model's two stages do not connect
     - Fitting s1 to d1 and g2 to d2 leaves out the divider and both matches, so the model's peak is not S21.
     - medium
     - Stage 1 is to be fitted from the source EMF to d1 and stage 2 from d1 to RFOUT, each with the other in place.
     - Not built yet: model_agreement and the coupling-capacitor fault.
   * - Cubic terms from DC curves are wrong
     - DC curves miss the transformer boost and the stack's fixed average current.
     - medium
     - The cubic terms are to come from 2.44 GHz transients of the core.
     - Not built yet: the model bench.
   * - The calibration tone compresses the amplifier
     - At 18 dB of S21 the -25 dBm tone is about 1 dB compressed at ff_cold.
     - medium
     - S21 is held near 17.6 dB at the best code at tt, and the choice is checked against a small-signal AC sweep.
     - function at every corner and cal_loss. The -35 dBm run at ff_cold outside CI is not done yet.
   * - Trim range does not fit the corner spread
     - A range of plus or minus 8% leaves 2.44 GHz one step from the end of the bank at ss.
     - medium
     - The bank spans about 2.1 to 2.9 GHz at tt in steps near 2%, and the peak code is 4 at ss_hot, 6 at tt.
     - cal_loss at every corner.
   * - CI time undercounted
     - The whole circuit has about 95 devices and a cal run may take 4 minutes, 12 runs in all.
     - medium
     - One complete cal run is timed at ss_cold and recorded.
     - One complete cal run at ss_cold took 94 s of CPU time, and the cal bench prints its ngspice CPU time (ngspice_cpu_s).
   * - A supply step during the search keeps the wrong code
     - vdet follows VDDA through the detector while the hold does not, so a 30 mV drop after a poor code is held can reject the best code by more than h.
     - medium
     - None yet. The hold capacitor would have to return to a node that tracks VDDA, and the cal bench would need a 30 mV supply step during the search. One tt run outside CI with VDD_PKG stepped down by 30 mV after the third code showed vdet falling by 28 mV against the hold. That run still chose code 7, 0.02 dB below the best, because the held level then was far below the peak, so the worse case of the finding was not reproduced, but its mechanism holds.
     - Still open, listed in ``signoff/pending``.
   * - With EN high during a slow supply ramp the search runs too early
     - ready only shows that the mirror current is up, which happens near 1.1 V, so a 1 ms ramp lets the search finish on a starved stack and keep code 0.
     - medium
     - The port contract requires EN to stay low until VDD_PKG has settled between 1.62 and 1.98 V, and a ramp with EN high must be followed by a low pulse on EN. The README states it.
     - The startup bench's supply-ramp case. No bench ramps the supply over 1 ms.
   * - The threshold window is only 1 mV wide
     - A threshold built from device skew moves with overdrive, supply and corner, and at 25 mV/dB it must fall between 7 and 8 mV.
     - medium
     - h now comes from a MIM ratio times VDDA, which moves 10% over the supply range, plus a residual offset of the sampled comparator. The cmp_threshold bench, a 2 mV staircase on the comparator alone, gives h = 11 mV at tt and ss_cold, 9 mV at ss_hot and 13 mV at ff_cold. The detector slope at tt is near 16 mV/dB, under the planned 25 mV/dB, so h is about 0.7 dB there and the budget must still be closed at every corner.
     - The cmp_threshold bench at every corner prints h_mv, which no row holds yet. Still open, listed in ``signoff/pending``. cal_loss is 0.02 dB at tt and at most 0.25 dB over the 8 mismatch samples.
