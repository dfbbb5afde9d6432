* Calibration check, small-signal S21 of every code

* corner, cells and top
* The run folder's cal_params.sp gives the corner's header and netlist. The top
* is the first instance, as in the transient, so that both decks draw the same
* mismatch sample.
.include cal_params.sp
.include ../circuits/arbtunedlna.spice

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna
.include pins.sp

* ports, the load on the IP's VSS
Vp1 p1 0 dc 0 ac 1
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(vss)

op
let draw_cmp_vdet = @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[delvto]
let draw_cmp_hold = @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[delvto]
let draw_inv = @m.xdut.xinvb.x0.msky130_fd_pr__nfet_01v8[delvto]
print draw_cmp_vdet draw_cmp_hold draw_inv > draw_ac.txt

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  ac lin 17 2.40e9 2.48e9
  wrdata ac_{$code}.dat v(rfout,vss)
end
.endc
.end
