* StrongARM comparator with threshold, SR latch and level hold

.subckt cmp_hold vdda vss vdet strobe upd better
* update inverter
XMu_p upd_b upd vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu_n upd_b upd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switch and dummy
* pfet, because vdet sits near 1.4 V; the half-size dummy on the opposite
* phase takes back the channel charge released at turn-off
XMh vdet upd_b vhold vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhd vhold upd vhold vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF, equal to the detector's filter capacitor, so kickback moves both inputs alike
XCh vhold vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* threshold
* Once the switch is open, a delayed copy of its gate edge lifts vhold through
* Cq by VDDA Cq / Ch, about 16 mV. With the comparator's own -6 mV of kickback
* offset this sets h near 10 mV, fixed by a MIM ratio rather than by device skew.
XMd1_p upd_d upd_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1_n upd_d upd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2_p upd_q upd_d vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2_n upd_q upd_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCq upd_q vhold sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* StrongARM tail and inputs
* 40 um x 1 um keeps offset sigma near 1.5 mV
XMt tail strobe vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip xp vdet tail vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=10 as=10.8 pd=2 ps=22.2
XMin xn vhold tail vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=10 as=10.8 pd=2 ps=22.2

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
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_better better vss 5f
.ends cmp_hold
