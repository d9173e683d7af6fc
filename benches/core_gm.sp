* bq_core and bq_dac transconductance, trim range and output resistance
.param ibias=1
.param code=16 half=1
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param vcm=0.9 vs=0.022

* supplies, split to read each block's current
vsup vdd 0 {vdd}
vcore vdd vddc 0
vdac vdd vddd 0

* PTAT bias current, 0.5 uA at 27 C, scaled by ibias
vbsup vdd vddb 0
bbias vddb ibias i={ibias}*0.5u*(temper+273.15)/300.15
rbias vddb ibias 100meg

* MIM capacitance against its typical value, for the gm target
vcap capscale 0 {sw_cap_mim_ca/2e-15}
rcap capscale 0 1meg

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

* follower bias pin held near its diode voltage
vfsf ifsf 0 {vdd-0.9}

xdac vddd 0 ibias iout ifsf d0 d1 d2 d3 d4 half d0_b d1_b d2_b d3_b d4_b half_b bq_dac
vidac iout ib 0

* core nodes held at VCM, replica off, switches in their idle state
vvcm vcm 0 {vcm}
vhp hp 0 {vcm}
vbp bp 0 {vcm}
vlp lp 0 {vcm}
vramp ramp 0 {vcm}
vt1 t1 0 {vcm-vs}
vt2 t2 0 {vcm-1.257*vs}
vren rep_en 0 0
vrenb rep_en_b 0 {vdd}
vpol pol 0 0
vpolb pol_b 0 {vdd}
vswap swap 0 0
vswapb swap_b 0 {vdd}
vchop chop 0 0
vchopb chop_b 0 {vdd}
vstep step 0 0
vstepb step_b 0 {vdd}
vrst rst 0 0
vrstb rst_b 0 {vdd}
xcore vddc 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core

.control
set num_threads=1
let idac = vector(32)*0
let gm1 = vector(32)*0
let gm2 = vector(32)*0
let gm2m = vector(32)*0
let idd = vector(32)*0
let dv = 2m
let k = 0
let idac_half0 = vector(1)*0
let idd_dac = vector(1)*0
let ifsf = vector(1)*0
let rout_bp = vector(1)*0
let rout_hp = vector(1)*0
let rout_lp = vector(1)*0
let capscale = vector(1)*0

* sweep every code with HALF set
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  alterparam half=1
  reset
  destroy all
  op
  let idac[k] = i(vidac)
  let idd[k] = i(vcore)
  let capscale[0] = v(capscale)
  destroy all
  dc vhp 0.899 0.901 2m
  let gm1[k] = -(i(vbp)[1]-i(vbp)[0])/dv
  destroy all
  dc vbp 0.899 0.901 2m
  let gm2[k] = (i(vhp)[1]-i(vhp)[0])/dv
  let gm2m[k] = -(i(vlp)[1]-i(vlp)[0])/dv
  let k = k + 1
end

* half step at code 0
alterparam code=0
alterparam half=0
reset
destroy all
op
let idac_half0[0] = i(vidac)

* output resistances at code 16
alterparam code=16
alterparam half=1
reset
destroy all
op
let idd_dac[0] = i(vdac) + i(vbsup)
let ifsf[0] = -i(vfsf)
destroy all
dc vbp 0.899 0.901 2m
let rout_bp[0] = dv/(-(i(vbp)[1]-i(vbp)[0]))
destroy all
dc vhp 0.899 0.901 2m
let rout_hp[0] = dv/(-(i(vhp)[1]-i(vhp)[0]))
destroy all
dc vlp 0.899 0.901 2m
let rout_lp[0] = dv/(-(i(vlp)[1]-i(vlp)[0]))

* steps, span and gm ratio over all codes
* gm target 2 pi 100 kHz C1, with C1 of 5 pF moved by the cap corner
let target = 2*pi*100k*5p*capscale[0]
let step_max = (idac[0]-idac_half0)/idac_half0
let ratio_dev = 0
let code_gm = -1
let n = 0
repeat 31
  let step = (idac[n+1]-idac[n])/idac[n]
  if abs(step) > step_max
    let step_max = abs(step)
  end
  if code_gm < 0
    if gm1[n+1] >= target
      if gm1[n] < target
        let code_gm = n + (target-gm1[n])/(gm1[n+1]-gm1[n])
      end
    end
  end
  let n = n + 1
end
let n = 0
repeat 32
  let dev = max(abs(gm2[n]/gm1[n]-1), abs(gm2m[n]/gm1[n]-1))
  if dev > ratio_dev
    let ratio_dev = dev
  end
  let n = n + 1
end
let half_step = (idac[0]-idac_half0)/idac_half0

let gm1_us = gm1[16]*1e6
let gm2_us = gm2[16]*1e6
let gm2m_us = gm2m[16]*1e6
let gm2_ratio_pct = (gm2[16]/gm1[16]-1)*100
let gm2m_ratio_pct = (gm2m[16]/gm1[16]-1)*100
let target_us = target*1e6
let dac_span = idac[31]/idac[0]
let dac_step_pct = step_max*100
let dac_half_step_pct = half_step*100
let idd_core_ua = idd[16]*1e6
let idac16_ua = idac[16]*1e6
let idac13_ua = idac[13]*1e6
let idd13_ua = idd[13]*1e6
let gm1_13_us = gm1[13]*1e6
let idac0_ua = idac[0]*1e6
let idac31_ua = idac[31]*1e6
let gm1_0_us = gm1[0]*1e6
let gm1_31_us = gm1[31]*1e6
let gm_ratio_dev_pct = ratio_dev*100
let rout_bp_mohm = rout_bp/1e6
let rout_hp_mohm = rout_hp/1e6
let rout_lp_mohm = rout_lp/1e6
let idd_dac_ua = idd_dac*1e6
let ifsf_ua = ifsf*1e6

echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm2m_us = $&gm2m_us"
echo "gm2_ratio_pct = $&gm2_ratio_pct"
echo "gm2m_ratio_pct = $&gm2m_ratio_pct"
echo "gm1_13_us = $&gm1_13_us"
echo "gm1_0_us = $&gm1_0_us"
echo "gm1_31_us = $&gm1_31_us"
echo "gm_target_us = $&target_us"
echo "gm_ratio_dev_pct = $&gm_ratio_dev_pct"
echo "dac_span = $&dac_span"
echo "dac_step_pct = $&dac_step_pct"
echo "dac_half_step_pct = $&dac_half_step_pct"
echo "idac0_ua = $&idac0_ua"
echo "idac13_ua = $&idac13_ua"
echo "idac16_ua = $&idac16_ua"
echo "idac31_ua = $&idac31_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "idd13_ua = $&idd13_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "ifsf_ua = $&ifsf_ua"
echo "rout_bp_mohm = $&rout_bp_mohm"
echo "rout_hp_mohm = $&rout_hp_mohm"
echo "rout_lp_mohm = $&rout_lp_mohm"
if code_gm >= 0
  echo "code_at_gm = $&code_gm"
else
  echo "gm target lies outside the code range"
end
.endc
.end
