* Calibration transient, whole circuit with its logic

* corner, cells, tone and peak code, then the top
* The run folder's cal_params.sp gives the corner's header and netlist, the
* tone's EMF (tone_emf) and the code that the AC sweep found best (peak_code).
.include cal_params.sp
.include ../circuits/arbtunedlna.spice

* package supply with ripple and a step, and the package ground
Vpkg vdd_pkg pkg_ripple {vdd}
* 37 MHz, no multiple of the clock, so that it differs at every sample and hold capture
Vripple pkg_ripple pkg_step PULSE(-5m 5m 0 1n 1n 12.5n 27n)
* 6 ns before the strobe of the code that the AC sweep of this sample found best
Bstep pkg_step 0 V = -0.03*v(step)
Xgnd vss 0 package_ground

* enable, clock and gain select
Ven en_src 0 PULSE(0 {vdd} 50n 200p 200p 10u 20u)
Ren en_src en 50
Vclk clk_src 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
* LG is held low, so the calibration runs at high gain throughout
.param lg_level=0
Vlg lg_src 0 PULSE(0 {lg_level*vdd} 50n 200p 200p 10u 20u)
Rlg lg_src lg 50
* estimated pin loads
Cen en 0 20f
Cclk clk 0 20f
Clg lg 0 20f

* tone from the board, load on the IP's VSS
Vrf rf_src 0 SIN(0 {tone_emf} 2.44e9)
Rrf rf_src rfin 50
Rload rfout vss 50

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core det_en strobe upd better_n ready_n arbtunedlna

* logic under co-simulation
* The library is linked into the run folder, because d_cosim opens it from
* the working directory.
* Bridges are given their edges and delays, because the XSPICE defaults are 1 ns.
.model cal_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
.model cal_logic d_cosim simulation="./cal_cosim.so" delay=100p
Ain [lg clk en ready_n better_n] [lg_d clk_d en_d ready_n_d better_n_d] cal_adc
Acal [lg_d clk_d en_d ready_n_d better_n_d]
+ [lg_core_d done_d upd_d strobe_d det_en_d code3_d code2_d code1_d code0_d] cal_logic
Aout [lg_core_d done_d upd_d strobe_d det_en_d code3_d code2_d code1_d code0_d]
+ [lg_core done upd strobe det_en code3 code2 code1 code0] cal_dac

* step trigger
* The latch is set when the search applies the peak code (det_en high, upd
* low), and its output follows 14 ns later, 6 ns before that code's strobe.
Bmatch step_hit_a 0 V = (v(det_en) > {vdd/2}) * (v(upd) < {vdd/2})
+ * (abs(8*(v(code3) > {vdd/2}) + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2})
+ + (v(code0) > {vdd/2}) - {peak_code}) < 0.5)
.model step_adc adc_bridge in_low=0.4 in_high=0.6 rise_delay=100p fall_delay=100p
.model step_latch d_dff clk_delay=14n set_delay=100p reset_delay=100p
.model step_high d_pullup
.model step_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n
Astep_match [step_hit_a] [step_hit] step_adc
Astep_high step_one step_high
Astep_latch step_one step_hit null null step_d step_nd step_latch
Astep_out [step_d] [step] step_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(en) v(done) v(strobe) v(step) v(vdd_pkg) v(rfout) v(vss) v(code3) v(code2) v(code1) v(code0) v(lg_core) v(xdut.vdet) v(xdut.xcmp.vhold)

* mismatch draw of the comparator pair and a kit inverter
op
let draw_cmp_vdet = @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[delvto]
let draw_cmp_hold = @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[delvto]
let draw_inv = @m.xdut.xinvb.x0.msky130_fd_pr__nfet_01v8[delvto]
print draw_cmp_vdet draw_cmp_hold draw_inv > draw_tran.txt

* 20 ps steps resolve the tone at the output and in the detector
tran 20p 1.6u 0 20p
* The detector and the hold are written against the IP's VSS, which the
* comparator sees, and the pins against the board.
wrdata cal_tran.dat v(en) v(done) v(strobe) v(step) v(vdd_pkg) v(rfout,vss) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.vdet,vss) v(xdut.xcmp.vhold,vss) v(lg_core)
.endc
.end
