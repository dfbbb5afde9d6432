* Device voltages under a tone, one code and one mode

* cells, pins and saved nodes
* devices_save.sp, written into the run folder, lists the terminals of every
* device checked.
.include ../circuits/arbtunedlna.spice
Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core det_pin lo lo better_n ready_n arbtunedlna
.include pins.sp
.include devices_save.sp

* detector enable, high during the search and low after it
.param det_en=1
Bdet det_pin 0 V = {vdd*det_en}

* corner, tone, code and enable
* devices_params.sp, written into the run folder, gives the corner's header and
* netlist, the tone's EMF (tone_emf), the code under test (code), the enable's
* rise (en_rise), the mode (lg), the detector's enable (det_en) and the
* transient's stop and the start of its kept record (t_stop, t_keep). It comes
* after the pins and the detector enable, because the last .param of a name is
* the one that holds.
.include devices_params.sp

* tone from the board, load on the IP's VSS
Vrf rf_src 0 SIN(0 {tone_emf} 2.44e9)
Rrf rf_src rfin 50
Rload rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* keep the last 30 ns, after the stack and the detector have settled
tran 10p $&t_stop $&t_keep 10p
wrdata devices_tran.dat all
.endc
.end
