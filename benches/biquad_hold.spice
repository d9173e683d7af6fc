* bunting_biquad SAR pins held at a fixed code

* Levels sar_code (0 to 31) and sar_half (0 or 1) come from a .param line.
.func code_bit(value, index) {floor(value / 2**index) - 2 * floor(value / 2**(index + 1))}

* trim code and half cell
vhold_code0 sar_code0 0 {vdd * code_bit(sar_code, 0)}
vhold_code1 sar_code1 0 {vdd * code_bit(sar_code, 1)}
vhold_code2 sar_code2 0 {vdd * code_bit(sar_code, 2)}
vhold_code3 sar_code3 0 {vdd * code_bit(sar_code, 3)}
vhold_code4 sar_code4 0 {vdd * code_bit(sar_code, 4)}
vhold_half sar_half 0 {vdd * sar_half}

* calibration finished: replica, ladder and comparator off
vhold_done sar_done 0 {vdd}
vhold_rep_en sar_rep_en 0 0
vhold_pol sar_pol 0 0
vhold_step sar_step 0 0
vhold_ramp_rst sar_ramp_rst 0 0
vhold_swap sar_swap 0 0
vhold_chop sar_chop 0 0
vhold_cmp_clk sar_cmp_clk 0 0
