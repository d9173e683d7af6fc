* model parameters from bq_core, bq_dac and the kit's passives
.param ibias=1
.include header.spice
.include cells.spice
.param code=16 half=1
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

* follower bias pin held near its diode voltage
vfsf ifsf 0 {vdd-0.9}

xdac vdd 0 ibias iout ifsf d0 d1 d2 d3 d4 half d0_b d1_b d2_b d3_b d4_b half_b bq_dac
vidac iout ib 0

* core nodes held at VCM, replica off
vvcm vcm 0 {vcm}
vhp hp 0 dc {vcm} ac 0
vbp bp 0 dc {vcm} ac 0
vlp lp 0 dc {vcm} ac 0
vramp ramp 0 dc {vcm} ac 0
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
xcore vdd 0 vcm hp bp lp ib ramp t1 t2 rep_en rep_en_b pol pol_b swap swap_b chop chop_b step step_b rst rst_b bq_core

* comparator on the ramp, in reset as during the window
vref ref 0 {vcm}
vcmp_clk cmp_clk 0 0
xcmp vdd 0 ramp ref cmp_clk cmp_out bq_cmp

* the kit's passives at the top level's sizes, each on its own source
vc1 c1 0 dc 0 ac 1
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vc2 c2 0 dc 0 ac 1
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=60
vc3 c3 0 dc 0 ac 1
xc3 c3 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vcrep crep 0 dc 0 ac 1
xcrep crep 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=46.8
vr1 r1 0 dc 0.01
xr1 r1 0 0 sky130_fd_pr__res_high_po_0p69 l=394
vr2 r2 0 dc 0.01
xr2 r2 0 0 sky130_fd_pr__res_high_po_0p35 l=1465

.control
set num_threads=1
echo "* block runs for the model" > blocks.txt
let omega = 2*pi*100k

* every code with the half cell on, then three codes with it off, the
* last state being mid-scale for the curves below
* The code pins are set by alter, so the circuit is read once.
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 0 15 31 16
compose halves values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1
let supply = @vsup[dc]
let state = vector(4)
let k = 0
repeat 36
  let code_now = codes[k]
  let half_now = halves[k]
  let levels = vector(6)
  let rest = code_now
  let index = 0
  repeat 5
    let levels[index] = supply*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    let index = index + 1
  end
  let levels[5] = supply*half_now
  let index = 0
  foreach pin vd0 vd1 vd2 vd3 vd4 vh
    let level = levels[index]
    let level_b = supply - level
    alter $pin dc = $&level
    alter {$pin}b dc = $&level_b
    let index = index + 1
  end
  if k < 35
    op
    let state[0] = i(vidac)
    destroy all
    alter vhp ac = 1
    ac lin 1 1 1
    let state[1] = real(-i(vbp))
    destroy all
    alter vhp ac = 0
    alter vbp ac = 1
    ac lin 1 1 1
    let state[2] = real(i(vhp))
    let state[3] = real(-i(vlp))
    destroy all
    alter vbp ac = 0
    let idac = state[0]
    let gm1 = state[1]
    let gm2 = state[2]
    let gm2m = state[3]
    echo "STATE $&code_now $&half_now $&idac $&gm1 $&gm2 $&gm2m" >> blocks.txt
  end
  let k = k + 1
end

* large-signal curves at mid-scale, 100 mV either side
dc vhp 0.8 1.0 20m
wrdata swing1.txt -i(vbp)
destroy all
dc vbp 0.8 1.0 20m
wrdata swing2.txt i(vhp)
destroy all

* output conductance and node capacitance at mid-scale, one node at a time,
* the ramp with the comparator's input on it
foreach node hp bp lp ramp
  alter v$node ac=1
  ac lin 1 100k 100k
  let y = -i(v$node)
  let g = real(y)
  let c = imag(y)/omega
  echo "NODE $node $&g $&c" >> blocks.txt
  if $node eq 'hp'
    let gm_re = real(-i(vbp))
    let gm_im = imag(-i(vbp))
    echo "GAIN gm1 $&gm_re $&gm_im" >> blocks.txt
  end
  if $node eq 'bp'
    let gm_re = real(i(vhp))
    let gm_im = imag(i(vhp))
    echo "GAIN gm2 $&gm_re $&gm_im" >> blocks.txt
    let gm_re = real(-i(vlp))
    let gm_im = imag(-i(vlp))
    echo "GAIN gm2m $&gm_re $&gm_im" >> blocks.txt
  end
  destroy all
  alter v$node ac=0
end

* the passives
ac lin 1 100k 100k
foreach node c1 c2 c3 crep
  let c = imag(-i(v$node))/omega
  echo "CAP $node $&c" >> blocks.txt
end
destroy all
op
let rr1 = -0.01/i(vr1)
let rr2 = -0.01/i(vr2)
echo "RES r1 $&rr1" >> blocks.txt
echo "RES r2 $&rr2" >> blocks.txt
.endc
.end
