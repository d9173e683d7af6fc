bunting_biquad model: power-up and both searches with the SAR in d_cosim
.include header.spice
.include model_params.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VCM through 1 kOhm, input at VCM
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k
vin_source vin_source 0 dc 0.9
rin vin_source vin 1k

* 1 MHz clock, 5 ns edges, through 100 Ohm, and reset released at 3 us
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source sar_clk 100
vrst rst_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_source sar_rst_n 100

* biquad, replica and comparator
nmodel vin vcm hpo bpo lpo ramp sar_cmp sar_code0 sar_code1 sar_code2 sar_code3 sar_code4
+ sar_half sar_rep_en sar_pol sar_step sar_ramp_rst bunting_model_params

.include benches/biquad_sar.spice

* The process that holds d_cosim runs this transient alone. The model's AC
* at the calibrated code runs in model_ac.sp.
.control
set num_threads=1
save v(vdd) v(sar_clk) v(sar_rst_n) v(sar_done) v(ramp) v(sar_cmp)
save v(sar_code0) v(sar_code1) v(sar_code2) v(sar_code3) v(sar_code4) v(sar_half)
save v(sar_rep_en) v(sar_pol) v(sar_step) v(sar_ramp_rst) v(sar_swap) v(sar_chop) v(sar_cmp_clk)
save v(l_a0) v(l_a1) v(l_a2) v(l_a3) v(l_a4) v(l_b0) v(l_b1) v(l_b2) v(l_b3) v(l_b4)
tran 20n 70u 0 50n

* write the waveforms
wrdata model_tran.txt v(sar_clk) v(sar_rst_n) v(sar_done) v(ramp)

* echo the logic's final levels
let last = length(time) - 1
let supply = v(vdd)[last]
echo RESULT supply $&supply
foreach pin sar_code0 sar_code1 sar_code2 sar_code3 sar_code4 sar_half sar_done sar_rep_en sar_pol sar_step sar_ramp_rst sar_swap sar_chop sar_cmp_clk l_a0 l_a1 l_a2 l_a3 l_a4 l_b0 l_b1 l_b2 l_b3 l_b4
  let level = v($pin)[last]
  echo RESULT $pin $&level
end
.endc
.end
