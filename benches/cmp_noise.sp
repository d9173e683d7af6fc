bq_cmp input-referred noise from the decision S-curve, with bq_ladder
.param pol=0 nlevel=9 nper=150 dvstep=0.15m latch=1
.param period=1u ts=0.2n tw=892n

* The noise window opens at tw, 1 ns before the clock reaches the comparator,
* and closes 7 ns after it at 900 ns, a point of the 50 ns output grid, where
* the post script reads the check node.

* One noise slot: a fresh gaussian value each period, let through for one step ts.
.subckt noise_slot p n sig k=0
vrand rand 0 dc 0 trrandom(2 {period} 0 1 0)
vgate gate 0 pulse(0 1 {tw+k*ts} 1p 1p {ts-1p} {period})
bnoise p n i = v(sig) * v(rand) * v(gate)
.ends

.subckt noise_slots8 p n sig k0=0
x0 p n sig noise_slot k={k0}
x1 p n sig noise_slot k={k0+1}
x2 p n sig noise_slot k={k0+2}
x3 p n sig noise_slot k={k0+3}
x4 p n sig noise_slot k={k0+4}
x5 p n sig noise_slot k={k0+5}
x6 p n sig noise_slot k={k0+6}
x7 p n sig noise_slot k={k0+7}
.ends

* White noise of step ts from tw to tw + 40 ts in every period, zero elsewhere.
* A plain trrandom source forces a breakpoint every ts for the whole period and
* costs about 2 s a strobe, but the comparator only hears noise while it decides.
.subckt noise_burst p n sig
xa p n sig noise_slots8 k0=0
xb p n sig noise_slots8 k0=8
xc p n sig noise_slots8 k0=16
xd p n sig noise_slots8 k0=24
xe p n sig noise_slots8 k0=32
.ends

* feed VDD and VCM
vvdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 1k

* hold the ladder controls: enabled, sampling, polarity from pol
ven en 0 {vdd}
venb en_b 0 0
vpol pol_t 0 {pol*vdd}
vpolb pol_b 0 {(1-pol)*vdd}
vsmp smp 0 {vdd}
vsmpb smp_b 0 0
vstep step 0 0
vstepb step_b 0 {vdd}

* place the ladder, Cref and Crep
* REF follows the polarity's tap (VCM in A, T2 in B) through the sampling switch.
xlad vdd 0 vcm t1 t2 ref en en_b pol_t pol_b smp smp_b step step_b bq_ladder
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrep ramp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* step the input difference every nper strobes
* RAMP settles through 2 kOhm (10 ns on Crep), so the 20 mV kickback of one
* decision is gone long before the next strobe.
blev lev 0 v = min(floor(time / (nper * period)), nlevel - 1)
blvl lvl 0 v = (1 - pol) * v(vcm) + pol * v(t2) + dvstep * (v(lev) - (nlevel - 1) / 2)
vac lvl ramp_in dc 0 ac 1
rin ramp_in ramp 2k

* strobe at 1 MHz through bq_drv
* vclkh lifts the clock for the .noise bias and is 0 in the transient.
vclk clk_p 0 pulse(0 {vdd} {tw-2n} 5n 5n {period/2-5n} {period})
vclkh clk_in clk_p dc 0
rclk clk_in clk_s 100
xclk vdd 0 clk_s clk clk_b bq_drv

xdut vdd 0 ramp ref clk out bq_cmp

* hold the pair and latch nodes for .noise, open in the transient
vhxp hxp 0 {vdd}
rhxp xdut.xp hxp 1e12
vhxn hxn 0 {vdd}
rhxn xdut.xn hxn 1e12
vhdp hdp 0 0
rhdp xdut.dp hdp 1e12
vhdn hdn 0 0
rhdn xdut.dn hdn 1e12
vhtail htail 0 0
rhtail xdut.tail htail 1e12

* inject drain noise across the pair and the NMOS latch pair
* Each source is on while its device's Vgs exceeds the threshold at the bias,
* and falls off below it as a subthreshold density would (n = 1.35).
vsig1 sig1_on 0 0
vsig2 sig2_on 0 0
vsig4 sig4_on 0 0
vsig5 sig5_on 0 0
vvth1 vth1 0 0.5
vvth2 vth2 0 0.5
vvth4 vth4 0 0.5
vvth5 vth5 0 0.5
bsig1 sig1 0 v = v(sig1_on) * sqrt(0.5 * (1 + tanh((v(ramp) - v(xdut.tail) - v(vth1)) / (2 * 1.35 * 8.617e-5 * (temper + 273.15)))))
bsig2 sig2 0 v = v(sig2_on) * sqrt(0.5 * (1 + tanh((v(ref) - v(xdut.tail) - v(vth2)) / (2 * 1.35 * 8.617e-5 * (temper + 273.15)))))
bsig4 sig4 0 v = latch * v(sig4_on) * sqrt(0.5 * (1 + tanh((v(xdut.xn) - v(xdut.dp) - v(vth4)) / (2 * 1.35 * 8.617e-5 * (temper + 273.15)))))
bsig5 sig5 0 v = latch * v(sig5_on) * sqrt(0.5 * (1 + tanh((v(xdut.xp) - v(xdut.dn) - v(vth5)) / (2 * 1.35 * 8.617e-5 * (temper + 273.15)))))
xn1 xdut.dp xdut.tail sig1 noise_burst
xn2 xdut.dn xdut.tail sig2 noise_burst
xn4 xdut.xp xdut.dp sig4 noise_burst
xn5 xdut.xn xdut.dn sig5 noise_burst

* check the injected density on a known case
* A current of density 4kT/R into R and C gives kT/C across them, so the
* same burst sized from 4kT/R must read kT/C at the end of each window.
bsigc sigc 0 v = sqrt(4 * 1.380649e-23 * (temper + 273.15) / 1k / (2 * ts))
xnc chk 0 sigc noise_burst
rchk chk 0 1k
cchk chk 0 1p
bktc ktc 0 v = 1.380649e-23 * (temper + 273.15) / 1p

* read parameters in the control block
vts tsn 0 {ts}
vstop stopn 0 {nlevel * nper * period + period / 2}

.control
set num_threads=1

* read the step and run length
op
let vddv = v(vdd)
let tsv = v(tsn)
let stopv = v(stopn)
let fhi = 1 / (2 * tsv)
let flo = fhi / 1e6
set vdd_v = "$&vddv"
set ts_v = "$&tsv"
set stop_v = "$&stopv"
set fhi_v = "$&fhi"
set flo_v = "$&flo"

* bias as while integrating
* The tail is on and XP and XN are held at VDD, so the pair and the NMOS latch conduct.
alter vclkh dc = $vdd_v
alter rhxp = 1
alter rhxn = 1
op
let vdp = v(xdut.dp)
let vdn = v(xdut.dn)
let vtail = v(xdut.tail)
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let id1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let vth1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth]
let vth2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vth]
let vth4 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vth]
let vth5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vth]
set gm1_v = "$&gm1"
echo "integration bias: DP $&vdp V, DN $&vdn V, TAIL $&vtail V, M1 at $&id1 A with gm $&gm1 S"
alter vvth1 dc = $&vth1
alter vvth2 dc = $&vth2
alter vvth4 dc = $&vth4
alter vvth5 dc = $&vth5

* hold every pair and latch node
* Each device's drain noise then flows whole into the 1 Ohm holds at its terminals.
alter vhdp dc = $&vdp
alter vhdn dc = $&vdn
alter vhtail dc = $&vtail
alter rhdp = 1
alter rhdn = 1
alter rhtail = 1

* list the drain noise of M1 and M4 on the DP side
* The .noise band ends at 1/(2 ts), the band of the injected source, so a
* device's power over it divided by its width is the density to inject.
* .noise runs on the default sparse solver, because KLU breaks it.
noise v(xdut.dp,hdp) vac dec 10 $flo_v $fhi_v 1
setplot previous
let band = frequency[length(frequency) - 1] - frequency[0]
set band_v = "$&band"
setplot next
let s1 = "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8"^2 / $band_v
let s4 = "onoise_total.m.xdut.xm4.msky130_fd_pr__nfet_01v8"^2 / $band_v
let f1 = "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf"^2 / $band_v
set s1_v = "$&s1"
set s4_v = "$&s4"
set f1_v = "$&f1"

* list M2 and M5 on the DN side
noise v(xdut.dn,hdn) vac dec 10 $flo_v $fhi_v 1
let s2 = "onoise_total.m.xdut.xm2.msky130_fd_pr__nfet_01v8"^2 / $band_v
let s5 = "onoise_total.m.xdut.xm5.msky130_fd_pr__nfet_01v8"^2 / $band_v
let f2 = "onoise_total.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf"^2 / $band_v
set s2_v = "$&s2"
set s5_v = "$&s5"
set f2_v = "$&f2"

* size the sources
* A white source of rms sigma held for steps of ts has a one-sided density of 2 sigma^2 ts.
let sig1 = sqrt($s1_v / (2 * $ts_v))
let sig2 = sqrt($s2_v / (2 * $ts_v))
let sig4 = sqrt($s4_v / (2 * $ts_v))
let sig5 = sqrt($s5_v / (2 * $ts_v))
let share = 100 * ($f1_v + $f2_v) / ($s1_v + $s2_v)
let flicker = 1e3 * sqrt(($f1_v + $f2_v) * $band_v) / $gm1_v
echo "drain noise density, A^2/Hz over $band_v Hz: M1 $s1_v, M2 $s2_v, M4 $s4_v, M5 $s5_v"
echo "injected sigma, A at step $ts_v s: M1 $&sig1, M2 $&sig2, M4 $&sig4, M5 $&sig5"
echo "flicker share of the pair's injected density: $&share %"
echo "pair flicker over the band, input-referred (.noise estimate, white in the S-curve): $&flicker mV rms"

* open the holds and strobe
alter rhxp = 1e12
alter rhxn = 1e12
alter rhdp = 1e12
alter rhdn = 1e12
alter rhtail = 1e12
alter vclkh dc = 0
alter vsig1 dc = $&sig1
alter vsig2 dc = $&sig2
alter vsig4 dc = $&sig4
alter vsig5 dc = $&sig5
save v(clk) v(ramp) v(ref) v(out) v(chk) v(lev) v(ktc)
option interp
tran 50n $stop_v
wrdata strobes.txt v(clk) v(ramp)-v(ref) v(out) v(lev) v(chk) v(ktc)
.endc
.end
