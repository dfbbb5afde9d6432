* Source-follower envelope detector on the load tank

.subckt env_det vdda vss d2 det_en ib_det vbdet vdet
* enable inverter
XMi_p det_b det_en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_n det_b det_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower
* small, so that its gate adds only a few fF to the tank; the light sink
* makes it follow the positive peaks of d2
XMsf vdda d2 vs vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink, 20 uA from ib_det
XMdi ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk vs ib_det vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff ib_det det_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* peak hold and ripple filter
* 3 ns: ripple at 2.44 GHz falls by 46, and a code step settles in a strobe period
XCpk vs vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRf vs vdet vss sky130_fd_pr__res_high_po W=1 L=9
XCf vdet vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* estimated wire loads
Cw_vs vs vss 10f
Cw_vdet vdet vss 20f
.ends env_det
