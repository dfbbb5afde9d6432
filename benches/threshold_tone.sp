* Detector, hold and comparator on a tone, shared by the threshold decks

* supply step (V) and its time, ripple amplitude, tone level of the low codes
.param step=-30m
.param tstep=1
.param ripple=0
.param low=0.8912509

* package supply and ground, bond wire and choke, and the core's decoupling and stack load
* The ripple is a 37 MHz trapezoid with 1 ns edges, written out so that its
* edges never fall on a clock edge of the bench.
Bpkg vdd_pkg 0 V = {vdd} + (time > {tstep} ? {step}*min(1, (time - {tstep})/1n) : 0)
+ + {ripple}*max(-1, min(1, 13.5*(4*abs(time*37e6 - floor(time*37e6) - 0.5) - 1)))
Xbond vdd_pkg vdd_bond bondwire
Xchoke vdd_bond vdda coil l=5n
Xgnd vss 0 package_ground

* Integrate with gear, because here nothing but the bond, the choke and the
* package ground holds the IP against the board. Trapezoidal integration leaves
* that inductive cut-set ringing near the time step's Nyquist frequency.
.options method=gear
XCdec vdda vss sky130_fd_pr__cap_mim_m3_1 W=224 L=224
Rstack vdda vss 720

* enable, then the detector
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd})
Rde det_en_src det_en 50
Xbias vdda vss en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 vss 10p
Cvb2 vb2 vss 10p

* tone through the load tank's resistance
* Codes change at 230, 350 and 470 ns, by 1 dB each way.
Btone tone vdda V = {amp}*((time < 230n || (time > 350n && time < 470n)) ? {low} : 1)
+ * sin(2*3.14159265*2.44e9*time)
Rtank tone d2 250
Xdet vdda vss d2 det_en ib_det vbdet vdet env_det

* logic pins: hold tracks until 170 ns, updates after the strobes at 190 and 250 ns
Vupd upd_src 0 PWL(0 0 10n 0 10.2n {vdd} 170n {vdd} 170.2n 0 210n 0 210.2n {vdd} 230n {vdd}
+ 230.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0)
Rupd upd_src upd 50
Vstr strobe_src 0 PULSE(0 {vdd} 190n 200p 200p 19.8n 60n)
Rstr strobe_src strobe 50
Xcmp vdda vss vdet vbh strobe upd better cmp_hold
* next stage: the logic's input inverter
Cbetter better vss 5f
