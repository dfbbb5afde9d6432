* Constant-gm bias with start-up, replicas and ready

.include det_ref.spice

.subckt bias_cgm vdda vss en vb1 vb2 ib_det vbdet vbh det_en ready
* enable inverters
XMie_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMie_n en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMid_p det_b det_en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMid_n det_b det_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta multiplier, 20 uA
* Mn1 is short, so its threshold sits about 80 mV above Mn2's at every
* corner. That step is the larger part of the drop on Rs, and the current it
* sets goes as 1/R rather than 1/(mu R^2), so cold mobility no longer cuts it
* by a third. Rs is n+ diffusion, whose resistance falls at cold. It is 5 um
* wide, because the edge tolerance of a 1 um strip adds 4% to the +-8% of
* the sheet, which put the stack current outside +-10% at the resistor corners.
XMn1 nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 pb nb ns vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=8 as=8.64 pd=4 ps=19.2
XRs ns vss vss sky130_fd_pr__res_generic_nd W=5 L=222.5
XMp1 nb pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMp2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16

* start-up
* a pull-up raises su while nb is dead; su then drags pb low
XMsu_up su en_b vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsu_off su nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsu_inj pb su vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
XMen_p pb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n nb en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff1 vb1 en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2 vb2 en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 replica, three 1 um fingers of M1's thirty-six
* The fingers are separate instances, as the extraction gives M1's. One nf=3
* device ran 4% lower in stack current at ss_hot.
* Mc1 copies M2 at M2's current density, so x1 sits at d1 and Mr1 sees
* M1's own Vds. M2's drain is near VDDA, Mc1's is vb1, so drain-induced
* barrier lowering put d1 above x1 by 19 mV at ss_cold and 56 mV at ff_cold,
* and M1 then carried 0.8% more than twelve replicas at the slow corners and
* 3.2% more at ff_cold. Mc1's gate therefore sits a fifth of the way from vb2
* to VDDA, which moves x1 with VDDA - vb2 as d1 moves. A tap of 0.15 matches
* the Vds within 12 mV at every corner; 0.2 also takes up the Vds error of
* Mp_b1 against its diode, which follows VDDA the same way. Both legs are the
* same high poly, about 0.5 Mohm, so the tap holds at every corner and
* draws about 1 uA from VDDA into vb2. The xhigh poly's voltage-dependent
* model stopped the start-up transient at ss_hot and ss_cold.
* Rdeg copies the DC drop of the input coil and the source, 7 um rather than
* 5.8 um to put the stack current at 2.43 mA at tt with the tap.
XMp_b1 vb1 pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=88 nf=22 ad=22 as=23.2 pd=11 ps=24.2
XRta vb2 gc1 vss sky130_fd_pr__res_high_po W=0.35 L=100
XRtb gc1 vdda vss sky130_fd_pr__res_high_po W=0.35 L=400
XMc1 vb1 gc1 c1 c1 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.5 as=2.9 pd=1 ps=11.6
XRl1_c1 c1 x1 sky130_fd_pr__res_generic_po W=2 L=5
XMr1a x1 vb1 sr1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1b x1 vb1 sr1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1c x1 vb1 sr1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRdeg sr1 vss sky130_fd_pr__res_generic_po W=2 L=7

* M2 replica on the d1 reference, 1/24 of M2
* r1 mixes a pnp's Vbe through Rmix with the IR drop of the replica current
* on Rr1. The IR drop follows the threshold step of the beta multiplier and
* rises with temperature, Vbe falls, and both resistors are the diffusion of
* Rs, so that the mix holds d1 near 0.6 V over temperature and both resistor
* corners.
XMp_b2 vb2 p3 vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=1536 nf=192 ad=384 as=384.6 pd=96 ps=112.2
XMr2 vb2 vb2 r2 r2 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XRl1_r2 r2 r1 sky130_fd_pr__res_generic_po W=1 L=5
XRr1 r1 vss vss sky130_fd_pr__res_generic_nd W=5 L=196.0
XRmix vq r1 vss sky130_fd_pr__res_generic_nd W=5 L=489
XMp_q vq pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=8 as=8.32 pd=4 ps=12.16
XQq vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40

* replica source
* vb2 comes within 0.15 V of VDDA at ss_cold and 1.62 V, so Mp_b2 and its own
* diode Mp3 run at a sixteenth of the main mirror's current density, where
* Mp_b2 stays saturated. L = 2 um and the long nfet mirror keep the replica
* current within a few percent from 1.62 to 1.98 V.
XMp_x nx pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=48 nf=12 ad=12 as=12.58 pd=6 ps=19.16
XMnx nx nx vss vss sky130_fd_pr__nfet_01v8 L=4 W=96 nf=24 ad=12 as=12.98 pd=6 ps=19.16
XMny p3 nx vss vss sky130_fd_pr__nfet_01v8 L=4 W=96 nf=24 ad=12 as=12.98 pd=6 ps=19.16
XMp3 p3 p3 vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=1536 nf=192 ad=384 as=384.6 pd=96 ps=112.2

* replica source start-up
* p3 carries about 50 pF of gate and starts near VDDA, so Mny alone would take
* about 200 ns to bring Mp_b2 into conduction. The kick pulls p3 down while
* vb2 is still low and lets go once vb2 passes the inverter's threshold.
XMk_p kb vb2 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk_n kb vb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1 p3 kb k1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk2 k1 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector bias, 20 uA while det_en is high
XMp_det pdet pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2 as=2.32 pd=1 ps=9.16
XMsw_det ib_det det_b pdet vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector and threshold levels, off with the detector
Xdref vdda vss pb det_b vbdet vbh det_ref

* ready
* Mrd and Rrd copy Mr1 and Rdeg, and their current outgrows a pull-up of half
* the replica current once vb1 is within about 30 mV of its final level. The
* factor of two leaves about 4 sigma of Mrd's threshold mismatch, where a
* minimum-size Mrd balanced its pull-up in one sample of thirty at ss_cold.
* EN low holds rdy_n high.
XMp_rdy rdy_n pb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=44 nf=11 ad=11 as=12.1 pd=5.5 ps=12.1
XMrda rdy_n vb1 srd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdb rdy_n vb1 srd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdc rdy_n vb1 srd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRrd srd vss sky130_fd_pr__res_generic_po W=2 L=7
XMrd_off rdy_n en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMri_p ready rdy_n vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMri_n ready rdy_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cw_vb1 vb1 vss 20f
Cw_vb2 vb2 vss 20f
Cw_pb pb vss 10f
Cw_nb nb vss 10f
Cw_x1 x1 vss 5f
Cw_gc1 gc1 vss 5f
Cw_rdy rdy_n vss 5f
Cw_vq vq vss 5f
Cw_p3 p3 vss 10f
Cw_kb kb vss 2f
Cw_r1 r1 vss 5f
.ends bias_cgm
