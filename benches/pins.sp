* Package pins of the whole circuit, driven from the board

* package supply and ground
* The supply's AC magnitude is zero unless a deck alters it.
Vpkg vdd_pkg 0 dc {vdd} ac 0
Xgnd vss 0 package_ground

* enable, rising over the 200 ps before en_rise (0 keeps it high throughout)
.param en_rise=0
Ben en_src 0 V = {vdd}*min(1, max(0, (time - {en_rise})/200p + 1))
Ren en_src en 50

* fixed logic levels
Vhi hi 0 {vdd}
Vlo lo 0 0

* low-gain pin, 1 for low gain, scaled to the supply like the code pins
.param lg=0
Vlgsel lgsel 0 {lg}
Blg lg_core 0 V = {vdd}*v(lgsel)

* code pins follow the sel sources, scaled to the supply
.param code=8
Vsel3 sel3 0 {floor(code/8)}
Vsel2 sel2 0 {floor(code/4) - 2*floor(code/8)}
Vsel1 sel1 0 {floor(code/2) - 2*floor(code/4)}
Vsel0 sel0 0 {code - 2*floor(code/2)}
Bc3 code3 0 V = {vdd}*v(sel3)
Bc2 code2 0 V = {vdd}*v(sel2)
Bc1 code1 0 V = {vdd}*v(sel1)
Bc0 code0 0 V = {vdd}*v(sel0)
