* Model fit, low gain at one code, small-signal sweep and 2.44 GHz tone levels

* top, pins, then corner, cells, code, gain mode, sweep and levels
* The run folder's model_params.sp gives the corner's header and netlist, the
* code, lg=1, the sweep (points, f_start, f_stop), the time step and stop, and
* the tone's EMF at each level (emf0 to emf3). It comes after the pins so that
* its code and lg override their reset code and high gain.
.include ../circuits/arbtunedlna.spice
Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna
.include pins.sp
.include model_params.sp

* 1 V of EMF behind 50 ohm for the sweep, the tone's amplitude set for each level
Vp1 p1 0 dc 0 ac 1 sin(0 1m 2.44e9)
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(xdut.d1) v(rfout) v(vss)

* sweep d1 and the output
ac lin $&points $&f_start $&f_stop
wrdata ac_lg.dat v(xdut.d1,vss) v(rfout,vss)

* run each level from a fresh operating point
* The reset keeps each tran from starting in the state that the last one left.
foreach level 0 1 2 3
  reset
  let amplitude = emf{$level}
  alter @vp1[sin] = [ 0 $&amplitude 2.44e9 ]
  tran $&step $&stop 0 $&step
  wrdata tran_lg_{$level}.dat v(xdut.d1,vss) v(rfout,vss)
end
.endc
.end
