Matched 6 dB pi attenuator, noise taken in reverse
* Swapped ports: the source drives p2 and the noise is read at p1; the
* attenuator is symmetric, so only the port check can tell.
* Pi attenuator for Z0 = 50 ohm and A = 6 dB, K = 10^(A/20) = 1.99526231:
*   shunt  Rp = Z0 (K + 1) / (K - 1)      = 150.476024 ohm
*   series Rs = Z0 (K^2 - 1) / (2 K)      = 37.3518770 ohm
* Power loss L = K^2 = 10^(A/10) = 3.98107171.
* Source resistor rs2 is held at 290 K by dtemp = 16.85 - tcirc (ngspice-45
* does not take the instance temp= as the noise temperature). The load is
* noiseless (noisy=0), so NF = 10 log10(1 + (L - 1) tcirc_K / 290).
* The test rewrites the .param tcirc line for other temperatures.
.param tcirc=16.85
.options temp={tcirc}
vp2 src2 0 dc 0 ac 1
rs2 src2 p2 50 dtemp={16.85-tcirc}
rpa p1 0 150.476024
rse p1 p2 37.3518770
rpb p2 0 150.476024
rl1 p1 0 50 noisy=0
.control
set num_threads=1
ac lin 5 2.40e9 2.48e9
wrdata attenuator_ac.dat v(p1)
noise v(p1) vp2 lin 5 2.40e9 2.48e9
setplot noise1
wrdata attenuator_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
