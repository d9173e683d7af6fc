bunting_biquad frozen code: operating point and AC
.param ibias=1
.include header.spice
.include code.spice
.include cells.spice
.include spice/bunting_biquad.spice

* supplies
vdd vdd 0 {vdd}
vib_supply vib 0 {vdd}

* reset released
vrst rst_source 0 {vdd}

* input at VCM, AC 1
vin_source vin_source 0 dc 0.9 ac 1

.include benches/biquad_tb.spice
.include benches/biquad_hold.spice

.control
set num_threads=1
op
let hp_offset = v(hpo) - v(vcm)
echo RESULT hp_offset $&hp_offset
echo RESULT ibias_scale $&ibias_scale

* pole pair at BP and HP, LPO beside them
ac dec 40 100 2meg
let bp = v(bpo) / v(vin)
let lpo_gain = v(lpo) / v(vin)
let hp = v(hpo) / v(vin)
wrdata ac.txt real(bp) imag(bp) real(lpo_gain) imag(lpo_gain) real(hp) imag(hp)
.endc
.end
