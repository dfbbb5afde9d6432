* Load tank trim bank

* one unit: MIM to d2, nfet switch to VSS, weak pfet holding the off drain
.subckt trim_unit d2 trim hold vss
XC d2 x sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* 12 um keeps the switch Q near 40 at 2.44 GHz for a 50 fF unit
XMsw x trim vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=3 as=3.24 pd=2 ps=8.16
* Hold the off drain at vb1 (about 1 V), so that d2's swing keeps it above VSS.
* Low-Vt with its n-well on vb1, because a standard pfet with abs(Vgs) near 1 V gives
* only 16 to 130 nA and a drain switched off would take microseconds to rise.
XMup x trim hold hold sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_unit

* binary bank of 1, 2, 4 and 8 units
.subckt trim_bank d2 trim3 trim2 trim1 trim0 hold vss
Xb0 d2 trim0 hold vss trim_unit
Xb1a d2 trim1 hold vss trim_unit
Xb1b d2 trim1 hold vss trim_unit
Xb2a d2 trim2 hold vss trim_unit
Xb2b d2 trim2 hold vss trim_unit
Xb2c d2 trim2 hold vss trim_unit
Xb2d d2 trim2 hold vss trim_unit
Xb3a d2 trim3 hold vss trim_unit
Xb3b d2 trim3 hold vss trim_unit
Xb3c d2 trim3 hold vss trim_unit
Xb3d d2 trim3 hold vss trim_unit
Xb3e d2 trim3 hold vss trim_unit
Xb3f d2 trim3 hold vss trim_unit
Xb3g d2 trim3 hold vss trim_unit
Xb3h d2 trim3 hold vss trim_unit
.ends trim_bank
