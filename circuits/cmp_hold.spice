* StrongARM comparator with threshold, SR latch and level hold

.subckt cmp_hold vdda vss vdet vbh strobe upd better
* hold switch drive
* upd rises on the clock edge that resets the comparator. The slow first
* inverter holds the switch open for about 4 ns, until the reset kick has left
* vhold, so that none of it is shared with vdet.
XMu_p upd_b upd vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu_n upd_b upd vss vss sky130_fd_pr__nfet_01v8 L=6 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCu upd_b vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMg_p hold_on upd_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg_n hold_on upd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgb_p hold_off hold_on vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgb_n hold_off hold_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switch and dummy
* vdet sits between 0.1 and 0.4 V, where an nfet has over 0.4 V of overdrive
* at every corner. The half-size dummy on the opposite phase takes back the
* channel charge released at turn-off.
XMh vdet hold_on vhold vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhd vhold hold_off vhold vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 pF, equal to the sample capacitor
XCh vhold vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* detector sample
* The comparator sees vdet through a sampled copy. Both of its inputs then
* float on equal capacitors while it decides, so its kickback is common mode
* and returns when it resets, and vdet itself is never kicked.
XMs_p strobe_b strobe vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs vdet strobe_b vsamp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd vsamp strobe vsamp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCs vsamp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* threshold
* Once the sample switch is open, Cq's plate falls from vbh to VSS and lowers
* the sampled copy by h = vbh Cq / Cs. vbh is referred to VSS, so that h does
* not follow VDDA. The plate is precharged through an nfet, which passes vbh
* at every corner because vbh sits well below VDDA less a threshold.
XMd1_p strobe_d strobe_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1_n strobe_d strobe_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq_up lift strobe_b vbh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq_dn lift strobe_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCq lift vsamp sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* evaluate after the threshold step
* The tail waits one more gate delay, so that the step has landed on vsamp
* before the pair starts to integrate.
XMd2_p eval_b strobe_d vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2_n eval_b strobe_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* StrongARM tail and inputs
* pfet inputs, because vdet sits too close to VSS for an nfet pair.
* 40 um x 0.5 um: a shorter channel lowers |Vth| by about 35 mV when cold,
* which the pair needs at ff_cold and 1.62 V, for a pair sigma near 1.6 mV.
* The weak tail lets the pair integrate for a few ns before the latch
* regenerates, so the pair's match, not the latch's, sets the offset.
XMt tail eval_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMip xp vsamp tail vdda sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=23.2 ps=29
XMin xn vhold tail vdda sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=23.2 ps=29

* regeneration
* L = 0.3 um keeps the latch's own mismatch small once referred to the input
XMpp outp outn xp vdda sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpn outn outp xn vdda sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnp outp outn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn outn outp vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to VSS while idle
XMr1 outp eval_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr2 outn eval_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr3 xp eval_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr4 xn eval_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Holding the tail at VSS makes every strobe start from the same state, so
* that the kick through the pair's Cgs returns exactly at reset. A floating
* tail decays between strobes and drags the floating hold with it.
XMr5 tail eval_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, NOR pair
* outn rises when vdet wins, which sets better
XMa1 na outp vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 better better_b na vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 better outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa4 better better_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1 nb outn vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 better_b better nb vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 better_b outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb4 better_b better vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cw_vhold vhold vss 10f
Cw_vsamp vsamp vss 10f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_better better vss 5f
.ends cmp_hold
