* Threshold of the low-gain switch at its on-state bias

* corner and the switch's size
* The run folder's switch_params.sp gives the corner's header, the switch's
* W, L and fingers (sw_w, sw_l, sw_nf) and its gate and drain levels (sw_vg, sw_vd).
.include switch_params.sp

Vg g 0 {sw_vg}
Vd d 0 {sw_vd}
XMsw d g 0 0 sky130_fd_pr__nfet_01v8 W={sw_w} L={sw_l} nf={sw_nf}

.control
set num_threads=1
op
let vth = @m.xmsw.msky130_fd_pr__nfet_01v8[vth]
print vth
.endc
.end
