* LNA core, the drawn cell

.include lna_cg.spice
.include lna_cs.spice
.include trim_bank.spice
.include lg_shunt.spice

.subckt lna_core s1 g1 vb1 d1 s2 d2 vb2 rfout trim3 trim2 trim1 trim0 lg vdda vss
Xcg s1 g1 d1 vss lna_cg
Xcs d1 s2 g2 d2 vb2 rfout vss lna_cs
Xbank d2 trim3 trim2 trim1 trim0 vb1 vss trim_bank
Xlg d1 lg vss lg_shunt

* bias bypass
XCvb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 W=72 L=72
XCvb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* supply decoupling, 100 pF
XCdec vdda vss sky130_fd_pr__cap_mim_m3_1 W=224 L=224
.ends lna_core
