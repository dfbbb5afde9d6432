* S-parameters over every trim code

.include circuits/arbtunedlna.spice
.include benches/pins.sp

* ports, port 2 returned to the IP's VSS
Vp1 p1 0 dc 0 ac 1
Rp1 p1 rfin 50
Vp2 p2 vss dc 0 ac 0
Rp2 p2 rfout 50

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfin) v(rfout) v(vss)

* step every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0

  * band, port 1 driven
  alter @vp1[acmag] = 1
  alter @vp2[acmag] = 0
  ac lin 17 2.40e9 2.48e9
  wrdata band_{$code}.dat v(rfin) v(rfout,vss)

  * wide, port 1 then port 2
  ac dec 40 1e8 1e10
  wrdata fwd_{$code}.dat v(rfin) v(rfout,vss)
  alter @vp1[acmag] = 0
  alter @vp2[acmag] = 1
  ac dec 40 1e8 1e10
  wrdata rev_{$code}.dat v(rfin) v(rfout,vss)
end
.endc
.end
