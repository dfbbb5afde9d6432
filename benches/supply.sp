* Supply rejection over every trim code

.include circuits/arbtunedlna.spice
.include benches/pins.sp

* ports, the load on the IP's VSS
Vp1 p1 0 dc 0 ac 1
Rp1 p1 rfin 50
Rp2 rfout vss 50

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(vss) v(vdd_pkg)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0

  * signal path, then the package supply alone
  alter @vp1[acmag] = 1
  alter @vpkg[acmag] = 0
  ac lin 17 2.40e9 2.48e9
  wrdata signal_{$code}.dat v(rfout,vss)
  alter @vp1[acmag] = 0
  alter @vpkg[acmag] = 1
  ac lin 17 2.40e9 2.48e9
  wrdata supply_{$code}.dat v(rfout,vss) v(vdd_pkg)
end
.endc
.end
