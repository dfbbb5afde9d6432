* Low-gain mode over every trim code

.include circuits/arbtunedlna.spice
.include benches/pins.sp

* ports, port 2 returned to the IP's VSS
* The source resistor is held at 290 K for the noise analysis, and the load is
* noiseless, as in the noise deck.
Vsrc p1 0 dc 0 ac 1
Rsrc p1 rfin 50
Vp2 p2 vss dc 0 ac 0
Rp2 p2 rfout 50 noisy=0

Xdut rfin rfout vdd_pkg vss en code3 code2 code1 code0 lg_core lo lo lo better_n ready_n arbtunedlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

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

  * high gain, band, for the calibrated code and the step
  alter vlgsel dc = 0
  alter @vsrc[acmag] = 1
  alter @vp2[acmag] = 0
  alter @vpkg[acmag] = 0
  ac lin 17 2.40e9 2.48e9
  wrdata high_{$code}.dat v(rfin) v(rfout,vss)

  * low gain, band and wide, port 1 then port 2
  alter vlgsel dc = 1
  ac lin 17 2.40e9 2.48e9
  wrdata band_{$code}.dat v(rfin) v(rfout,vss)
  ac dec 40 1e8 1e10
  wrdata fwd_{$code}.dat v(rfin) v(rfout,vss)
  alter @vsrc[acmag] = 0
  alter @vp2[acmag] = 1
  ac dec 40 1e8 1e10
  wrdata rev_{$code}.dat v(rfin) v(rfout,vss)

  * low gain, package supply alone
  alter @vp2[acmag] = 0
  alter @vpkg[acmag] = 1
  ac lin 17 2.40e9 2.48e9
  wrdata supply_{$code}.dat v(rfout,vss) v(vdd_pkg)

  * low gain, noise at the output
  alter @vpkg[acmag] = 0
  alter @vsrc[acmag] = 1
  noise v(rfout,vss) vsrc lin 17 2.40e9 2.48e9
  setplot previous
  wrdata noise_{$code}.dat inoise_spectrum onoise_spectrum
end
.endc
.end
