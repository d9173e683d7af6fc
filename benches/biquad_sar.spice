* bunting_biquad SAR logic in d_cosim

* The run folder holds a link to build/sar/bunting_sar.vvp, because
* sim_args takes a path from the folder that ngspice runs in.
.model sar_logic d_cosim simulation="ivlng" sim_args=["bunting_sar.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* clock, reset and comparator into the logic
abridge_in [sar_clk sar_rst_n sar_cmp] [d_clk d_rst_n d_cmp] to_logic

* outputs in the order of bunting_sar_cosim's vector
asar [d_clk d_rst_n d_cmp]
+ [d_done d_cmp_clk d_ramp_rst d_step d_pol d_rep_en d_half d_swap d_chop
+  d_code4 d_code3 d_code2 d_code1 d_code0
+  d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0] sar_logic

* pins of the IP, and the two searches' results for the log
abridge_out
+ [d_done d_cmp_clk d_ramp_rst d_step d_pol d_rep_en d_half d_swap d_chop
+  d_code4 d_code3 d_code2 d_code1 d_code0
+  d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [sar_done sar_cmp_clk sar_ramp_rst sar_step sar_pol sar_rep_en sar_half sar_swap sar_chop
+  sar_code4 sar_code3 sar_code2 sar_code1 sar_code0
+  l_a4 l_a3 l_a2 l_a1 l_a0 l_b4 l_b3 l_b2 l_b1 l_b0] from_logic
