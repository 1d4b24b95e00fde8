TROPA harmonic filter alone between 50 ohm ports
.include ../build/xschem/tropa_hf.spice

.param vdd=1.8 vdd_pa=3.3

vsrc src 0 dc 0 ac 1
rsrc src in 50
xdut in out 0 tropa_hf
rload out 0 50

.control
set num_threads=1
save v(src) v(in) v(out)

* the carrier and its second and third harmonics
ac lin 3 2.45e9 7.35e9
let s21 = 2*v(out)/v(src)
let s11 = 2*v(in)/v(src) - 1
let frequency_ghz = real(frequency)/1e9
let insertion_db = -db(s21)
let loss_db = insertion_db[0]
let attenuation_2f0_db = insertion_db[1]
let attenuation_3f0_db = insertion_db[2]
let return_loss_db = -db(s11[0])
print frequency_ghz
print loss_db attenuation_2f0_db attenuation_3f0_db return_loss_db
.endc
.end
