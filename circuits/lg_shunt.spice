* Low-gain shunt on the interstage node

.subckt lg_shunt d1 lg vss
* DC block, about 3 pF
* The bottom plate sits on d1, where its 25 fF to the substrate is lossless
* tank capacitance that L1 absorbs. Behind the resistor it would cost gain in
* high gain.
XC x d1 sky130_fd_pr__cap_mim_m3_1 W=38 L=38

* shunt, about 160 ohm with the switch
* Generic poly at 48 ohm/sq keeps the resistor's area, and so its capacitance
* to the substrate in high gain, a tenth of a high-resistance strip's.
XR x y sky130_fd_pr__res_generic_po W=2 L=6.0

* switch with its source on VSS, so that the gate at VDDA gives Vgs = VDDA
* 48 um is about 16 ohm on, a tenth of the shunt, for 20 fF off
XMsw y lg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* Hold the off drain at VSS. It must stay far above the shunt, because it
* loads d1 through the MIM and the resistor in high gain.
XRh y vss vss sky130_fd_pr__res_high_po W=0.35 L=40
.ends lg_shunt
