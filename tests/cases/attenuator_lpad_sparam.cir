Asymmetric L pad between 50 ohm ports, S-parameters
* ra = 50 ohm in series from p1 to p2, rb = 100 ohm from p2 to ground.
* Forward: Zin1 = 50 + (100 || 50) = 83.333, V1 = 83.333/133.333 = 0.625,
*   V2 = V1 * 33.333/83.333 = 0.25: S11 = 2 V1 - 1 = 0.25, S21 = 2 V2 = 0.5.
* Reverse: Zin2 = 100 || 100 = 50, V2 = 0.5, V1 = 0.25: S22 = 0, S12 = 0.5.
* delta = S11 S22 - S12 S21 = -0.25; K = (1 - 0.0625 - 0 + 0.0625) / (2 * 0.25) = 2.
vp1 s1 0 dc 0 ac 1
r1 s1 p1 50
vp2 s2 0 dc 0 ac 0
r2 s2 p2 50
ra p1 p2 50
rb p2 0 100
.control
set num_threads=1
ac lin 5 2.40e9 2.48e9
wrdata lpad_fwd.dat v(p1) v(p2)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 5 2.40e9 2.48e9
wrdata lpad_rev.dat v(p1) v(p2)
.endc
.end
