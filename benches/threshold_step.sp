* Supply steps of both directions before the strobe, one code's tone level

* corner, cells and tone
* The run folder's threshold_params.sp gives the corner's header and netlist,
* the tone's amplitude at d2 (amp) and the other end of the supply range
* (vdd_other).
.include threshold_params.sp
.include ../circuits/passives.spice
.include threshold_tone.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(vss) v(vdet) v(xcmp.vhold) v(strobe)

* sequence without disturbance, up to the strobe at 310 ns
* Levels are written against the IP's VSS, the strobe against the board.
tran 20p 315n 0 20p
wrdata det_base.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)

* 30 mV supply step down, then up, 2 to 10 ns before that strobe
foreach lead 2 3 5 10
  alterparam tstep = {310e-9 - $lead*1e-9}
  alterparam step = -30m
  reset
  tran 20p 315n 0 20p
  wrdata det_down_{$lead}.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)
  alterparam step = 30m
  reset
  tran 20p 315n 0 20p
  wrdata det_up_{$lead}.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)
end
.endc
.end
