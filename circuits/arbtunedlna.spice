* arbtunedlna top level

.include passives.spice

.subckt arbtunedlna rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core det_en strobe upd better_n ready_n
* package supply
Xbond vdd_pkg vdd_bond bondwire

* supply choke, 5 nH
* With the decoupling alone, the supply's current at 2.44 GHz loops through the
* package ground and moves VSS by a third of the ripple on VDD_PKG, which the
* input takes as signal. The choke cuts that loop current by four.
Xchoke vdd_bond vdda coil l=5n

* coils and transformer, off the core
* primary from the input to ground, secondary from vb1 to the gate
Xxfmr rfin vss g1_coil vb1 transformer l=10n k=0.7
* M1's gate resistance, an estimate (2.2 ohm at res_high)
Rg1_est g1_coil g1 2.2
* interstage tank, R_d1 = 1.06 kohm at Q = 10
* 6.9 nH centres the tank between ss_hot and the fast, hot crossing with low
* capacitors, with the low-gain MIM's bottom plate on d1 and the smaller Cc
* and Cg2.
XL1 d1 s2 coil l=6.9n
* load tank
* 3.75 nH, 6% under the first 4 nH, puts the extracted core's best code at 8
* at tt and 5 at the slow corners, because at 4 nH the slow corners peaked at
* code 2. It costs about 0.4 dB of S21 at ss_hot.
XL2 vdda d2 coil l=3.75n

* analog blocks
Xcore rfin g1 vb1 d1 s2 d2 vb2 rfout trim3 trim2 trim1 trim0 lg vdda vss lna_core
Xbias vdda vss en vb1 vb2 ib_det vbdet vbh det_en_a ready bias_cgm
Xdet vdda vss d2 det_en_a ib_det vbdet vdet env_det
Xcmp vdda vss vdet vbh strobe_a upd_a better cmp_hold

* logic to analog
Xbuf3 code3 vss vss vdda vdda trim3 sky130_fd_sc_hd__buf_2
Xbuf2 code2 vss vss vdda vdda trim2 sky130_fd_sc_hd__buf_2
Xbuf1 code1 vss vss vdda vdda trim1 sky130_fd_sc_hd__buf_2
Xbuf0 code0 vss vss vdda vdda trim0 sky130_fd_sc_hd__buf_2
Xbufl lg_core vss vss vdda vdda lg sky130_fd_sc_hd__buf_2
Xbufd det_en vss vss vdda vdda det_en_a sky130_fd_sc_hd__buf_2
Xbufs strobe vss vss vdda vdda strobe_a sky130_fd_sc_hd__buf_2
Xbufu upd vss vss vdda vdda upd_a sky130_fd_sc_hd__buf_2

* analog to logic
Xinvr ready vss vss vdda vdda ready_n sky130_fd_sc_hd__inv_1
Xinvb better vss vss vdda vdda better_n sky130_fd_sc_hd__inv_1
.ends arbtunedlna
