* bq_core replica integrating onto Crep over chopped and unchopped windows
.param ibias=1
.param code=14 half=1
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

* VCM through 1 kOhm, the step and the reset level through ladder-like 10 kOhm
* Six trials of 4 us from 2 us: reset 1 us, window 2 us, hold 1 us.
* Trials 1 and 2 chopped with the step in polarities A and B, 3 and 4 the same
* unchopped, 5 chopped without the step, 6 unchopped without the step.
* A chopped trial waits in its second half's chop state, as the SAR holds it.
* The step reaches T1 only inside the window, as the ladder applies it.
vvcm vcms 0 {vcm}
rvcm vcms vcm 1k
vt1 t1s 0 pwl(0 {vcm} 3u {vcm} 3.001u {vcm-vs} 5u {vcm-vs} 5.001u {vcm} 7u {vcm} 7.001u {vcm-vs} 9u {vcm-vs}
+ 9.001u {vcm} 11u {vcm} 11.001u {vcm-vs} 13u {vcm-vs} 13.001u {vcm} 15u {vcm} 15.001u {vcm-vs} 17u {vcm-vs} 17.001u {vcm})
rt1 t1s t1 10k
vt2 t2s 0 {vcm-1.257*vs}
rt2 t2s t2 10k
vhp hp 0 {vcm}
vbp bp 0 {vcm}
vlp lp 0 {vcm}

* logic levels, switched together on the clock edges, into kit-transistor drivers
vren ren 0 {vdd}
vrst rstl 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0
+ 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 22u 0 22.001u {vdd} 23u {vdd} 23.001u 0)
vstep stepl 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0 11u 0 11.001u {vdd}
+ 13u {vdd} 13.001u 0 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0 19u 0 19.001u {vdd} 21u {vdd} 21.001u 0
+ 23u 0 23.001u {vdd} 25u {vdd} 25.001u 0)
vchop chopl 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd}
+ 10u {vdd} 10.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 20u 0 20.001u {vdd} 22u {vdd} 22.001u 0)
vpol poll 0 pwl(0 0 6u 0 6.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0)
vswap swapl 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd}
+ 8u {vdd} 8.001u 0 14u 0 14.001u {vdd} 19u {vdd} 19.001u 0 20u 0 20.001u {vdd} 22u {vdd} 22.001u 0)
xdren vdd 0 ren rep_en rep_en_b bq_drv
xdrst vdd 0 rstl rst rst_b bq_drv
xdstep vdd 0 stepl step step_b bq_drv
xdchop vdd 0 chopl chop chop_b bq_drv
xdpol vdd 0 poll pol pol_b bq_drv
xdswap vdd 0 swapl swap swap_b bq_drv

xcore vdd 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8

.control
set num_threads=1
save v(ramp) v(t1) v(t2) v(vcm)
tran 5n 26u
meas tran ramp1 find v(ramp) at=5.5u
meas tran ramp2 find v(ramp) at=9.5u
meas tran ramp3 find v(ramp) at=13.5u
meas tran ramp4 find v(ramp) at=17.5u
meas tran ramp5 find v(ramp) at=21.5u
meas tran ramp6 find v(ramp) at=25.5u
meas tran reset_a find v(t2) at=2.9u
meas tran reset_b find v(vcm) at=6.9u
meas tran step_low find v(t1) at=4.9u
meas tran step_high find v(vcm) at=4.9u
let step = step_high - step_low
let ramp_a_chop = ramp1 - reset_a
let ramp_b_chop = ramp2 - reset_b
let ramp_a_plain = ramp3 - reset_a
let ramp_b_plain = ramp4 - reset_b
let ramp_swing_mv = (ramp_a_chop - ramp_b_chop)/2*1000
let ramp_gain = (ramp_a_chop - ramp_b_chop)/2/step
let ramp_gain_plain = (ramp_a_plain - ramp_b_plain)/2/step
let ramp_err_step_chop_mv = (ramp_a_chop + ramp_b_chop)/2*1000
let ramp_err_step_plain_mv = (ramp_a_plain + ramp_b_plain)/2*1000
let ramp_err_zero_chop_mv = (ramp5 - reset_a)*1000
let ramp_err_zero_plain_mv = (ramp6 - reset_a)*1000
let step_mv = step*1000
echo "step_mv = $&step_mv"
echo "ramp_swing_mv = $&ramp_swing_mv"
echo "ramp_gain = $&ramp_gain"
echo "ramp_gain_plain = $&ramp_gain_plain"
echo "ramp_err_step_chop_mv = $&ramp_err_step_chop_mv"
echo "ramp_err_step_plain_mv = $&ramp_err_step_plain_mv"
echo "ramp_err_zero_chop_mv = $&ramp_err_zero_chop_mv"
echo "ramp_err_zero_plain_mv = $&ramp_err_zero_plain_mv"
.endc
.end
