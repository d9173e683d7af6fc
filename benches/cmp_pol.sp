bq_cmp threshold in both calibration polarities, with bq_ladder
.param vdd=1.8
.param pol=0 dstart=0 iramp=70n refinit=0.862

* feed VDD and VCM
vvdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 1k

* drive the controls through bq_drv
ven en_in 0 {vdd}
xen vdd 0 en_in en en_b bq_drv
vpol pol_in 0 {pol*vdd}
xpol vdd 0 pol_in pol_t pol_b bq_drv
vsmp smp_in 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
xsmp vdd 0 smp_in smp smp_b bq_drv
* hold T1 on its tap so that the op reads Vs
vstep step_in 0 {vdd}
xstep vdd 0 step_in step step_b bq_drv
* The first strobe stands for the previous trial and leaves OUT opposite to the decision under test.
vclk clk_in 0 pwl(0 0 0.1u 0 0.102u {vdd} 1u {vdd} 1.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
xclk vdd 0 clk_in clk clk_b bq_drv
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

* place the ladder, Cref and Crep
* Cref and Crep are the same MIM so that the comparator's common-mode kickback cancels.
xlad vdd 0 vcm t1 t2 ref en en_b pol_t pol_b smp smp_b step step_b bq_ladder
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* stand in for the replica
* A constant current charges Crep; the reset switch holds RAMP at T2 (A) or VCM (B) plus dstart.
irep 0 ramp {iramp*(1-2*pol)}
blvl lvl 0 v = ({1-pol})*v(t2) + ({pol})*v(vcm) + ({dstart})
srst ramp lvl rst 0 swrst
.model swrst sw vt={vdd/2} vh=0.1 ron=10k roff=1e12

xdut vdd 0 ramp ref clk out bq_cmp

* start REF a few mV beyond the other polarity's level
.ic v(ref)={refinit}

* tighten reltol, because the default moves the threshold by tens of microvolts
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ramp) v(ref) v(clk) v(out) v(vcm) v(t1) v(t2)

* read the ladder taps
op
let vs = v(vcm) - v(t1)
let ratio = (v(vcm) - v(t2)) / vs
let vddv = v(vdd)
set vdd_v = "$&vddv"
set vs_v = "$&vs"
set ratio_v = "$&ratio"

* set the ramp to 1.257 Vs in 2 us on 5 pF
let ir = 1.2571 * vs * 5e-12 / 2e-6
set ir_v = "$&ir"
alterparam iramp = $ir_v
destroy all

set failed = 0
set pol_v = 0
repeat 2
  * select the polarity
  * A samples REF from VCM and ramps up from T2, B samples REF from T2 and ramps down from VCM.
  if $pol_v eq 0
    alterparam pol = 0
    alterparam refinit = 0.862
  else
    alterparam pol = 1
    alterparam refinit = 0.905
  end
  set lo = -8e-3
  set hi = 8e-3
  set vd_lo = 0
  set vd_hi = 0
  set step = 0
  * search the start level, both ends first, then 16 halvings
  repeat 18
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
    alterparam dstart = $mid_v
    reset
    tran 1n 5.1u 0 5n
    let t = time
    let clkx = v(clk) - $vdd_v / 2
    let mclk = (t gt 3.9u) * (clkx gt 0)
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
    if tstrobe gt 4.1u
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
    echo "polarity $pol_v step $step: start $mid_v V, input $&vd V at the strobe, OUT $&vout V"
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let thr = ($vd_lo + $vd_hi) / 2
  if $pol_v eq 0
    set thr_a = "$&thr"
  else
    set thr_b = "$&thr"
    set flip_b = $lo
  end
  set pol_v = 1
end

* time a 0-to-1 decision 1 mV above the threshold in polarity B
let mid = $flip_b + 1e-3
set mid_v = "$&mid"
alterparam dstart = $mid_v
reset
tran 1n 5.1u 0 5n
let t = time
let clkx = v(clk) - $vdd_v / 2
let mclk = (t gt 3.9u) * (clkx gt 0)
let ta = vecmin(t + 1 * (1 - mclk))
let tb = vecmax(t * (t lt ta))
let ya = mean(clkx * (t eq ta)) / mean(t eq ta)
let yb = mean(clkx * (t eq tb)) / mean(t eq tb)
let tstrobe = tb - yb * (ta - tb) / (ya - yb)
let outx = v(out) - $vdd_v / 2
let before = mean(outx * (t gt 3.5u) * (t lt 3.9u)) / mean((t gt 3.5u) * (t lt 3.9u))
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
  echo "Error: cmp_pol: a measurement was not made (no bracket, no strobe or no full-swing decision)"
  quit 1
end
let pol_diff_mv = ($thr_a - $thr_b) * 1e3
let cmp_offset_mv = ($thr_a + $thr_b) / 2 * 1e3
let vs_mv = $vs_v * 1e3
let cmp_delay_ns = $delay_v * 1e9
echo "pol_diff_mv = $&pol_diff_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "vs_mv = $&vs_mv"
echo "tap_ratio = $ratio_v"
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc
.end
