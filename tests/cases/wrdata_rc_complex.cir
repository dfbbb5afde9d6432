RC low-pass written by wrdata in three layouts
vin in 0 dc 0 ac 1
r1 in out 50
c1 out 0 1p
.control
set num_threads=1
ac lin 4 1e9 4e9
let mag_out = mag(v(out))
wrdata rc_plain.dat v(out) mag_out v(in)
set wr_singlescale
wrdata rc_single.dat v(out) mag_out v(in)
set wr_vecnames
wrdata rc_single_names.dat v(out) mag_out v(in)
unset wr_singlescale
wrdata rc_names.dat v(out) mag_out v(in)
print v(out)[2]
print mag_out[2]
let gain_db = db(v(out)[2])
echo "gain_db = $&gain_db"
.endc
.end
