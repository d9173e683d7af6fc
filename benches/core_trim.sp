bq_core replica trim and pole pair
.include header.spice
.include cells.spice

* control drivers, reference ladder and comparator, from their schematics
* These blocks are bench parts, not listed as cells, so that the row waits on
* bq_core's layout alone.
.include build/netlist/bq_drv.spice
.include build/netlist/bq_ladder.spice
.include build/netlist/bq_cmp.spice
.param vcm=0.9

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

* control levels, switched on the clock edges as the SAR switches them
* Two trials of 4 us start at 2 us, the last of polarity A and then the
* first of B: reset and reference sample 1 us, window 2 us with the chop at
* its middle, then the strobe half a period after the window. The replica
* waits in its second half's chop state, and the strobe from 1.5 us to 2 us
* is the previous trial's, whose end kicks the reference while it is sampled.
* Each dc value is the level after calibration, which the AC's operating
* point takes (replica, ladder and comparator off).
vren ren 0 dc 0 pwl(0 {vdd} 10u {vdd})
vrst rstl 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
vstep stepl 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0)
vchop chopl 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0
+ 8u 0 8.001u {vdd})
vpol poll 0 dc 0 pwl(0 0 6u 0 6.001u {vdd})
vswap swapl 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0
+ 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
vcmp cmpl 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0
+ 9.5u 0 9.501u {vdd})
xdren vdd 0 ren rep_en rep_en_b bq_drv
xdrst vdd 0 rstl rst rst_b bq_drv
xdstep vdd 0 stepl step step_b bq_drv
xdchop vdd 0 chopl chop chop_b bq_drv
xdpol vdd 0 poll pol pol_b bq_drv
xdswap vdd 0 swapl swap swap_b bq_drv
xdcmp vdd 0 cmpl cmp_clk cmp_clk_b bq_drv

* core, replica ramp, ladder taps with the sampled reference, comparator
xcore vdd 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
xladder vdd 0 vcm t1 t2 ref rep_en rep_en_b pol pol_b rst rst_b step step_b bq_ladder
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
xcmp vdd 0 ramp ref cmp_clk cmp_out bq_cmp

* filter parts as at the top level, live through the trim as in calibration
* LP is held at VCM in place of C2 and R2, because the X- output is outside
* the HP-BP loop. C2 and R2 moved f0 by under 1 Hz at tt.
xc1 hp vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 bp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr1 hp vcm 0 sky130_fd_pr__res_high_po_0p69 l=394
vlp lp 0 {vcm}

.control
set num_threads=1
save v(ramp) v(ref) v(t1) v(vcm) v(bp) v(vin)

* The ramp is read against REF at each strobe, and the current is bisected
* on the mean of the two polarities' misses. A bisection on the comparator's
* decision would need a search in each polarity, twice the transients, and
* with nominal devices the comparator adds no offset that the two
* polarities' mean would not cancel. Its load, its kickback and the
* reference's sample error are all in these two readings.

* try both ends of the range, then halve it 12 times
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

  * run the two trials
  alter vtrim dc = $current
  tran 5n 10u
  meas tran ramp_a find v(ramp) at=5.49u
  meas tran ramp_b find v(ramp) at=9.49u
  meas tran ref_a find v(ref) at=5.49u
  meas tran ref_b find v(ref) at=9.49u
  meas tran start_a find v(ramp) at=2.99u
  meas tran start_b find v(ramp) at=6.99u
  meas tran step_low find v(t1) at=4.9u
  meas tran step_high find v(vcm) at=4.9u

  * Each miss is positive when the ramp has passed REF, as the comparator's
  * decision reads it: above REF in polarity A, below it in B.
  let miss_a = ramp_a - ref_a
  let miss_b = ref_b - ramp_b
  let miss = (miss_a + miss_b)/2
  let gain = ((ramp_a - start_a) - (ramp_b - start_b))/2/(step_high - step_low)
  let step = step_high - step_low
  echo trial $trial ib_ua $current miss_a $&miss_a miss_b $&miss_b ramp_gain $&gain

  * keep the half that holds the crossing
  if $trial = 0
    echo RESULT miss_low $&miss
    if miss >= 0
      set bracketed = 0
    end
  end
  if $trial = 1
    echo RESULT miss_high $&miss
    if miss <= 0
      set bracketed = 0
    end
  end
  if $trial > 1
    if miss < 0
      set low = $current
    else
      set high = $current
    end
  end
  echo RESULT ib_ua $current
  echo RESULT miss $&miss
  echo RESULT miss_a $&miss_a
  echo RESULT miss_b $&miss_b
  echo RESULT ramp_gain $&gain
  echo RESULT step $&step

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

* write BP's response at the trimmed current, replica, ladder and comparator off
if $bracketed = 1
  ac dec 40 100 2meg
  let bp_gain = v(bp)/v(vin)
  wrdata ac.txt real(bp_gain) imag(bp_gain)
end
.endc
.end
