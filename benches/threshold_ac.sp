* Tone level at d2 and S21 of every code, detector on

* corner, cells and tone, then the top
* The run folder's threshold_params.sp gives the corner's header and netlist
* and the tone's EMF (tone_emf).
.include threshold_params.sp
.include ../circuits/arbtunedlna.spice

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core hi lo lo better_n ready_n arbtunedlna
.include pins.sp

* ports, the tone's EMF, the load on the IP's VSS
Vp1 p1 0 dc 0 ac {tone_emf}
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(xdut.d2) v(vss)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  ac lin 1 2.44e9 2.44e9
  wrdata tac_{$code}.dat v(rfout,vss) v(xdut.d2,vss)
end
.endc
.end
