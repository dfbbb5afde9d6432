* Mode switching under a tone, one code

* top, pins, then corner, cells, code, tone and switching times
* The run folder's lgswitch_params.sp gives the corner's header and netlist,
* the code, the tone's EMF (tone_emf), the low-gain edges (lg_on, lg_off),
* the time step and the stop.
.include ../circuits/arbtunedlna.spice
Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_pin lo lo lo better_n ready_n arbtunedlna
.include pins.sp
.include lgswitch_params.sp

* LG from the logic, rising at lg_on and falling at lg_off, 200 ps edges through 50 ohm
Blg_switch lg_src 0 V = {vdd}*min(1, max(0, (time - {lg_on})/200p + 0.5))
+ * min(1, max(0, ({lg_off} - time)/200p + 0.5))
Rlg_switch lg_src lg_pin 50

* tone behind 50 ohm, load on the IP's VSS
Vp1 p1 0 dc 0 sin(0 {tone_emf} 2.44e9)
Rp1 p1 rfin 50
Rp2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(vss) v(lg_pin)
tran $&step $&stop 0 $&step
wrdata lgswitch.dat v(rfout,vss) v(lg_pin)
.endc
.end
