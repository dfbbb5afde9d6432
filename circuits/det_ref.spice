* Detector and threshold references

.subckt det_ref vdda vss pb det_b vbdet vbh
* follower gate level
* A diode replica of the follower at a quarter of its current density, so
* that the follower sits just below conduction without a tone and vdet rises
* from near VSS by the tone's peak.
* It stays on after the search, because with the gate at VSS the swing that
* Cac couples from d2 takes the follower's gate to drain past 1.95 V.
XMp_sf vbdet pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMr_sf vbdet vbdet vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
XCb_sf vbdet vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* threshold level
* 20 uA into 20 kohm of poly, near 0.4 V, low enough for an nfet to pass it
* from a VDDA-level gate. The bypass holds vbh while Cq is precharged.
XMp_h nh pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMsw_h vbh det_b nh vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRh vbh vss vss sky130_fd_pr__res_high_po W=0.35 L=18
XMoff_h vbh det_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb_h vbh vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* estimated wire loads
Cw_vbdet vbdet vss 10f
Cw_vbh vbh vss 10f
.ends det_ref
