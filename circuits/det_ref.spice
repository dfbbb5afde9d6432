* Detector and threshold references

.subckt det_ref vdda vss pb det_b vbdet vbh
* follower gate level
* a replica of the detector follower at its own current, stacked on a poly
* resistor, so that vdet sits near the resistor's drop above VSS
XMp_sf nsf pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMsw_sf vbdet det_b nsf vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr_sf vbdet vbdet rsf vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRsf rsf vss vss sky130_fd_pr__res_high_po W=1 L=11
XMoff_sf vbdet det_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* threshold level
* a diode-connected nfet at 20 uA, so that the threshold step does not follow VDDA
XMp_h nh pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMsw_h vbh det_b nh vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd_h vbh vbh vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_h vbh det_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends det_ref
