* Calibration logic co-simulation smoke test

.param vdd=1.8
.param ready_level=1.8

* Supply, clock and enables
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
ven en 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
vready ready 0 pulse(0 {ready_level} 115n 100p 100p 10u 20u)
* ready and better enter the logic active low, as they leave the kit inverters
bready_n ready_n 0 v = {vdd} - v(ready)
* LG rises in the search and falls after done, off the clock edges
vlg lg 0 pulse(0 {vdd} 305n 100p 100p 1.2u 20u)

* Bridge models
* Set every delay and edge, because the XSPICE defaults are 1 ns.
.model cal_adc adc_bridge in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p
.model cal_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ input_load=1f t_rise=100p t_fall=100p

* Calibration logic
* The simulation path is relative to the working directory, so ngspice must
* run from the project root.
aclk_in [lg clk en ready_n better_n] [lg_d clk_d en_d ready_d better_d] cal_adc
.model cal_logic d_cosim simulation="build/cal_cosim.so" delay=100p
acal [lg_d clk_d en_d ready_d better_d]
+ [lg_core_d done_d upd_d strobe_d det_en_d code3_d code2_d code1_d code0_d] cal_logic
acal_out [lg_core_d done_d upd_d strobe_d det_en_d code3_d code2_d code1_d code0_d]
+ [lg_core done upd strobe det_en code3 code2 code1 code0] cal_dac

* Comparator stand-in
* Report better for codes 1 to 6 and latch it on the strobe rising edge, as
* the comparator latch does. Code 0 gets no better, so its upd must come
* from the logic alone.
bcode codev 0 v = (v(code3) > 0.9) * 8 + (v(code2) > 0.9) * 4
+ + (v(code1) > 0.9) * 2 + (v(code0) > 0.9)
bwant want 0 v = (v(codev) > 0.5 && v(codev) < 6.5) ? 1.8 : 0
awant [want] [want_d] cal_adc
.model cal_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
+ rise_delay=100p fall_delay=100p
alatch want_d strobe_d zero_d zero_d better_latched_d better_bar_d cal_latch
.model cal_zero d_pulldown
azero zero_d cal_zero
abetter [better_latched_d] [better] cal_dac
bbetter_n better_n 0 v = {vdd} - v(better)

* Run and write waveforms
* Define outfile to choose the waveform file, and noready to hold ready low.
.control
set num_threads=1
if $?outfile
else
  set outfile=/tmp/cal_cosim_smoke.txt
end
if $?noready
  alterparam ready_level=0
  reset
end
tran 1n 2u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_det_en_fall when v(det_en)=0.9 fall=1
meas tran code_final find v(codev) at=1.95u
linearize v(clk) v(en) v(ready) v(det_en) v(strobe) v(upd) v(done) v(better) v(codev) v(lg) v(lg_core)
set wr_singlescale
set wr_vecnames
wrdata $outfile v(clk) v(en) v(ready) v(det_en) v(strobe) v(upd) v(done) v(better) v(codev) v(lg) v(lg_core)
.endc
.end
