* StrongARM comparator with threshold, SR latch and level hold

.subckt cmp_hold vdda vss vdet vbh strobe upd better
* update inverter, slow to close the switch
* upd rises on the clock edge that resets the comparator. The long pull-down
* and Cu hold the switch open for about 4 ns, until the reset kick has
* returned to vhold, so that none of it is shared with vdet.
XMu_p upd_b upd vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu_n upd_b upd vss vss sky130_fd_pr__nfet_01v8 L=6 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCu upd_b vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* hold switch and dummy
* vdet sits near 1.05 V, where an nfet with its body at VSS and a pfet with
* its body at VDDA are both nearly off. The pfet therefore sits in its own
* n-well tied to vdet, which removes its body effect. The half-size dummy on
* the opposite phase takes back the channel charge released at turn-off.
XMh vdet upd_b vhold vdet sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.5 as=1.74 pd=1 ps=7.16
XMhd vhold upd vhold vdet sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1 pF, equal to the sample capacitor
XCh vhold vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* threshold
* Once the switch is open, a delayed copy of its gate edge lifts vhold through
* Cq by VDDA Cq / Ch. This sets h by a MIM ratio rather than by device skew.
XMd1_p upd_d upd_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1_n upd_d upd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2_p upd_q upd_d vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2_n upd_q upd_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCq upd_q vhold sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4

* detector sample
* The comparator sees vdet through a sampled copy. Both of its inputs then
* float on equal capacitors while it decides, so its kickback is common mode
* and returns when it resets, and vdet itself is never kicked.
XMs_p strobe_b strobe vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs vdet strobe vsamp vdet sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.5 as=1.74 pd=1 ps=7.16
XMsd vsamp strobe_b vsamp vdet sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCs vsamp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* StrongARM tail and inputs
* 10 um x 1 um, offset sigma near 1.5 mV for the pair; larger devices kick
* the 1 pF inputs by over 100 mV
XMt tail strobe vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip xp vsamp tail vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=2.5 as=2.9 pd=1 ps=11.2
XMin xn vhold tail vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=2.5 as=2.9 pd=1 ps=11.2

* regeneration
XMnp outp outn xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn outn outp xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp outp outn vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpn outn outp vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while strobe is low
XMr1 outp strobe vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 outn strobe vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 xp strobe vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4 xn strobe vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, NAND pair
* outp falls when vdet wins, which sets better
XMa1 better outp vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 better better_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 better outp na vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa4 na better_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1 better_b outn vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 better_b better vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 better_b outn nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4 nb better vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_vhold vhold vss 10f
Cw_vsamp vsamp vss 10f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_better better vss 5f
.ends cmp_hold
