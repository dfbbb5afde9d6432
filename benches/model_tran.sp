* Model fit, 2.44 GHz tone at several levels at one code

* models, cells and top (paths filled in by benches/model.py)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/arbtunedlna.spice

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 lo lo lo better_n ready_n arbtunedlna

* supply and control pins, code fixed
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50
Vlo lo 0 0
Vc3 code3 0 @CODE3@
Vc2 code2 0 @CODE2@
Vc1 code1 0 @CODE1@
Vc0 code0 0 @CODE0@

* tone behind 50 ohm, amplitude set for each level below
Vp1 p1 0 dc 0 sin(0 1m 2.44e9)
Rp1 p1 rfin 50
Rp2 rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(xdut.d1) v(rfout)

* run each level from a fresh operating point
* The reset is needed because a second tran otherwise starts from a state with
* s2 about 160 mV high and spends tens of ns recovering.
set level = 0
foreach amplitude @AMPLITUDES@
  reset
  alter @vp1[sin] = [ 0 $amplitude 2.44e9 ]
  tran @STEP@ @STOP@ 0 @STEP@
  wrdata tran_{$level}.dat v(xdut.d1) v(rfout)
  let next = $level + 1
  set level = $&next
end
.endc
.end
