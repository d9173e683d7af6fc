bq_core replica trim and pole pair
.include header.spice
.include cells.spice

* control drivers, from their schematic
* The drivers are bench parts, not listed as cells, so that the row waits on
* bq_core's layout alone.
.include build/netlist/bq_drv.spice
.param vcm=0.9 vs=0.022

* supply
vsup vdd 0 {vdd}

* tail current into IB, PTAT, set in uA at 27 C by vtrim
* The search alters vtrim between transients in one process, which keeps the mismatch draw.
vtrim trim_ua 0 0.5
bib vdd ib i=v(trim_ua)*1u*(temper+273.15)/300.15
rib vdd ib 100meg

* VCM through 1 kOhm, input at VCM with AC 1 through 1 kOhm
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
vin vin_source 0 dc {vcm} ac 1
rin vin_source vin 1k

* step and reset level through 10 kOhm, as the ladder feeds them
* Two chopped trials of 4 us start at 2 us, polarity A and then B, each with a
* 1 us reset, a 2 us window and a 1 us hold. Each waits in its second half's
* chop state, as the SAR holds it.
vt1 t1_source 0 dc {vcm} pwl(0 {vcm} 3u {vcm} 3.001u {vcm-vs} 5u {vcm-vs} 5.001u {vcm} 7u {vcm} 7.001u {vcm-vs}
+ 9u {vcm-vs} 9.001u {vcm})
rt1 t1_source t1 10k
vt2 t2_source 0 {vcm-1.257*vs}
rt2 t2_source t2 10k

* control levels into kit-transistor drivers
* Each dc value is the level after calibration, which the AC's operating
* point takes. The transient starts from the waveform's value at 0.
vren ren 0 dc 0 pwl(0 {vdd} 10u {vdd})
vrst rstl 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
vstep stepl 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0)
vchop chopl 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0
+ 8u 0 8.001u {vdd})
vpol poll 0 dc 0 pwl(0 0 6u 0 6.001u {vdd})
vswap swapl 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0
+ 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
xdren vdd 0 ren rep_en rep_en_b bq_drv
xdrst vdd 0 rstl rst rst_b bq_drv
xdstep vdd 0 stepl step step_b bq_drv
xdchop vdd 0 chopl chop chop_b bq_drv
xdpol vdd 0 poll pol pol_b bq_drv
xdswap vdd 0 swapl swap swap_b bq_drv

* core and replica ramp capacitor
xcore vdd 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8

* filter parts as at the top level, live through the trim as in calibration
* LP is held at VCM in place of C2 and R2, because the X- output is outside
* the HP-BP loop. C2 and R2 moved f0 by under 1 Hz at tt.
xc1 hp vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 bp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr1 hp vcm 0 sky130_fd_pr__res_high_po_0p35 l=193
vlp lp 0 {vcm}

.control
set num_threads=1
save v(ramp) v(t1) v(t2) v(vcm) v(bp) v(vin)

* try both ends of the range, then halve it 12 times
set target = 1.257
set low = 0.25
set high = 0.8
set bracketed = 1
set trial = 0
repeat 14
  if $trial = 0
    set current = $low
  end
  if $trial = 1
    set current = $high
  end
  if $trial > 1
    let middle = ($low + $high)/2
    set current = "$&middle"
  end

  * run one chopped trial in each polarity
  alter vtrim dc = $current
  tran 5n 10u
  meas tran ramp_a find v(ramp) at=5.5u
  meas tran ramp_b find v(ramp) at=9.5u
  meas tran reset_a find v(t2) at=2.9u
  meas tran reset_b find v(vcm) at=6.9u
  meas tran step_low find v(t1) at=4.9u
  meas tran step_high find v(vcm) at=4.9u
  let gain = ((ramp_a - reset_a) - (ramp_b - reset_b))/2/(step_high - step_low)
  echo trial $trial ib_ua $current ramp_gain $&gain

  * keep the half that holds the target
  if $trial = 0
    echo RESULT gain_low $&gain
    if gain >= $target
      set bracketed = 0
    end
  end
  if $trial = 1
    echo RESULT gain_high $&gain
    if gain <= $target
      set bracketed = 0
    end
  end
  if $trial > 1
    if gain < $target
      set low = $current
    else
      set high = $current
    end
  end
  echo RESULT ib_ua $current
  echo RESULT ramp_gain $&gain

  * Drop each trial's plot, so a missed measure fails instead of keeping the
  * last trial's value.
  destroy all

  if $bracketed = 0
    break
  end
  let next = $trial + 1
  set trial = "$&next"
end
echo RESULT bracketed $bracketed
echo RESULT trials $trial

* write BP's response at the trimmed current, replica off
if $bracketed = 1
  ac dec 40 100 2meg
  let bp_gain = v(bp)/v(vin)
  wrdata ac.txt real(bp_gain) imag(bp_gain)
end
.endc
.end
