* Common-gate input stage

.subckt lna_cg s1 g1 d1 vss
* input device
* gm1 (1 + k) = 20 mS matches 50 ohm; 2.5 mA at gm/ID 4.7, L = 0.15 for fT
* Fingers of 1 um, gated from straps at both ends, hold the gate resistance
* that no model or extraction adds to about 1.8 ohm (2.2 ohm at res_high).
* The bias replicas copy three of these fingers.
XM1 d1 gi s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=36 ad=5.22 as=5.51 pd=10.44 ps=13.02
* gate resistance estimate, typical (res_high) kit values
*   distributed poly, Rsheet Wf / (12 nf L)        0.74 (0.83) ohm
*   poly from diffusion to strap, 0.13 um x 72     0.58 (0.64) ohm
*   licon to poly, 282 cuts in two straps          0.52 (0.76) ohm
*   total                                          1.84 (2.23) ohm
* Rsheet 48.2 (53.5) ohm/sq and 145 (214) ohm a contact.

* gate damping
* The gate coil against Cgs makes the source impedance negative near 10 GHz.
* A series RC from the gate damps it there and is mostly open at 2.44 GHz.
XRg g1 gi sky130_fd_pr__res_generic_po W=4 L=1.25
XRsn g1 gsn sky130_fd_pr__res_generic_po W=1 L=2
XCsn gsn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* input tuning, with the boosted Cgs against a 10 nH primary
XCin s1 vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5
.ends lna_cg
