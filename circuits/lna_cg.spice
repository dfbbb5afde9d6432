* Common-gate input stage

.subckt lna_cg s1 g1 d1 vss
* input device
* gm1 (1 + k) = 20 mS matches 50 ohm; 2.5 mA at gm/ID 4.7, L = 0.15 for fT
XM1 d1 gi s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=12 ad=9 as=9.24 pd=6 ps=12.2

* gate damping
* The gate coil against Cgs makes the source impedance negative near 10 GHz.
* A series RC from the gate damps it there and is mostly open at 2.44 GHz.
XRg g1 gi sky130_fd_pr__res_generic_po W=4 L=1.25
XRsn g1 gsn sky130_fd_pr__res_generic_po W=1 L=2
XCsn gsn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* input tuning, with the boosted Cgs against a 10 nH primary
XCin s1 vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5

* estimated wire loads
Cw_s1 s1 vss 25f
Cw_g1 g1 vss 10f
Cw_d1 d1 vss 50f
.ends lna_cg
