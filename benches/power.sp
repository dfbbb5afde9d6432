* Receive power with the calibration blocks idle

.include circuits/arbtunedlna.spice

* raise EN at 100 ns with the supply up
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 pwl(0 0 100n 0 100.2n {vdd})
Ren en_src en 50

* hold the logic pins in the done state, code 8
Vhigh high 0 {vdd}
Vlow low 0 0
Rc3 high code3 50
Rc2 low code2 50
Rc1 low code1 50
Rc0 low code0 50
Rdet low det_en 50
Rstb low strobe 50
Rupd low upd 50

* terminate both ports, no tone
Vrf rf_src 0 0
Rrf rf_src rfin 50
Rout rfout 0 50

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 det_en strobe upd better_n ready_n arbtunedlna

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
