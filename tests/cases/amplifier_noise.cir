Non-reciprocal amplifier fixture, noise taken forward
* Port 1 matched by rin, a VCVS of gain 10 behind 50 ohm drives port 2, and a
* 5 kohm resistor leaks a little back from port 2 to port 1, so the reverse
* gain is small but not zero. Source rs1 at 290 K by dtemp at the default 27 C.
vp1 src1 0 dc 0 ac 1
rs1 src1 p1 50 dtemp=-10.15
rin p1 0 50
e1 x 0 p1 0 10
rout x p2 50
rfb p1 p2 5k
rl2 p2 0 50 noisy=0
.control
set num_threads=1
ac lin 5 2.40e9 2.48e9
wrdata amplifier_ac.dat v(p2)
noise v(p2) vp1 lin 5 2.40e9 2.48e9
setplot noise1
wrdata amplifier_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
