bq_cmp threshold in both calibration polarities, referred to the ladder taps through the sampled reference and the ramp reset
.param ibias=1
.param pol=0 iramp=0 urel=0

* feed VDD, VCM through 1 kOhm, and IBIAS as the whole circuit does
vvdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 1k
bibias vdd ibias i = {ibias} * 0.5u * (temper + 273.15) / 300.15
ribias vdd ibias 100meg

* bias the core's stages from the DAC at mid scale
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vdd}
vh half 0 0
vd0b d0_b 0 {vdd}
vd1b d1_b 0 {vdd}
vd2b d2_b 0 {vdd}
vd3b d3_b 0 {vdd}
vd4b d4_b 0 0
vhb half_b 0 {vdd}
vfsf ifsf 0 {vdd-0.9}
xdac vdd 0 ibias ib ifsf d0 d1 d2 d3 d4 half d0_b d1_b d2_b d3_b d4_b half_b bq_dac

* One trial as the SAR runs it, through kit-transistor drivers. The reset and
* the reference sample end on the window's edge at 2 us, together with the
* step. chop and swap turn over at mid-window, the step falls at 4 us and the
* strobe rises at 4.5 us. The first strobe stands for the previous trial and
* ends with its reset cycle, a period before the window, as in the IP.
ven en_in 0 {vdd}
vpol pol_in 0 {pol*vdd}
vrst rst_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 5u 0 5.001u {vdd})
vstep step_in 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vchop chop_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
vswap swap_in 0 pwl(0 {(1-pol)*vdd} 2u {(1-pol)*vdd} 2.001u {pol*vdd} 3u {pol*vdd} 3.001u {(1-pol)*vdd})
vclk clk_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 1u {vdd} 1.001u 0 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0)
xden vdd 0 en_in en en_b bq_drv
xdpol vdd 0 pol_in pol_t pol_b bq_drv
xdrst vdd 0 rst_in rst rst_b bq_drv
xdstep vdd 0 step_in step step_b bq_drv
xdchop vdd 0 chop_in chop chop_b bq_drv
xdswap vdd 0 swap_in swap swap_b bq_drv
xdclk vdd 0 clk_in clk clk_b bq_drv

* Place the core for its ramp reset gate (MRS with MRT and MRV) and for the
* loads that it puts on VCM, T1 and T2. Its replica is held off and its output
* steering held outside the window, so that RAMP carries only the stand-in
* below, and the core's outputs sit at VCM.
vrepoff rep_off 0 0
vrepon rep_on 0 {vdd}
vwinoff win_off 0 0
vwinon win_on 0 {vdd}
vhp hp vcm_src 0
vbp bp vcm_src 0
vlp lp vcm_src 0
xcore vdd 0 vcm hp bp lp ib ramp t1 t2 rep_off rep_on pol_t pol_b swap swap_b chop chop_b win_off win_on rst rst_b bq_core
xladder vdd 0 vcm t1 t2 ref en en_b pol_t pol_b rst rst_b step step_b bq_ladder

* Crep and Cref as spice/bunting_biquad.spice draws them
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8

* stand in for the replica's window current: up in A, down in B
irep 0 ramp pwl(0 0 2.01u 0 2.011u {iramp*(1-2*pol)} 4.01u {iramp*(1-2*pol)} 4.011u 0)

xdut vdd 0 ramp ref clk out bq_cmp

* tighten reltol, because the default moves the threshold by tens of microvolts
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ramp) v(ref) v(clk) v(out) v(vcm) v(t1) v(t2)

* read the ladder taps
op
let vs = v(vcm) - v(t1)
let vddv = v(vdd)
set vdd_v = "$&vddv"
destroy all

set failed = 0
set pol_v = 0
repeat 2
  if $pol_v eq 0
    alterparam pol = 0
  else
    alterparam pol = 1
  end

  * hold the stand-in off: the ramp's and the reference's own errors
  alterparam iramp = 0
  reset
  tran 1n 5.1u 0 5n
  let t = time
  let clkx = v(clk) - $vdd_v / 2
  let mclk = (t gt 4.4u) * (clkx gt 0)
  let ta = vecmin(t + 1 * (1 - mclk))
  let tb = vecmax(t * (t lt ta))
  let tmeas = tb - 2n
  let tb = vecmax(t * (t le tmeas))
  let ta = vecmin(t + 1 * (t gt tmeas))
  let wa = (tmeas - tb) / (ta - tb)
  let pb = (t eq tb) / mean(t eq tb)
  let pa = (t eq ta) / mean(t eq ta)
  let vcm_s = mean(v(vcm) * pb) * (1 - wa) + mean(v(vcm) * pa) * wa
  let t2_s = mean(v(t2) * pb) * (1 - wa) + mean(v(t2) * pa) * wa
  let ref_s = mean(v(ref) * pb) * (1 - wa) + mean(v(ref) * pa) * wa
  let ramp_s = mean(v(ramp) * pb) * (1 - wa) + mean(v(ramp) * pa) * wa
  let mwin = (t gt 3.8u) * (t lt 3.95u)
  let vs_win = mean((v(vcm) - v(t1)) * mwin) / mean(mwin)
  if $pol_v eq 0
    let ref_err = ref_s - vcm_s
    let ramp_err = ramp_s - t2_s
  else
    let ref_err = ref_s - t2_s
    let ramp_err = ramp_s - vcm_s
  end
  let taps = vcm_s - t2_s
  if tmeas gt 4.6u
    set failed = 1
  end
  if tmeas lt 4.4u
    set failed = 1
  end
  if abs(ramp_err) gt 5m
    set failed = 1
  end
  if abs(ref_err) gt 5m
    set failed = 1
  end
  echo "polarity $pol_v: reference $&ref_err V and ramp $&ramp_err V from their taps at the strobe, taps $&taps V apart, step $&vs_win V"
  set ref_err_v = "$&ref_err"
  set ramp_err_v = "$&ramp_err"
  set taps_now = "$&taps"
  set vs_now = "$&vs_win"

  * the current that brings the ramp onto the taps' reference
  let inom = $taps_now * 4.68e-12 / 2e-6
  set inom_v = "$&inom"
  destroy all

  set lo = -0.25
  set hi = 0.25
  set vd_lo = 0
  set vd_hi = 0
  set step = 0
  * search the current, both ends first, then 12 halvings
  repeat 14
    if $step eq 0
      set mid_v = $lo
    else
      if $step eq 1
        set mid_v = $hi
      else
        let mid = ($lo + $hi) / 2
        set mid_v = "$&mid"
      end
    end
    * a higher urel leaves the ramp higher at the strobe in both polarities
    if $pol_v eq 0
      let ir = $inom_v * (1 + $mid_v)
    else
      let ir = $inom_v * (1 - $mid_v)
    end
    set ir_v = "$&ir"
    alterparam iramp = $ir_v
    reset
    tran 1n 5.1u 0 5n
    let t = time
    let clkx = v(clk) - $vdd_v / 2
    let mclk = (t gt 4.4u) * (clkx gt 0)
    let ta = vecmin(t + 1 * (1 - mclk))
    let tb = vecmax(t * (t lt ta))
    let ya = mean(clkx * (t eq ta)) / mean(t eq ta)
    let yb = mean(clkx * (t eq tb)) / mean(t eq tb)
    let tstrobe = tb - yb * (ta - tb) / (ya - yb)
    let x = v(ramp) - v(ref)
    let tb = vecmax(t * (t le tstrobe))
    let ta = vecmin(t + 1 * (t le tstrobe))
    let xb = mean(x * (t eq tb)) / mean(t eq tb)
    let xa = mean(x * (t eq ta)) / mean(t eq ta)
    let vd = xb + (xa - xb) * (tstrobe - tb) / (ta - tb)
    let mout = (t gt 4.8u) * (t lt 4.95u)
    let vout = mean(v(out) * mout) / mean(mout)
    if tstrobe gt 4.6u
      set failed = 1
    end
    if abs(vout - $vdd_v / 2) lt 0.4 * $vdd_v
      set failed = 1
    end
    * check the bracket, then halve
    if $step eq 0
      set vd_lo = "$&vd"
      if vout gt $vdd_v / 2
        set failed = 1
      end
    end
    if $step eq 1
      set vd_hi = "$&vd"
      if vout lt $vdd_v / 2
        set failed = 1
      end
    end
    if $step gt 1
      if vout gt $vdd_v / 2
        set hi = $mid_v
        set vd_hi = "$&vd"
      else
        set lo = $mid_v
        set vd_lo = "$&vd"
      end
    end
    echo "polarity $pol_v step $step: current $ir_v A, input $&vd V at the strobe, OUT $&vout V"
    destroy all
    let next = $step + 1
    set step = "$&next"
  end

  * The comparator trips at thr on its own inputs. Referred to the taps it
  * trips at thr + ref_err - ramp_err in both polarities.
  let thr = ($vd_lo + $vd_hi) / 2
  let thr_taps = thr + $ref_err_v - $ramp_err_v
  if $pol_v eq 0
    set thr_a = "$&thr"
    set taps_a = "$&thr_taps"
    set ref_err_a = $ref_err_v
    set ramp_err_a = $ramp_err_v
    set vs_v = $vs_now
    set taps_v = $taps_now
    set flip_a = $hi
    set inom_a = $inom_v
  else
    set thr_b = "$&thr"
    set taps_b = "$&thr_taps"
    set ref_err_b = $ref_err_v
    set ramp_err_b = $ramp_err_v
  end
  set pol_v = 1
end

* time a 0-to-1 decision 1 mV above the threshold in polarity A
let ir = $inom_a * (1 + $flip_a + 1e-3 / $taps_v)
set ir_v = "$&ir"
alterparam pol = 0
alterparam iramp = $ir_v
reset
tran 1n 5.1u 0 5n
let t = time
let clkx = v(clk) - $vdd_v / 2
let mclk = (t gt 4.4u) * (clkx gt 0)
let ta = vecmin(t + 1 * (1 - mclk))
let tb = vecmax(t * (t lt ta))
let ya = mean(clkx * (t eq ta)) / mean(t eq ta)
let yb = mean(clkx * (t eq tb)) / mean(t eq tb)
let tstrobe = tb - yb * (ta - tb) / (ya - yb)
let outx = v(out) - $vdd_v / 2
let before = mean(outx * (t gt 4.0u) * (t lt 4.4u)) / mean((t gt 4.0u) * (t lt 4.4u))
let mout = (t gt tstrobe) * (outx gt 0)
let ta = vecmin(t + 1 * (1 - mout))
let tb = vecmax(t * (t lt ta))
let ya = mean(outx * (t eq ta)) / mean(t eq ta)
let yb = mean(outx * (t eq tb)) / mean(t eq tb)
let tout = tb - yb * (ta - tb) / (ya - yb)
if before gt 0
  set failed = 1
end
if ta gt 5u
  set failed = 1
end
let delay = tout - tstrobe
set delay_v = "$&delay"

* print the figures
if $failed eq 1
  echo "Error: cmp_pol: a measurement was not made (no bracket, no strobe, no full-swing decision or a tap error over 5 mV)"
  quit 1
end
let pol_diff_mv = ($taps_a - $taps_b) * 1e3
let sample_split_mv = (($taps_a + $taps_b) - ($thr_a + $thr_b)) / 2 * 1e3
let cmp_offset_mv = ($thr_a + $thr_b) / 2 * 1e3
let cmp_pol_diff_mv = ($thr_a - $thr_b) * 1e3
let ref_err_a_mv = $ref_err_a * 1e3
let ref_err_b_mv = $ref_err_b * 1e3
let ramp_err_a_mv = $ramp_err_a * 1e3
let ramp_err_b_mv = $ramp_err_b * 1e3
let vs_mv = $vs_v * 1e3
let tap_ratio = $taps_v / $vs_v
let cmp_delay_ns = $delay_v * 1e9
echo "pol_diff_mv = $&pol_diff_mv"
echo "sample_split_mv = $&sample_split_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_pol_diff_mv = $&cmp_pol_diff_mv"
echo "ref_err_a_mv = $&ref_err_a_mv"
echo "ref_err_b_mv = $&ref_err_b_mv"
echo "ramp_err_a_mv = $&ramp_err_a_mv"
echo "ramp_err_b_mv = $&ramp_err_b_mv"
echo "vs_mv = $&vs_mv"
echo "tap_ratio = $&tap_ratio"
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc
.end
