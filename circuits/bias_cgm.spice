* Constant-gm bias with start-up, replicas and ready

.include det_ref.spice

.subckt bias_cgm vdda vss en vb1 vb2 ib_det vbdet vbh det_en ready
* enable inverters
XMie_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMie_n en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMid_p det_b det_en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMid_n det_b det_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta multiplier, 20 uA
* L = 1 for mirror accuracy; K = 4 sets gm = 1 / Rs at gm/ID near 10
XMn1 nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 pb nb ns vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=4 as=4.32 pd=2 ps=10.2
XRs ns vss vss sky130_fd_pr__res_high_po W=1 L=13.2
XMp1 nb pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMp2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16

* start-up
* a weak pull-up raises su while nb is dead; su then drags pb low
XMsu_up su en_b vdda vdda sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsu_off su nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsu_inj pb su vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
XMen_p pb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n nb en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff1 vb1 en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2 vb2 en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 replica, 1/24 of M1 at 139 uA
XMp_b1 vb1 pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=56 nf=8 ad=14 as=14.6 pd=4 ps=18.2
XMr1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* M2 replica on the d1 reference, 1/24 of M2 at 104 uA
* r1 = 104 uA x 5.8 kohm sets d1 near 0.6 V; its 1/(mu R) drift lowers d1 when cold,
* where M2 needs the most gate headroom
XMp_b2 vb2 pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=42 nf=6 ad=10.5 as=11.2 pd=3 ps=15.2
XMr2 vb2 vb2 r1 r1 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XRr1 r1 vss vss sky130_fd_pr__res_high_po W=1 L=17.8

* detector bias, 20 uA while det_en is high
XMp_det pdet pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMsw_det ib_det det_b pdet vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector and threshold levels, off with the detector
Xdref vdda vss pb det_b vbdet vbh det_ref

* ready, 10 uA into 130 kohm
* crosses the buffer threshold once the mirror current passes about 70%
XMp_rdy ready pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRrdy ready vss vss sky130_fd_pr__res_high_po W=0.35 L=140

* estimated wire loads
Cw_vb1 vb1 vss 20f
Cw_vb2 vb2 vss 20f
Cw_pb pb vss 10f
Cw_nb nb vss 10f
.ends bias_cgm
