* Comparator threshold and offset spread, mismatch copies on a staircase

* corner with mismatch, cells and level
* The run folder's threshold_params.sp gives the corner's header with mismatch
* on, the netlist and the detector's level at the tone (level).
.include threshold_params.sp
.include ../circuits/passives.spice

* bias block for vbh
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd})
Rde det_en_src det_en 50
Xbias vdda vss en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 vss 10p
Cvb2 vb2 vss 10p
Rload ib_det vss 30k

* staircase at the tone's detector level, on the IP's VSS
* It rises 1 mV every 60 ns from 2 mV below the held level.
Bstair stair vss V = {level} + (time > 180n ? -0.002 + 0.001*floor((time-180n)/60n) : 0)

* hold once, then strobe every 60 ns
Vupd upd_src 0 PWL(0 0 20n 0 20.2n {vdd} 160n {vdd} 160.2n 0)
Rupd upd_src upd 50
Vstr strobe_src 0 PULSE(0 {vdd} 210n 200p 200p 19.8n 60n)
Rstr strobe_src strobe 50

* comparator copies, each behind its own detector filter
Rsrc0 stair vdet0 3.3k
Cf0 vdet0 vss 1p
Xcmp0 vdda vss vdet0 vbh strobe upd better0 cmp_hold
Cb0 better0 vss 5f
Rsrc1 stair vdet1 3.3k
Cf1 vdet1 vss 1p
Xcmp1 vdda vss vdet1 vbh strobe upd better1 cmp_hold
Cb1 better1 vss 5f
Rsrc2 stair vdet2 3.3k
Cf2 vdet2 vss 1p
Xcmp2 vdda vss vdet2 vbh strobe upd better2 cmp_hold
Cb2 better2 vss 5f
Rsrc3 stair vdet3 3.3k
Cf3 vdet3 vss 1p
Xcmp3 vdda vss vdet3 vbh strobe upd better3 cmp_hold
Cb3 better3 vss 5f
Rsrc4 stair vdet4 3.3k
Cf4 vdet4 vss 1p
Xcmp4 vdda vss vdet4 vbh strobe upd better4 cmp_hold
Cb4 better4 vss 5f
Rsrc5 stair vdet5 3.3k
Cf5 vdet5 vss 1p
Xcmp5 vdda vss vdet5 vbh strobe upd better5 cmp_hold
Cb5 better5 vss 5f
Rsrc6 stair vdet6 3.3k
Cf6 vdet6 vss 1p
Xcmp6 vdda vss vdet6 vbh strobe upd better6 cmp_hold
Cb6 better6 vss 5f
Rsrc7 stair vdet7 3.3k
Cf7 vdet7 vss 1p
Xcmp7 vdda vss vdet7 vbh strobe upd better7 cmp_hold
Cb7 better7 vss 5f
Rsrc8 stair vdet8 3.3k
Cf8 vdet8 vss 1p
Xcmp8 vdda vss vdet8 vbh strobe upd better8 cmp_hold
Cb8 better8 vss 5f
Rsrc9 stair vdet9 3.3k
Cf9 vdet9 vss 1p
Xcmp9 vdda vss vdet9 vbh strobe upd better9 cmp_hold
Cb9 better9 vss 5f
Rsrc10 stair vdet10 3.3k
Cf10 vdet10 vss 1p
Xcmp10 vdda vss vdet10 vbh strobe upd better10 cmp_hold
Cb10 better10 vss 5f
Rsrc11 stair vdet11 3.3k
Cf11 vdet11 vss 1p
Xcmp11 vdda vss vdet11 vbh strobe upd better11 cmp_hold
Cb11 better11 vss 5f

* package supply and ground, bond wire and choke, and the core's decoupling and stack load
* These come after the comparators, so that the decoupling's own mismatch
* draw leaves every comparator's draw as it was.
Vpkg vdd_pkg 0 {vdd}
Xbond vdd_pkg vdd_bond bondwire
Xchoke vdd_bond vdda coil l=5n
Xgnd vss 0 package_ground
XCdec vdda vss sky130_fd_pr__cap_mim_m3_1 W=224 L=224
Rstack vdda vss 720

* Integrate with gear, because here nothing but the bond, the choke and the
* package ground holds the IP against the board. Trapezoidal integration leaves
* that inductive cut-set ringing near the time step's Nyquist frequency.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(vss) v(stair) v(strobe) v(xcmp0.vhold) v(xcmp1.vhold) v(xcmp2.vhold) v(xcmp3.vhold) v(xcmp4.vhold) v(xcmp5.vhold) v(xcmp6.vhold) v(xcmp7.vhold) v(xcmp8.vhold) v(xcmp9.vhold) v(xcmp10.vhold) v(xcmp11.vhold) v(better0) v(better1) v(better2) v(better3) v(better4) v(better5) v(better6) v(better7) v(better8) v(better9) v(better10) v(better11)
tran 0.2n 1.74u
wrdata mc_trips.dat v(stair,vss) v(strobe) v(xcmp0.vhold,vss) v(xcmp1.vhold,vss) v(xcmp2.vhold,vss) v(xcmp3.vhold,vss) v(xcmp4.vhold,vss) v(xcmp5.vhold,vss) v(xcmp6.vhold,vss) v(xcmp7.vhold,vss) v(xcmp8.vhold,vss) v(xcmp9.vhold,vss) v(xcmp10.vhold,vss) v(xcmp11.vhold,vss) v(better0,vss) v(better1,vss) v(better2,vss) v(better3,vss) v(better4,vss) v(better5,vss) v(better6,vss) v(better7,vss) v(better8,vss) v(better9,vss) v(better10,vss) v(better11,vss)
.endc
.end
