bunting_biquad calibration with a reset in mid-search
.param ibias=1
.include header.spice
.include cells.spice
.include spice/bunting_biquad.spice

* supplies
vdd vdd 0 {vdd}
vib_supply vib 0 {vdd}

* reset released at 3 us, then low again for reset_for from reset_at
* Polarity A's trials run from 4.5 us to 24.5 us and B's from 24.5 us to
* 44.5 us, so 14.3 us and 34.3 us fall in the window of each one's third
* trial. The default lies past the transient's end, for the run without it.
.param reset_at=200u
.param reset_for=3u
vrst rst_source 0 pwl(0 0 3u 0 3.005u {vdd} {reset_at} {vdd} {reset_at+5n} 0 {reset_at+reset_for} 0
+ {reset_at+reset_for+5n} {vdd})

* input at VCM
vin_source vin_source 0 dc 0.9

.include benches/biquad_tb.spice
.include benches/biquad_sar.spice

* The process that holds d_cosim runs this transient alone, as in biquad_cal.sp.
.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(done) v(sar_pol) v(sar_rep_en)
save v(sar_code0) v(sar_code1) v(sar_code2) v(sar_code3) v(sar_code4) v(sar_half)
save v(sar_done) v(sar_step) v(sar_ramp_rst) v(sar_swap) v(sar_chop) v(sar_cmp_clk)
save v(l_a0) v(l_a1) v(l_a2) v(l_a3) v(l_a4) v(l_b0) v(l_b1) v(l_b2) v(l_b3) v(l_b4)
tran 20n 100u 0 50n

* write the waveforms
wrdata tran.txt v(clk) v(rst_n) v(done) v(sar_pol) v(sar_rep_en)

* echo the logic's final levels
let last = length(time) - 1
let supply = v(vdd)[last]
echo RESULT supply $&supply
foreach pin sar_code0 sar_code1 sar_code2 sar_code3 sar_code4 sar_half sar_done sar_rep_en sar_pol sar_step sar_ramp_rst sar_swap sar_chop sar_cmp_clk l_a0 l_a1 l_a2 l_a3 l_a4 l_b0 l_b1 l_b2 l_b3 l_b4
  let level = v($pin)[last]
  echo RESULT $pin $&level
end
echo RESULT ibias_scale $&ibias_scale
.endc
.end
