* Start-up from enable and from a supply ramp

.include circuits/arbtunedlna.spice

* Integrate with gear, because each copy of the IP is held against the board
* only through its bond, choke, package ground and input coil, and trapezoidal
* integration leaves that cut-set ringing near the time step's Nyquist frequency.
* The 1 Tohm shunts let the ramp copy's diffusion resistors, whose junctions
* start with no bias, pass the first ramp at ss_hot without a timestep failure.
.options method=gear rshunt=1e12

* hold the logic pins at reset, code 8
Vhigh high 0 {vdd}
Vlow low 0 0

* raise EN at 100 ns with the supply up
Vpkg_enable vdd_pkg_enable 0 {vdd}
Xgnd_enable vss_enable 0 package_ground
Ven_enable en_src_enable 0 pwl(0 0 100n 0 100.2n {vdd})
Ren_enable en_src_enable en_enable 50
Rc3_enable high code3_enable 50
Rc2_enable low code2_enable 50
Rc1_enable low code1_enable 50
Rc0_enable low code0_enable 50
Rlg_enable low lg_enable 50
Rdet_enable low det_en_enable 50
Rstb_enable low strobe_enable 50
Rupd_enable low upd_enable 50
Vrf_enable rf_src_enable 0 0
Rrf_enable rf_src_enable rfin_enable 50
Rout_enable rfout_enable vss_enable 50
Xenable rfin_enable rfout_enable vdd_pkg_enable vss_enable en_enable code3_enable code2_enable
+ code1_enable code0_enable lg_enable det_en_enable strobe_enable upd_enable better_n_enable
+ ready_n_enable arbtunedlna

* ramp the package supply over 1 us with EN high
Vpkg_ramp vdd_pkg_ramp 0 pwl(0 0 1u {vdd})
Xgnd_ramp vss_ramp 0 package_ground
Ven_ramp en_src_ramp 0 {vdd}
Ren_ramp en_src_ramp en_ramp 50
Rc3_ramp high code3_ramp 50
Rc2_ramp low code2_ramp 50
Rc1_ramp low code1_ramp 50
Rc0_ramp low code0_ramp 50
Rlg_ramp low lg_ramp 50
Rdet_ramp low det_en_ramp 50
Rstb_ramp low strobe_ramp 50
Rupd_ramp low upd_ramp 50
Vrf_ramp rf_src_ramp 0 0
Rrf_ramp rf_src_ramp rfin_ramp 50
Rout_ramp rfout_ramp vss_ramp 50
Xramp rfin_ramp rfout_ramp vdd_pkg_ramp vss_ramp en_ramp code3_ramp code2_ramp code1_ramp
+ code0_ramp lg_ramp det_en_ramp strobe_ramp upd_ramp better_n_ramp ready_n_ramp arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
save l.xenable.xl2.l1#branch l.xramp.xl2.l1#branch v(en_enable) v(vdd_pkg_ramp)
save v(rfout_enable) v(rfout_ramp) v(vss_enable) v(vss_ramp) v(ready_n_enable) v(ready_n_ramp)

* keep 20 ps steps throughout, so that a 2.44 GHz oscillation would show
tran 20p 1.6u 0 20p

* take the stack current in the load coil
let stack_enable = i(l.xenable.xl2.l1)
let stack_ramp = i(l.xramp.xl2.l1)
wrdata startup.dat stack_enable stack_ramp v(en_enable) v(vdd_pkg_ramp) v(rfout_enable,vss_enable) v(rfout_ramp,vss_ramp) v(ready_n_enable) v(ready_n_ramp)
.endc
.end
