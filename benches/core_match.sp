* bq_core gm match: the replica and stage 2 against stage 1, and X- against X+
.param ibias=1
.param code=16 half=1
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param vcm=0.9 vs=0.022 chop=0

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

* core nodes held at VCM, the replica on with its output on RAMP
* SWAP is CHOP in polarity A, as the logic makes it
vvcm vcm 0 {vcm}
vhp hp 0 {vcm}
vbp bp 0 dc {vcm} ac 1
vlp lp 0 {vcm}
vt1 t1 0 {vcm}
vt2 t2 0 {vcm-1.257*vs}
vramp ramp 0 {vcm-0.6*vs}
vren rep_en 0 {vdd}
vrenb rep_en_b 0 0
vpol pol 0 0
vpolb pol_b 0 {vdd}
vswap swap 0 {vdd*chop}
vswapb swap_b 0 {vdd*(1-chop)}
vchop chop 0 {vdd*chop}
vchopb chop_b 0 {vdd*(1-chop)}
vstep step 0 {vdd}
vstepb step_b 0 0
vrst rst 0 0
vrstb rst_b 0 {vdd}
xcore vddc 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core

.control
set num_threads=1
let gm_rep = vector(2)*0
let gm = vector(3)*0

* replica gm at plus and minus 0.5 mV in each chop state
foreach state 0 1
  alterparam chop=$state
  reset
  destroy all
  dc vt1 0.8995 0.9005 1m
  let gm_rep[$state] = abs(i(vramp)[1]-i(vramp)[0])/1m
end

* stage 1 from HP to BP, stage 2 from BP to HP (X+) and LP (X-)
destroy all
dc vhp 0.899 0.901 2m
let gm[0] = -(i(vbp)[1]-i(vbp)[0])/2m
destroy all
dc vbp 0.899 0.901 2m
let gm[1] = (i(vhp)[1]-i(vhp)[0])/2m
let gm[2] = -(i(vlp)[1]-i(vlp)[0])/2m

let rep_ratio_pct = ((gm_rep[0]+gm_rep[1])/2/gm[0]-1)*100
let gm2_ratio_pct = (gm[1]/gm[0]-1)*100
let lp_share_pct = (gm[2]/gm[1]-1)*100
let gm1_us = gm[0]*1e6
let gm2_us = gm[1]*1e6
let gm2m_us = gm[2]*1e6
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm2m_us = $&gm2m_us"
echo "rep_ratio_pct = $&rep_ratio_pct"
echo "gm2_ratio_pct = $&gm2_ratio_pct"
echo "lp_share_pct = $&lp_share_pct"

* X+ and X- lag at 100 kHz
ac lin 1 100k 100k
let x_plus_lag_deg = -cph(i(vhp))*180/pi
let x_minus_lag_deg = -cph(-i(vlp))*180/pi

echo "x_plus_lag_deg = $&x_plus_lag_deg"
echo "x_minus_lag_deg = $&x_minus_lag_deg"
.endc
.end
