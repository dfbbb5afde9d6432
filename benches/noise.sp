* Noise figure over every trim code

.include circuits/arbtunedlna.spice

* supply and control pins
Vpkg vdd_pkg 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50
Vlo lo 0 0
Vsel3 sel3 0 0
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Bc3 code3 0 V = {vdd}*v(sel3)
Bc2 code2 0 V = {vdd}*v(sel2)
Bc1 code1 0 V = {vdd}*v(sel1)
Bc0 code0 0 V = {vdd}*v(sel0)

* source at 290 K through dtemp, noiseless load
Vsrc p1 0 dc 0 ac 1
Rsrc p1 rfin 50
Rload rfout 0 50 noisy=0

Xdut rfin rfout vdd_pkg 0 en code3 code2 code1 code0 lo lo lo better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* hold the source resistor at 290 K whatever the corner
let source_dtemp = 16.85 - $temp
alter @rsrc[dtemp] = $&source_dtemp
print source_dtemp > source_dtemp.txt

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0

  noise v(rfout) vsrc lin 17 2.40e9 2.48e9
  setplot previous
  wrdata noise_{$code}.dat inoise_spectrum onoise_spectrum
  ac lin 17 2.40e9 2.48e9
  wrdata gain_{$code}.dat v(rfout)
end
.endc
.end
