Source resistor given temp= for its noise
* Documents an ngspice-45 hazard: temp= on a resistor instance does not set its
* noise temperature to 290 K (the noise comes out at 290 K + TNOM in C, 317 K
* here); dtemp= does. read_noise_ports refuses this deck.
vp1 src1 0 dc 0 ac 1
rs1 src1 p1 50 temp=16.85
rl1 p1 0 1e12 noisy=0
.control
set num_threads=1
noise v(p1) vp1 lin 1 2.44e9 2.44e9
setplot noise1
wrdata noisesource_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
