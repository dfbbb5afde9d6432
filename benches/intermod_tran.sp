* Two tones at 2.44 and 2.45 GHz, four levels, one code and one mode

* top, pins, then corner, cells, code, mode and levels
* The run folder's intermod_params.sp gives the corner's header and netlist,
* the code, the mode (lg), the time step, the start of the kept record, its
* stop, and each tone's EMF at each level (emf0 to emf3). It comes after the
* pins so that its code and mode override theirs.
.include ../circuits/arbtunedlna.spice
Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna
.include pins.sp
.include intermod_params.sp

* two tones in series behind 50 ohm, load on the IP's VSS
Vlow p_mid 0 dc 0 sin(0 1m 2.44e9)
Vhigh p1 p_mid dc 0 sin(0 1m 2.45e9)
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(vss)

* run each level from a fresh operating point
foreach level 0 1 2 3
  reset
  let amplitude = emf{$level}
  alter @vlow[sin] = [ 0 $&amplitude 2.44e9 ]
  alter @vhigh[sin] = [ 0 $&amplitude 2.45e9 ]
  tran $&step $&stop $&start $&step
  wrdata two_tone_{$level}.dat v(rfout,vss)
end
.endc
.end
