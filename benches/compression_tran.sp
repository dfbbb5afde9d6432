* One tone at 2.44 GHz, ten levels, one code and one mode

* top, pins, then corner, cells, code, mode and levels
* The run folder's compression_params.sp gives the corner's header and
* netlist, the code, the mode (lg), the time step, the start of the kept
* record, its stop, and the tone's EMF at each level (emf0 to emf9).
.include ../circuits/arbtunedlna.spice
Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna
.include pins.sp
.include compression_params.sp

* tone behind 50 ohm, load on the IP's VSS
Vp1 p1 0 dc 0 sin(0 1m 2.44e9)
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(vss)

* run each level from a fresh operating point
foreach level 0 1 2 3 4 5 6 7 8 9
  reset
  let amplitude = emf{$level}
  alter @vp1[sin] = [ 0 $&amplitude 2.44e9 ]
  tran $&step $&stop $&start $&step
  wrdata tone_{$level}.dat v(rfout,vss)
end
.endc
.end
