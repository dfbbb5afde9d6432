* Stacked common-source stage

.subckt lna_cs d1 s2 g2 d2 vb2 rfout vss
* amplifier on the stack current
* M2 sits in its own deep n-well with the body on s2, because the body effect
* at 0.6 V of source bias leaves no gate headroom at ss_cold
XM2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=30 as=30.4 pd=12 ps=22.2

* interstage coupling and divider into g2
* Both are 0.8 of the area first drawn, with the divider kept near 0.37, so
* that L1 can be 6.9 nH and R_d1 rises with it. The d1 tank's centre still
* moves by about 9% over the corners and the capacitor corners.
XCc d1 g2 sky130_fd_pr__cap_mim_m3_1 W=18.8 L=18.8
XCg2 g2 vss sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9

* gate bias feed, 10 kohm of res_high_po (0.35 um wide)
* short enough that g2 follows vb2 well inside the start-up time
XRg2 vb2 g2 vss sky130_fd_pr__res_high_po W=0.35 L=10.5

* source bypass, 20 pF
XCs s2 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* output match
* one series capacitor lifts 50 ohm to the tank's loss resistance
XCout d2 rfout sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* load tank centring
* Cfix is only a fine step of about half a code. Most of the centring is in
* L2, because removing the whole of Cfix moves the peak by about one code.
XCfix d2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends lna_cs
