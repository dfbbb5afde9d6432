* Detector, hold and comparator on a tone, with supply disturbances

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
save v(vss) v(vdda) v(vdet) v(d2) v(strobe) v(upd) v(xcmp.vhold) v(xcmp.vsamp) v(xcmp.lift)
+ v(xcmp.outp) v(xcmp.outn) v(xdet.g) v(vbdet) v(vbh)
+ @m.xdet.xmsf.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmsf.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xmh.msky130_fd_pr__nfet_01v8[vgs] @m.xcmp.xmh.msky130_fd_pr__nfet_01v8[vth]
+ @m.xcmp.xms.msky130_fd_pr__nfet_01v8[vgs] @m.xcmp.xms.msky130_fd_pr__nfet_01v8[vth]
+ @m.xcmp.xmip.msky130_fd_pr__pfet_01v8[vgs] @m.xcmp.xmip.msky130_fd_pr__pfet_01v8[vth]
+ @m.xdet.xmsk.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmsk.msky130_fd_pr__nfet_01v8[vdsat]

* sequence without disturbance
* Levels are written against the IP's VSS, which the comparator sees, and the
* logic pins against the board, which drives them.
tran 20p 520n 0 20p
wrdata det_base.dat v(vdda,vss) v(vdet,vss) v(d2,vss) v(strobe) v(upd) v(xcmp.vhold,vss)
+ v(xcmp.vsamp,vss) v(xcmp.lift,vss) v(xcmp.outp,vss) v(xcmp.outn,vss) v(xdet.g,vss)
+ v(vbdet,vss) v(vbh,vss)
+ @m.xdet.xmsf.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmsf.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xmh.msky130_fd_pr__nfet_01v8[vgs] @m.xcmp.xmh.msky130_fd_pr__nfet_01v8[vth]
+ @m.xcmp.xms.msky130_fd_pr__nfet_01v8[vgs] @m.xcmp.xms.msky130_fd_pr__nfet_01v8[vth]
+ @m.xcmp.xmip.msky130_fd_pr__pfet_01v8[vgs] @m.xcmp.xmip.msky130_fd_pr__pfet_01v8[vth]
+ @m.xdet.xmsk.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmsk.msky130_fd_pr__nfet_01v8[vdsat]

* 30 mV supply step down, then up, 2 to 10 ns before the strobe at 310 ns
foreach lead 2 3 5 10
  alterparam tstep = {310e-9 - $lead*1e-9}
  alterparam step = -30m
  reset
  tran 20p 315n 0 20p
  wrdata det_step_{$lead}.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)
  alterparam step = 30m
  reset
  tran 20p 315n 0 20p
  wrdata det_up_{$lead}.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)
end

* 10 mV peak-to-peak ripple at 37 MHz for the whole sequence
alterparam tstep = 1
alterparam step = -30m
alterparam ripple = 5m
reset
tran 20p 520n 0 20p
wrdata det_ripple.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)

* same tone at the other end of the supply range
alterparam ripple = 0
alterparam vdd = $&vdd_other
reset
tran 20p 315n 0 20p
wrdata det_other.dat v(vdet,vss) v(xcmp.vhold,vss) v(strobe)
.endc
.end
