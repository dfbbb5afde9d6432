* Model fit, 2.44 GHz tone at several levels at one code

* top, pins, then corner, cells, code and levels
* The run folder's model_params.sp gives the corner's header and netlist, the
* code, the time step and stop, and the tone's EMF at each level (emf0 to emf4).
* It comes after the pins so that its code overrides their reset code.
.include ../circuits/arbtunedlna.spice
Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna
.include pins.sp
.include model_params.sp

* tone behind 50 ohm, amplitude set for each level below, load on the IP's VSS
Vp1 p1 0 dc 0 sin(0 1m 2.44e9)
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(xdut.d1) v(rfout) v(vss)

* run each level from a fresh operating point
* The reset is needed because a second tran otherwise starts from a state with
* s2 about 160 mV high and spends tens of ns recovering.
foreach level 0 1 2 3 4
  reset
  let amplitude = emf{$level}
  alter @vp1[sin] = [ 0 $&amplitude 2.44e9 ]
  tran $&step $&stop 0 $&step
  wrdata tran_{$level}.dat v(xdut.d1,vss) v(rfout,vss)
end
.endc
.end
