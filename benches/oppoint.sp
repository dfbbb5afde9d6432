* Stack operating point at code 8

.include circuits/arbtunedlna.spice
.include benches/pins.sp

* raise EN at 20 ns with the supply up, logic pins at reset and code 8
.param en_rise=20.2n

* terminate both ports, no tone
Vrf rf_src 0 0
Rrf rf_src rfin 50
Rout rfout vss 50

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
save l.xdut.xl2.l1#branch v(vss) v(rfin) v(xdut.vb1) v(xdut.d1) v(xdut.s2) v(xdut.vb2) v(xdut.d2)
+ v(xdut.vdda)

* Take the levels from a transient, because a failed operating point
* would silently start from a transient one. Every level is written against
* the IP's VSS, which the devices see, not against the board.
tran 200p 1u 0 200p
let stack = i(l.xdut.xl2.l1)
wrdata oppoint.dat stack v(rfin,vss) v(xdut.vb1,vss) v(xdut.d1,vss) v(xdut.s2,vss)
+ v(xdut.vb2,vss) v(xdut.d2,vss) v(xdut.vdda,vss)
.endc
.end
