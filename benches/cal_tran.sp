* Calibration transient, whole circuit with its logic

* models, cells and top (paths filled in by benches/cal.py)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/arbtunedlna.spice

* supply, enable and clock
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 PULSE(0 {vdd} 50n 200p 200p 10u 20u)
Ren en_src en 50
Vclk clk_src 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
* estimated pin loads
Cen en 0 20f
Cclk clk 0 20f

* tone, -25 dBm available from 50 ohm
Vrf rf_src 0 SIN(0 35.57m 2.44e9)
Rrf rf_src rfin 50
Rload rfout 0 50

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 det_en strobe upd better_n ready_n arbtunedlna

* logic under co-simulation
* Bridges are given their edges and delays, because the XSPICE defaults are 1 ns.
.model cal_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
.model cal_logic d_cosim simulation="@ROOT@/build/cal_cosim.so" delay=100p
Ain [clk en ready_n better_n] [clk_d en_d ready_n_d better_n_d] cal_adc
Acal [clk_d en_d ready_n_d better_n_d]
+ [done_d upd_d strobe_d det_en_d code3_d code2_d code1_d code0_d] cal_logic
Aout [done_d upd_d strobe_d det_en_d code3_d code2_d code1_d code0_d]
+ [done upd strobe det_en code3 code2 code1 code0] cal_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(en) v(done) v(strobe) v(rfout) v(code3) v(code2) v(code1) v(code0) v(xdut.vdet) v(xdut.xcmp.vhold)

* mismatch draw of the comparator pair and M1
op
let draw_cmp_vdet = @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[delvto]
let draw_cmp_hold = @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[delvto]
let draw_m1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[delvto]
print draw_cmp_vdet draw_cmp_hold draw_m1 > draw_tran.txt

* 20 ps steps resolve the tone at the output and in the detector
tran 20p 1.6u 0 20p
wrdata cal_tran.dat v(en) v(done) v(strobe) v(rfout) v(code3) v(code2) v(code1) v(code0) v(xdut.vdet) v(xdut.xcmp.vhold)
.endc
.end
