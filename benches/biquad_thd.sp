bunting_biquad THD: calibration, then a 50 mVpp 10 kHz tone at LPO
.param ibias=1
.include header.spice
.include cells.spice
.include spice/bunting_biquad.spice

* supplies
vdd vdd 0 {vdd}
vib_supply vib 0 {vdd}

* reset released at 3 us
vrst rst_source 0 pwl(0 0 3u 0 3.005u {vdd})

* 25 mV peak at 10 kHz from 50 us, after the calibration
vin_source vin_source 0 dc 0.9 sin(0.9 25m 10k 50u)

.include benches/biquad_tb.spice
.include benches/biquad_sar.spice

.control
set num_threads=1
save v(lpo) v(vin) v(vdd) v(done)
tran 20n 350u 0 100n
wrdata tone.txt v(lpo) v(vin)

* echo whether the calibration finished
let last = length(time) - 1
let supply = v(vdd)[last]
let finished = v(done)[last]
echo RESULT supply $&supply
echo RESULT done $&finished
echo RESULT ibias_scale $&ibias_scale
.endc
.end
