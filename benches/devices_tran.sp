* Device voltages at the calibration tone, one code

* models, cells and top (paths filled in by benches/devices.py)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/arbtunedlna.spice

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 det_en lo lo better_n ready_n arbtunedlna

* supply, enable and the code under test
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 PULSE(0 {vdd} 5n 200p 200p 1u 2u)
Ren en_src en 50
Vdet det_en 0 {vdd}
Vlo lo 0 0
@CODE_SOURCES@

* tone, as in the calibration bench
Vrf rf_src 0 SIN(0 @TONE_AMPLITUDE@ 2.44e9)
Rrf rf_src rfin 50
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save @VECTORS@

* keep the last 30 ns, after the stack and the detector have settled
* Off trim drains held from vb1 rise far more slowly than this run, so their
* own levels here sit below the final vb1 and are not the worst case.
tran 10p @STOP@ @START@ 10p
wrdata devices_tran.dat @VECTORS@
.endc
.end
