2.44 GHz tone through a 50 ohm divider
* V(out) = 0.25 V DC + 0.1 V peak: 0.1^2 / (2 * 50) = 1e-4 W = -10 dBm into the load.
* Available from the source: 0.2^2 / (8 * 50) = 1e-4 W = -10 dBm, so the gain is 0 dB.
vs src 0 dc 0.5 sin(0.5 0.2 2.44e9)
rs src out 50
rl out 0 50
cl out 0 1f
.control
set num_threads=1
tran 20p 8n
wrdata tone_out.dat v(out)
.endc
.end
