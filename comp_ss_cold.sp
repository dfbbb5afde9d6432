* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40
.param vdd=1.62

.include /tmp/bias/stdcells.spice
.include /work/wt_bias/circuits/lna_core.spice
.include /work/wt_bias/circuits/bias_cgm.spice
.include /work/wt_bias/circuits/env_det.spice
.include /work/wt_bias/circuits/cmp_hold.spice
.include /work/wt_bias/circuits/arbtunedlna.spice
Vpkg vdd_pkg 0 1.62
Ven en 0 1.62
Vc3 c3 0 0.0
Vc2 c2 0 1.62
Vc1 c1 0 0.0
Vc0 c0 0 0.0
Vs p1 0 sin(0 0.003556558820077846 2.44e9)
Rp1 p1 rfin 50
Rout rfout 0 50
Xt rfin rfout vdd_pkg 0 en c3 c2 c1 c0 0 0 0 bn rn arbtunedlna
.control
set num_threads=1
option klu
tran 10p 300n 0 10p
linearize v(rfout)
wrdata /tmp/bias/comp_ss_cold_45.dat v(rfout)
.endc
.end
