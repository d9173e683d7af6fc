* bq_core replica gain, linearity and offset in both chop states, and reset switch
.param ibias=1
.param code=16 half=1
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param vcm=0.9 vs=0.022 en=1 pol=0 chop=0 step=1 rst=0

* supplies
vsup vdd 0 {vdd}
vcore vdd vddc 0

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

* core nodes held at VCM, ramp held inside the integration window
* SWAP is POL xor CHOP, as the logic makes it
vvcm vcm 0 {vcm}
vhp hp 0 {vcm}
vbp bp 0 {vcm}
vlp lp 0 {vcm}
vt1 t1 0 {vcm-vs}
vt2 t2 0 {vcm-1.257*vs}
vramp ramp 0 {vcm-0.6*vs}
vren rep_en 0 {vdd*en}
vrenb rep_en_b 0 {vdd*(1-en)}
vpol pol 0 {vdd*pol}
vpolb pol_b 0 {vdd*(1-pol)}
vswap swap 0 {vdd*abs(pol-chop)}
vswapb swap_b 0 {vdd*(1-abs(pol-chop))}
vchop chop 0 {vdd*chop}
vchopb chop_b 0 {vdd*(1-chop)}
vstep step 0 {vdd*step}
vstepb step_b 0 {vdd*(1-step)}
vrst rst 0 {vdd*rst}
vrstb rst_b 0 {vdd*(1-rst)}
xcore vddc 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core

.control
set num_threads=1
let irep = vector(8)*0
let gm = vector(2)*0
let gm1 = vector(2)*0
let idd = vector(2)*0
let rsw = vector(2)*0

* replica current at the step, at zero and at plus or minus 0.5 mV, in each chop state
let k = 0
foreach state 0 1
  alterparam chop=$state
  reset
  foreach t 0.878 0.9 0.8995 0.9005
    alter vt1 $t
    destroy all
    op
    let irep[k] = i(vramp)
    let idd[0] = i(vcore)
    let k = k + 1
  end
end
alter vt1 0.878

* stage 1 at the same code
alterparam chop=0
reset
destroy all
dc vhp 0.899 0.901 2m
let gm1[0] = -(i(vbp)[1]-i(vbp)[0])/2m

* supply with the replica off
alterparam en=0
alterparam step=0
reset
destroy all
op
let idd[1] = i(vcore)

* reset switch, polarity A to T2 and polarity B to VCM
alterparam en=1
alterparam rst=1
reset
destroy all
dc vramp 0.871 0.873 2m
let rsw[0] = -2m/(i(vramp)[1]-i(vramp)[0])
alterparam pol=1
reset
destroy all
dc vramp 0.899 0.901 2m
let rsw[1] = -2m/(i(vramp)[1]-i(vramp)[0])

let gm_a = (irep[2]-irep[3])/1m
let gm_b = (irep[6]-irep[7])/1m
let gm_rep = (gm_a+gm_b)/2
let linearity = (irep[0]-irep[1]+irep[4]-irep[5])/(2*gm_rep*22m)
let rep_ratio_pct = (gm_rep/gm1[0]-1)*100
let rep_gm_us = gm_rep*1e6
let rep_gm_chop0_us = gm_a*1e6
let rep_gm_chop1_us = gm_b*1e6
let rep_offset_chop0_mv = irep[1]/gm_a*1000
let rep_offset_chop1_mv = irep[5]/gm_b*1000
let rep_offset_chopped_mv = (irep[1]+irep[5])/(2*gm_rep)*1000
let rep_idd_ua = (idd[0]-idd[1])*1e6
let rst_r_kohm = max(rsw[0], rsw[1])/1000
echo "linearity = $&linearity"
echo "rep_gm_us = $&rep_gm_us"
echo "rep_gm_chop0_us = $&rep_gm_chop0_us"
echo "rep_gm_chop1_us = $&rep_gm_chop1_us"
echo "rep_ratio_pct = $&rep_ratio_pct"
echo "rep_offset_chop0_mv = $&rep_offset_chop0_mv"
echo "rep_offset_chop1_mv = $&rep_offset_chop1_mv"
echo "rep_offset_chopped_mv = $&rep_offset_chopped_mv"
echo "rep_idd_ua = $&rep_idd_ua"
echo "rst_r_kohm = $&rst_r_kohm"
.endc
.end
