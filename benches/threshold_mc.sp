* Comparator threshold and offset spread, mismatch copies on a staircase

* corner with mismatch, cells and level
* The run folder's threshold_params.sp gives the corner's header with mismatch
* on, the netlist and the detector's level at the tone (level).
.include threshold_params.sp

* bias block for vbh
Vdd vdda 0 {vdd}
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd})
Rde det_en_src det_en 50
Xbias vdda 0 en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 0 10p
Cvb2 vb2 0 10p
Rload ib_det 0 30k

* staircase at the tone's detector level
* It rises 1 mV every 60 ns from 2 mV below the held level.
Bstair stair 0 V = {level} + (time > 180n ? -0.002 + 0.001*floor((time-180n)/60n) : 0)

* hold once, then strobe every 60 ns
Vupd upd_src 0 PWL(0 0 20n 0 20.2n {vdd} 160n {vdd} 160.2n 0)
Rupd upd_src upd 50
Vstr strobe_src 0 PULSE(0 {vdd} 210n 200p 200p 19.8n 60n)
Rstr strobe_src strobe 50

* comparator copies, each behind its own detector filter
Rsrc0 stair vdet0 3.3k
Cf0 vdet0 0 1p
Xcmp0 vdda 0 vdet0 vbh strobe upd better0 cmp_hold
Cb0 better0 0 5f
Rsrc1 stair vdet1 3.3k
Cf1 vdet1 0 1p
Xcmp1 vdda 0 vdet1 vbh strobe upd better1 cmp_hold
Cb1 better1 0 5f
Rsrc2 stair vdet2 3.3k
Cf2 vdet2 0 1p
Xcmp2 vdda 0 vdet2 vbh strobe upd better2 cmp_hold
Cb2 better2 0 5f
Rsrc3 stair vdet3 3.3k
Cf3 vdet3 0 1p
Xcmp3 vdda 0 vdet3 vbh strobe upd better3 cmp_hold
Cb3 better3 0 5f
Rsrc4 stair vdet4 3.3k
Cf4 vdet4 0 1p
Xcmp4 vdda 0 vdet4 vbh strobe upd better4 cmp_hold
Cb4 better4 0 5f
Rsrc5 stair vdet5 3.3k
Cf5 vdet5 0 1p
Xcmp5 vdda 0 vdet5 vbh strobe upd better5 cmp_hold
Cb5 better5 0 5f
Rsrc6 stair vdet6 3.3k
Cf6 vdet6 0 1p
Xcmp6 vdda 0 vdet6 vbh strobe upd better6 cmp_hold
Cb6 better6 0 5f
Rsrc7 stair vdet7 3.3k
Cf7 vdet7 0 1p
Xcmp7 vdda 0 vdet7 vbh strobe upd better7 cmp_hold
Cb7 better7 0 5f
Rsrc8 stair vdet8 3.3k
Cf8 vdet8 0 1p
Xcmp8 vdda 0 vdet8 vbh strobe upd better8 cmp_hold
Cb8 better8 0 5f
Rsrc9 stair vdet9 3.3k
Cf9 vdet9 0 1p
Xcmp9 vdda 0 vdet9 vbh strobe upd better9 cmp_hold
Cb9 better9 0 5f
Rsrc10 stair vdet10 3.3k
Cf10 vdet10 0 1p
Xcmp10 vdda 0 vdet10 vbh strobe upd better10 cmp_hold
Cb10 better10 0 5f
Rsrc11 stair vdet11 3.3k
Cf11 vdet11 0 1p
Xcmp11 vdda 0 vdet11 vbh strobe upd better11 cmp_hold
Cb11 better11 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(stair) v(strobe) v(xcmp0.vhold) v(xcmp1.vhold) v(xcmp2.vhold) v(xcmp3.vhold) v(xcmp4.vhold) v(xcmp5.vhold) v(xcmp6.vhold) v(xcmp7.vhold) v(xcmp8.vhold) v(xcmp9.vhold) v(xcmp10.vhold) v(xcmp11.vhold) v(better0) v(better1) v(better2) v(better3) v(better4) v(better5) v(better6) v(better7) v(better8) v(better9) v(better10) v(better11)
tran 0.2n 1.74u
wrdata mc_trips.dat v(stair) v(strobe) v(xcmp0.vhold) v(xcmp1.vhold) v(xcmp2.vhold) v(xcmp3.vhold) v(xcmp4.vhold) v(xcmp5.vhold) v(xcmp6.vhold) v(xcmp7.vhold) v(xcmp8.vhold) v(xcmp9.vhold) v(xcmp10.vhold) v(xcmp11.vhold) v(better0) v(better1) v(better2) v(better3) v(better4) v(better5) v(better6) v(better7) v(better8) v(better9) v(better10) v(better11)
.endc
.end
