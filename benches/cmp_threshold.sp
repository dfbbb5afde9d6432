* Comparator threshold h, staircase on vdet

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

* bias block for vbh
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd})
Rde det_en_src det_en 50
Xbias vdda vss en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 vss 10p
Cvb2 vb2 vss 10p
* the detector's sink, as a resistor near its diode voltage
Rload ib_det vss 30k

* detector stand-in: its filter, 3.3 kohm into 1 pF, on the IP's VSS
* The staircase rises 1 mV every 60 ns from 4 mV below the held level.
Bstair vsrc vss V = 0.2 + (time > 180n ? -0.004 + 0.001*floor((time-180n)/60n) : 0)
Rsrc vsrc vdet 3.3k
Cf vdet vss 1p

* hold once, then strobe every 60 ns
Vupd upd_src 0 PWL(0 0 20n 0 20.2n {vdd} 160n {vdd} 160.2n 0)
Rupd upd_src upd 50
Vstr strobe_src 0 PULSE(0 {vdd} 210n 200p 200p 19.8n 60n)
Rstr strobe_src strobe 50
Xcmp vdda vss vdet vbh strobe upd better cmp_hold

.control
set num_threads=1
option noinit
save v(better) v(xcmp.vhold) v(vdet) v(vdda) v(vbh) v(vss)
tran 50p 2.2u

* find the first step that the comparator calls better, against VSS
let better_vss = v(better) - v(vss)
let half = (v(vdda)[0] - v(vss)[0])/2
let step = 0
let found = -1
while step < 32
  let at = 235n + step*60n
  meas tran level find better_vss at=$&at
  if level > half
    if found < 0
      let found = step
    end
  end
  let step = step + 1
end
if found < 0
  echo Error: no step of the staircase tripped the comparator
else
  let h_mv = -4 + found - 0.5
  print h_mv
end
let vbh_vss = v(vbh) - v(vss)
meas tran vbh_v find vbh_vss at=200n
.endc
.end
