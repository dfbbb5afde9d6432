* lna_core with its lumped coils, S21 over every trim code

.include circuits/passives.spice

* feed the package supply, choke and ground
Vpkg vdd_pkg 0 {vdd}
Xbond vdd_pkg vdd_bond bondwire
Xchoke vdd_bond vdda coil l=5n
Xgnd vss 0 package_ground

* add the coils and transformer, as in the top level
Xxfmr rfin vss g1_coil vb1 transformer l=10n k=0.7
* M1's gate resistance, an estimate (2.2 ohm at res_high)
Rg1_est g1_coil g1 2.2
XL1 d1 s2 coil l=6.9n
XL2 vdda d2 coil l=3.75n

* feed the bias pins through about the bias block's output resistance
* Each level is the bias block's operating point at the corner (oppoint bench,
* against VSS), picked by supply and temperature. Any other supply gets 0 V, so
* the row fails rather than run on a wrong bias.
Bvb1 vb1_src vss V = abs({vdd}-1.98) < 0.01 ? 1.0311 : (abs({vdd}-1.8) < 0.01 ? 1.0649 : (abs({vdd}-1.62) < 0.01 ? (temper > 0 ? 1.0982 : 1.1142) : 0))
Bvb2 vb2_src vss V = abs({vdd}-1.98) < 0.01 ? 1.3970 : (abs({vdd}-1.8) < 0.01 ? 1.4338 : (abs({vdd}-1.62) < 0.01 ? (temper > 0 ? 1.4328 : 1.4617) : 0))
Rvb1 vb1_src vb1 1k
Rvb2 vb2_src vb2 1k

* drive the trim pins from the sel sources, scaled to the supply
Vsel3 sel3 0 0
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Bt3 trim3 0 V = {vdd}*v(sel3)
Bt2 trim2 0 V = {vdd}*v(sel2)
Bt1 trim1 0 V = {vdd}*v(sel1)
Bt0 trim0 0 V = {vdd}*v(sel0)

* low-gain pin, 0 for high gain and 1 for low gain
.param lg=0
Blg lg 0 V = {vdd*lg}

* ports, the load on the core's VSS
Vp1 p1 0 dc 0 ac 1
Rp1 p1 rfin 50
Rp2 rfout vss 50

Xdut rfin g1 vb1 d1 s2 d2 vb2 rfout trim3 trim2 trim1 trim0 lg vdda vss lna_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfin) v(rfout) v(vss) v(vb1) v(vb2) v(vdda) v(d2) v(d1) v(s2)

* step every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  ac lin 17 2.40e9 2.48e9
  wrdata band_{$code}.dat v(rfin) v(rfout,vss)
end

* report the bias point, with the stack current from the drop across L2's loss resistance
op
print v(vb1) v(vb2) v(d1) v(s2)
let stack_ma = 1000*(v(vdda)-v(d2))/(2*3.14159265*2.44e9*3.75e-9/10)
print stack_ma
.endc
.end
