* Lumped coils, transformer and bond wire

* Coils are modelled off chip, so Q is fixed at 10 at 2.44 GHz by a series
* resistance of omega0 L / 10.
.param f_center = 2.44e9
.param coil_q = 10

* coil with its loss
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*f_center*l/coil_q}
.ends coil

* 1:1 transformer, dots on p1 and s2
* The winding sense makes the gate move against the source (vg = -k vs),
* which is the gm boost of the common-gate stage.
.subckt transformer p1 p2 s1 s2 l=1n k=0.7
Lp p1 pm {l}
Rp pm p2 {2*3.14159265*f_center*l/coil_q}
Ls s2 sm {l}
Rs sm s1 {2*3.14159265*f_center*l/coil_q}
Kps Lp Ls {k}
.ends transformer

* package bond wire
.subckt bondwire a b
L1 a mid 1n
R1 mid b {2*3.14159265*f_center*1n/coil_q}
.ends bondwire

* package ground, two 1 nH down-bonds in parallel
.subckt package_ground vss board l=0.5n
L1 vss mid {l}
R1 mid board {2*3.14159265*f_center*l/coil_q}
.ends package_ground
