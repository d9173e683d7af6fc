bunting_biquad frozen code: output noise at LPO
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

* input at VCM, the noise analysis's input source
vin_source vin_source 0 dc 0.9 ac 1

.include benches/biquad_tb.spice
.include benches/biquad_hold.spice

* Devices are silent in transient, so this .noise at the calibrated code is an estimate.
.control
set num_threads=1
op
let hp_offset = v(hpo) - v(vcm)
echo RESULT hp_offset $&hp_offset
echo RESULT ibias_scale $&ibias_scale

noise v(lpo) vin_source dec 20 100 1meg 1
setplot noise1
wrdata density.txt onoise_spectrum
setplot noise2
print all > contributors.txt
.endc
.end
