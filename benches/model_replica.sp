* replica ramp and sampled reference for the model: two chopped trials at a code
.param ibias=1
.include header.spice
.include cells.spice
.param code=16 half=0
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param vcm=0.9 vs=0.022

* supplies
vsup vdd 0 {vdd}

* PTAT bias current, 0.5 uA at 27 C, scaled by ibias
bbias vdd ibias i={ibias}*0.5u*(temper+273.15)/300.15
rbias vdd ibias 100meg

* code pins
vd0 d0 0 {vdd*b0}
vd1 d1 0 {vdd*b1}
vd2 d2 0 {vdd*b2}
vd3 d3 0 {vdd*b3}
vd4 d4 0 {vdd*b4}
vh half 0 {vdd*half}
vd0b d0_b 0 {vdd*(1-b0)}
vd1b d1_b 0 {vdd*(1-b1)}
vd2b d2_b 0 {vdd*(1-b2)}
vd3b d3_b 0 {vdd*(1-b3)}
vd4b d4_b 0 {vdd*(1-b4)}
vhb half_b 0 {vdd*(1-half)}
vfsf ifsf 0 {vdd-0.9}
xdac vdd 0 ibias ib ifsf d0 d1 d2 d3 d4 half d0_b d1_b d2_b d3_b d4_b half_b bq_dac

* VCM through 1 kOhm, the ladder's taps and the sampled reference
* Two chopped trials of 4 us from 2 us, polarity A then B: reset 1 us,
* window 2 us, hold 1 us. The replica waits in its second half's chop state,
* and the comparator fires half a period after each window, as in the IP.
vvcm vcms 0 {vcm}
rvcm vcms vcm 1k
xladder vdd 0 vcm t1 t2 ref rep_en rep_en_b pol pol_b rst rst_b step step_b bq_ladder
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
vbp bp 0 {vcm}
vlp lp 0 {vcm}

* logic levels, switched together on the clock edges, into kit-transistor drivers
vren ren 0 {vdd}
vrst rstl 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 10u 0 10.001u {vdd})
vstep stepl 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0)
vchop chopl 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
vpol poll 0 pwl(0 0 6u 0 6.001u {vdd})
vswap swapl 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd}
+ 8u {vdd} 8.001u 0)
vcmp cmpl 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 9.5u 0 9.501u {vdd})
xdren vdd 0 ren rep_en rep_en_b bq_drv
xdrst vdd 0 rstl rst rst_b bq_drv
xdstep vdd 0 stepl step step_b bq_drv
xdchop vdd 0 chopl chop chop_b bq_drv
xdpol vdd 0 poll pol pol_b bq_drv
xdswap vdd 0 swapl swap swap_b bq_drv
xdcmp vdd 0 cmpl cmp_clk cmp_clk_b bq_drv

xcore vdd 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
xcmp vdd 0 ramp ref cmp_clk cmp_out bq_cmp

.control
set num_threads=1
save v(ramp) v(ref) v(t1) v(t2) v(vcm)
tran 5n 10u

* ramp and reference just before each strobe
meas tran start_a find v(ramp) at=2.99u
meas tran start_b find v(ramp) at=6.99u
meas tran end_a find v(ramp) at=5.49u
meas tran end_b find v(ramp) at=9.49u
meas tran ref_a find v(ref) at=5.49u
meas tran ref_b find v(ref) at=9.49u
meas tran vcm_a find v(vcm) at=5.49u
meas tran t2_b find v(t2) at=9.49u
meas tran step_low find v(t1) at=4.9u
meas tran step_high find v(vcm) at=4.9u
let step = step_high - step_low
let gain_a = (end_a - start_a)/step
let gain_b = (start_b - end_b)/step
let ref_err_a = ref_a - vcm_a
let ref_err_b = ref_b - t2_b
echo "RESULT replica_step $&step"
echo "RESULT replica_gain_a $&gain_a"
echo "RESULT replica_gain_b $&gain_b"
echo "RESULT ref_err_a $&ref_err_a"
echo "RESULT ref_err_b $&ref_err_b"
.endc
.end
