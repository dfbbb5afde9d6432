* Comparator threshold h, staircase on vdet

* detector stand-in: 1 pF behind 2.9 kohm, as the filter output of env_det
* The staircase rises 2 mV every 60 ns from 10 mV below the held level.
Vdd vdda 0 {vdd}
Bstair vsrc 0 V = {vdd-0.74} + (time > 100n ? -0.01 + 0.002*floor((time-100n)/60n) : 0)
Rsrc vsrc vdet 2.9k
Cf vdet 0 1p

* hold once, then strobe every 60 ns
Vupd upd_src 0 PWL(0 {vdd} 80n {vdd} 80.2n 0)
Rupd upd_src upd 50
Vstr strobe_src 0 PULSE(0 {vdd} 130n 200p 200p 19.8n 60n)
Rstr strobe_src strobe 50

Vbh vbh 0 0.8
Xcmp vdda 0 vdet vbh strobe upd better cmp_hold

.control
set num_threads=1
option noinit
save v(better) v(xcmp.vhold) v(vdet) v(vdda)
tran 50p 1.4u

* find the first step that the comparator calls better
let half = v(vdda)[0]/2
let step = 0
let found = -1
while step < 21
  let at = 155n + step*60n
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
  let h_mv = -10 + 2*found - 1
  print h_mv
end
.endc
.end
