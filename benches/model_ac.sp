* Model fit, small-signal sweep of every code with d1 probed

* models, cells and top (paths filled in by benches/model.py)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/arbtunedlna.spice

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 lo lo lo better_n ready_n arbtunedlna

* supply and control pins
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50
Vlo lo 0 0
Vsel3 sel3 0 0
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Bc3 code3 0 V = {vdd}*v(sel3)
Bc2 code2 0 V = {vdd}*v(sel2)
Bc1 code1 0 V = {vdd}*v(sel1)
Bc0 code0 0 V = {vdd}*v(sel0)

* ports, 1 V of EMF behind 50 ohm
Vp1 p1 0 dc 0 ac 1
Rp1 p1 rfin 50
Rp2 rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(xdut.d1) v(rfout)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  ac lin @POINTS@ @F_START@ @F_STOP@
  wrdata ac_{$code}.dat v(xdut.d1) v(rfout)
end
.endc
.end
