* Detector and comparator current, enabled and idle

* bias block, enabled throughout
Vdd vdda 0 {vdd}
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Xbias vdda 0 en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 0 10p
Cvb2 vb2 0 10p

* detector enabled from 10 to 200 ns
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd} 200n {vdd} 200.2n 0)
Rde det_en_src det_en 50

* detector and comparator on their own supply pin, tone through the tank
Vdet vdda_det 0 {vdd}
Btone tone vdda_det V = 0.3*sin(2*3.14159265*2.44e9*time)
Rtank tone d2 250
Xdet vdda_det 0 d2 det_en ib_det vbdet vdet env_det
Rupd upd 0 50
Rstr strobe 0 50
Xcmp vdda_det 0 vdet vbh strobe upd better cmp_hold
Cbetter better 0 5f

.control
set num_threads=1
option noinit
save i(vdet) v(vbdet) v(vbh)
tran 20p 400n 0 20p
meas tran current_on avg i(vdet) from=150n to=190n
meas tran current_idle avg i(vdet) from=350n to=399n
let det_on_ua = -1e6*current_on
let det_idle_na = -1e9*current_idle
print det_on_ua det_idle_na
.endc
.end
