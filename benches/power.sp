* Receive power with the calibration blocks idle

.include circuits/arbtunedlna.spice
.include benches/pins.sp

* raise EN at 100 ns with the supply up, logic pins in the done state, code 8
.param en_rise=100.2n

* terminate both ports, no tone
Vrf rf_src 0 0
Rrf rf_src rfin 50
Rout rfout vss 50

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
save v(vdd_pkg) vpkg#branch
tran 100p 1u 0 100p
let supply_current = i(vpkg)
wrdata power.dat v(vdd_pkg) supply_current
.endc
.end
