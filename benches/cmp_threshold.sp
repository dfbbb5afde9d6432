* Comparator threshold h, staircase on vdet

* bias block for vbh
Vdd vdda 0 {vdd}
Ven en_src 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_src en 50
Vde det_en_src 0 PWL(0 0 10n 0 10.2n {vdd})
Rde det_en_src det_en 50
Xbias vdda 0 en vb1 vb2 ib_det vbdet vbh det_en ready bias_cgm
Cvb1 vb1 0 10p
Cvb2 vb2 0 10p
* the detector's sink, as a resistor near its diode voltage
Rload ib_det 0 30k

* detector stand-in: its filter, 3.3 kohm into 1 pF
* The staircase rises 1 mV every 60 ns from 4 mV below the held level.
Bstair vsrc 0 V = 0.2 + (time > 180n ? -0.004 + 0.001*floor((time-180n)/60n) : 0)
Rsrc vsrc vdet 3.3k
Cf vdet 0 1p

* hold once, then strobe every 60 ns
Vupd upd_src 0 PWL(0 0 20n 0 20.2n {vdd} 160n {vdd} 160.2n 0)
Rupd upd_src upd 50
Vstr strobe_src 0 PULSE(0 {vdd} 210n 200p 200p 19.8n 60n)
Rstr strobe_src strobe 50
Xcmp vdda 0 vdet vbh strobe upd better cmp_hold

.control
set num_threads=1
option noinit
save v(better) v(xcmp.vhold) v(vdet) v(vdda) v(vbh)
tran 50p 2.2u

* find the first step that the comparator calls better
let half = v(vdda)[0]/2
let step = 0
let found = -1
while step < 32
  let at = 235n + step*60n
  meas tran level find v(better) at=$&at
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
meas tran vbh_v find v(vbh) at=200n
.endc
.end
