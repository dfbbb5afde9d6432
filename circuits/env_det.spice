* Source-follower envelope detector on the load tank

.subckt env_det vdda vss d2 det_en ib_det vbdet vdet
* enable inverter
XMi_p det_b det_en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_n det_b det_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate coupling and bias
* The gate is AC-coupled so that vdet is referred to VSS through vbdet, not to
* VDDA through L2. 105 fF against about 16 fF on the gate passes 0.87 of
* d2's swing. 9 kohm x 105 fF = 1 ns, so that a supply step on d2 has decayed
* within a few ns of a strobe, while 9 kohm loads d2 by about 3%.
XCac d2 g sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XRg vbdet g vss sky130_fd_pr__res_high_po W=0.35 L=8.3

* follower
* 24 um wide, so that it conducts near weak inversion at the tone's peaks and
* recharges the peak capacitor within a few ns after a code step
XMsf vdda g vs vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=13.74 ps=20.61

* sink, 40 uA, twice ib_det
* 40 uA sets the detector's recovery after a code step or a hold update to
* about 2 ns. L = 0.5 um keeps the sink saturated down to vs near 0.12 V.
XMdi ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMsk vs ib_det vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
XMoff ib_det det_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* peak hold and ripple filter
* 0.8 pF droops 20 mV a tone cycle at 40 uA. 1 kohm into the 1 pF sample
* capacitor takes out most of that ripple. Cf only smooths vdet while the
* sample switch is open.
XCpk vs vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XRf vs vdet vss sky130_fd_pr__res_high_po W=1 L=2.6
XCf vdet vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* estimated wire loads
Cw_g g vss 2f
Cw_vs vs vss 10f
Cw_vdet vdet vss 20f
.ends env_det
