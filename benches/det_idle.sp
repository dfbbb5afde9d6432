* Detector and comparator current, enabled and idle

.include circuits/passives.spice

* package supply and ground, bond wire and choke, and the core's decoupling and stack load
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

* bias block, enabled throughout
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Xbias vdda vss en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 vss 10p
Cvb2 vb2 vss 10p

* detector enabled from 10 to 200 ns
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd} 200n {vdd} 200.2n 0)
Rde det_en_src det_en 50

* detector and comparator behind their own current meter, tone through the tank
Vdet vdda vdda_det 0
Btone tone vdda_det V = 0.3*sin(2*3.14159265*2.44e9*time)
Rtank tone d2 250
Xdet vdda_det vss d2 det_en ib_det vbdet vdet env_det
Rupd upd 0 50
Rstr strobe 0 50
Xcmp vdda_det vss vdet vbh strobe upd better cmp_hold
Cbetter better vss 5f

.control
set num_threads=1
option noinit
save i(vdet) v(vbdet) v(vbh) v(vss)
tran 20p 400n 0 20p
meas tran current_on avg i(vdet) from=150n to=190n
meas tran current_idle avg i(vdet) from=350n to=399n
let det_on_ua = 1e6*current_on
let det_idle_na = 1e9*current_idle
print det_on_ua det_idle_na
.endc
.end
