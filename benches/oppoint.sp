* Stack operating point at code 8

.include circuits/arbtunedlna.spice

* raise EN at 20 ns with the supply up
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
Ren en_src en 50

* hold the logic pins at reset, code 8
Vhigh high 0 {vdd}
Vlow low 0 0
Rc3 high code3 50
Rc2 low code2 50
Rc1 low code1 50
Rc0 low code0 50
Rdet low det_en 50
Rstb low strobe 50
Rupd low upd 50

* terminate both ports, no tone
Vrf rf_src 0 0
Rrf rf_src rfin 50
Rout rfout 0 50

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 det_en strobe upd better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
save l.xdut.xl2.l1#branch v(rfin) v(xdut.vb1) v(xdut.d1) v(xdut.s2) v(xdut.vb2) v(xdut.d2) v(xdut.vdda)

* Take the levels from a transient, because a failed operating point
* would silently start from a transient one.
tran 200p 1u 0 200p
let stack = i(l.xdut.xl2.l1)
wrdata oppoint.dat stack v(rfin) v(xdut.vb1) v(xdut.d1) v(xdut.s2) v(xdut.vb2) v(xdut.d2) v(xdut.vdda)
.endc
.end
