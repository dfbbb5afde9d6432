Non-reciprocal amplifier fixture, noise taken in reverse
* The source drives port 2 and the noise is read at port 1: |onoise/inoise| is
* the small reverse gain, not the forward gain of the AC analysis.
vp2 src2 0 dc 0 ac 1
rs2 src2 p2 50 dtemp=-10.15
rin p1 0 50
e1 x 0 p1 0 10
rout x p2 50
rfb p1 p2 5k
rl1 p1 0 50 noisy=0
.control
set num_threads=1
noise v(p1) vp2 lin 5 2.40e9 2.48e9
setplot noise1
wrdata amplifier_noise_reverse.dat inoise_spectrum onoise_spectrum
.endc
.end
