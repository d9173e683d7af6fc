* bunting_biquad analog top level

* Ports: the IP's pins, then the SAR logic's side (SAR_*), which the
* logic drives or reads at full VDD/VSS levels.
.subckt bunting_biquad VDD VSS VIN VCM IBIAS CLK RST_N LPO BPO HPO DONE
+ SAR_CLK SAR_RST_N SAR_CMP
+ SAR_CODE0 SAR_CODE1 SAR_CODE2 SAR_CODE3 SAR_CODE4 SAR_HALF
+ SAR_REP_EN SAR_POL SAR_RAMP_RST SAR_STEP SAR_CMP_CLK SAR_DONE SAR_SWAP SAR_CHOP

* clock and reset input buffers
xclk_in VDD VSS CLK SAR_CLK clk_in_b bq_drv
xrst_in VDD VSS RST_N SAR_RST_N rst_n_b bq_drv

* drivers from the logic
xdrv_d0 VDD VSS SAR_CODE0 d0 d0_b bq_drv
xdrv_d1 VDD VSS SAR_CODE1 d1 d1_b bq_drv
xdrv_d2 VDD VSS SAR_CODE2 d2 d2_b bq_drv
xdrv_d3 VDD VSS SAR_CODE3 d3 d3_b bq_drv
xdrv_d4 VDD VSS SAR_CODE4 d4 d4_b bq_drv
xdrv_half VDD VSS SAR_HALF half half_b bq_drv
xdrv_en VDD VSS SAR_REP_EN en en_b bq_drv
xdrv_pol VDD VSS SAR_POL pol pol_b bq_drv
xdrv_rst VDD VSS SAR_RAMP_RST rst rst_b bq_drv
xdrv_step VDD VSS SAR_STEP step step_b bq_drv
xdrv_clk VDD VSS SAR_CMP_CLK cmp_clk cmp_clk_b bq_drv
xdrv_done VDD VSS SAR_DONE DONE done_b bq_drv
xdrv_swap VDD VSS SAR_SWAP swap swap_b bq_drv
xdrv_chop VDD VSS SAR_CHOP chop chop_b bq_drv

* bias and trim
xdac VDD VSS IBIAS ib ifsf d0 d1 d2 d3 d4 half d0_b d1_b d2_b d3_b d4_b half_b bq_dac

* VDTA with replica
xcore VDD VSS VCM HPO BPO lp ib ramp t1 t2 en en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core

* calibration reference and comparator
* The reference is sampled while the ramp is reset, and the step reaches the
* replica only during the integration window.
xladder VDD VSS VCM t1 t2 ref en en_b pol pol_b rst rst_b step step_b bq_ladder
xcmp VDD VSS ramp ref cmp_clk SAR_CMP bq_cmp

* output buffer
xfsf VDD VSS lp LPO ifsf bq_fsf

* filter capacitors, top plate on the high-impedance node
xc1 HPO VIN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 lp VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=60
xc3 BPO VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* replica ramp and sampled reference, drawn beside C1
* Crep is 6.4% smaller than C1. The replica's lag and gate charge cost it
* about 10% of its ramp at tt (the model bench's block runs measure it), and
* HP and BP carry about 5% more device and wire capacitance than the ramp.
* Cref equals Crep so that the comparator's kickback cancels.
xcrep ramp VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
xcref ref VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8

* Q setting resistor and DC path of the LP node
* Q follows R1 C1 once f0 is trimmed. The poly width that slows the
* devices at ss also lowers a 0.35 um R1 by 3.3% (raises it at ff), which
* widens Q's spread where the res corner runs against the process. At
* 0.69 um this is 1.6%; a wider R1 would leave ss_hot and ff_cold, where
* the two effects partly cancel, too far apart for 5% of margin. R2 keeps
* its ratio to R1 at tt, the gain from HP's noise currents to LP, and stays
* narrow because it sets no pole of the loop.
xr1 HPO VCM VSS sky130_fd_pr__res_high_po_0p69 l=394
xr2 VIN lp VSS sky130_fd_pr__res_high_po_0p35 l=1465
.ends
