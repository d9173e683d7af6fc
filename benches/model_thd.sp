bunting_biquad model: a 10 kHz tone at a held code
.param amp=25m
.include header.spice
.include code.spice
.include model_params.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VCM through 1 kOhm, the tone through 1 kOhm
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k
vin_source vin_source 0 dc 0.9 sin(0.9 {amp} 10k 0)
rin vin_source vin 1k

* biquad, replica and comparator
nmodel vin vcm hpo bpo lpo ramp cmp sar_code0 sar_code1 sar_code2 sar_code3 sar_code4
+ sar_half sar_rep_en sar_pol sar_step sar_ramp_rst bunting_model_params

.include benches/biquad_hold.spice

.control
set num_threads=1
save v(lpo) v(vin)
tran 50n 300u 0 50n
wrdata model_tone.txt v(lpo) v(vin)
.endc
.end
