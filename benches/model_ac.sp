* Model fit, small-signal sweep of every code with d1 probed

* corner, cells and sweep, then the top
* The run folder's model_params.sp gives the corner's header and netlist and
* the sweep (points, f_start, f_stop).
.include model_params.sp
.include ../circuits/arbtunedlna.spice

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna
.include pins.sp

* ports, 1 V of EMF behind 50 ohm, the load on the IP's VSS
Vp1 p1 0 dc 0 ac 1
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(xdut.d1) v(rfout) v(vss)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  ac lin $&points $&f_start $&f_stop
  wrdata ac_{$code}.dat v(xdut.d1,vss) v(rfout,vss)
end
.endc
.end
