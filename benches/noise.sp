* Noise figure over every trim code

.include circuits/arbtunedlna.spice
.include benches/pins.sp

* source at 290 K through dtemp, noiseless load on the IP's VSS
Vsrc p1 0 dc 0 ac 1
Rsrc p1 rfin 50
Rload rfout vss 50 noisy=0

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna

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

  noise v(rfout,vss) vsrc lin 17 2.40e9 2.48e9
  setplot previous
  wrdata noise_{$code}.dat inoise_spectrum onoise_spectrum
  ac lin 17 2.40e9 2.48e9
  wrdata gain_{$code}.dat v(rfout,vss)
end
.endc
.end
