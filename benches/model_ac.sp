bunting_biquad model: AC at a held code
.include header.spice
.include code.spice
.include model_params.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VCM through 1 kOhm, input at VCM with AC 1 through 1 kOhm
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k
vin_source vin_source 0 dc 0.9 ac 1
rin vin_source vin 1k

* biquad, replica and comparator
nmodel vin vcm hpo bpo lpo ramp cmp sar_code0 sar_code1 sar_code2 sar_code3 sar_code4
+ sar_half sar_rep_en sar_pol sar_step sar_ramp_rst bunting_model_params

.include benches/biquad_hold.spice

.control
set num_threads=1
op
let hp_offset = v(hpo) - v(vcm)
echo RESULT hp_offset $&hp_offset

* pole pair at BP and HP, LP beside them
ac dec 40 100 2meg
let bp = v(bpo) / v(vin)
let lp_gain = v(lpo) / v(vin)
let hp = v(hpo) / v(vin)
wrdata model_ac.txt real(bp) imag(bp) real(lp_gain) imag(lp_gain) real(hp) imag(hp)
.endc
.end
