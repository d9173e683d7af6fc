* bunting_biquad whole-circuit testbench

* ground
vss vss 0 0

* IBIAS, PTAT, from its own supply (vib) with 100 MOhm in parallel
bibias vib ibias i = {ibias} * 0.5u * (temper + 273.15) / 300.15
ribias vib ibias 100meg
.csparam ibias_scale={ibias}

* VCM through 1 kOhm
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k

* 1 MHz clock, 5 ns edges, through 100 Ohm
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 100

* reset (rst_source) through 100 Ohm
rrst rst_source rst_n 100

* input (vin_source) through 1 kOhm
rin vin_source vin 1k

* ADC load
cload lpo 0 2p

xip vdd vss vin vcm ibias clk rst_n lpo bpo hpo done
+ sar_clk sar_rst_n sar_cmp sar_code0 sar_code1 sar_code2 sar_code3 sar_code4 sar_half
+ sar_rep_en sar_pol sar_ramp_rst sar_step sar_cmp_clk sar_done sar_swap sar_chop bunting_biquad
