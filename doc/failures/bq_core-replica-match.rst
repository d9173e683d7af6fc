bq_core: replica to stage 1 gm match
====================================

A 12-sample mismatch run of the replica bench at tt gave a sigma of 1.0 % for
the ratio of the replica's gm to stage 1's, against an aim of 0.5 %. The tail
sinks (nfet_01v8, 3/12 um) and the PMOS mirror loads (pfet_01v8_lvt, 2/12 um)
dominate. The tails cannot run at a lower gm/Id because they have only 0.26 V
at ss_cold.

Halving the sigma needs about four times the tail and load area. That also
multiplies the capacitance on the tail bias line and on the mirror nodes, and
the bias already needs about 1 us to settle after a full-scale code step (the
replica current is 1.5 % short 1 us after a step from code 0 to code 31).
This is not fixed. The sizes are a compromise between the two.

With the later core (1/12 loads, 2.5/20 pairs) the same 20-sample run gives
1.32 %. The smaller loads cost more in matching than the larger pairs gained.

Restored core
-------------

The replica is now chopped at mid-window, so its own pair and mirror errors
integrate to nearly zero (over 20 samples at tt the replica's offset has a
sigma of 1.67 mV in either chop state and 0.29 mV after chopping,
replica_dc). What remains between the replica and stage 1 is stage 1's own
mirror ratio and pair errors and the tails. The rows replica_match,
stage2_match and stage2m_match hold the sigmas of these ratios to the 0.5%
that the f0 budget gives them. Each attempt is a 20-sample run at tt of
replica_dc and core_gm:

================================================= ======= ========== ==========
core                                              replica stage 2 X+ stage 2 X-
================================================= ======= ========== ==========
one pair per stage, 1/12 loads (first build)      1.32%   not run    not run
quad, 8/20 mirror, direct stage 2 outputs         0.47%   0.34%      0.33%
quad, 1/12 mirror, 2.5/20 tails, mirrored outputs 1.03%   1.12%      1.41%
the same with 10/5 PMOS load cascodes             0.541%  0.556%     0.509%
================================================= ======= ========== ==========

The second attempt met the rows in its block benches, but its stage 2
outputs carry common-mode noise to LP and its large mirror puts a pole near
the filter band. An earlier cut of it (three 3/19 mirror devices in series)
gave 414 uVrms of noise, Q 1.29 and both codes at 31 in the whole circuit at
tt (see the notes on the mirror pole and on the stage 2 outputs). The 8/20
version was not run in the whole circuit, and neither was kept.

The fourth attempt lengthens the PMOS load cascodes from 2/1 to 10/5. The
1/12 mirror and the 0.5/6 copies sit near triode, so their currents follow
the cascodes' thresholds, and a run that moved each device's threshold by
its kit sigma in turn showed the 2/1 cascodes as the largest terms (about
0.5% each). What remains is the tails (about 0.19% each), the mirror (about
0.28% each) and the stage 2 copies. Larger tails slow the IB line, a larger
mirror pulls its pole toward f0, and the copies must stay small for theirs,
so the three rows stay listed in signoff/pending with these figures. In the
sign-off run the calibrated f0 over the 20 samples at tt lies between 99.34
and 101.88 kHz (sigma 0.70%).

With the core drawn and extracted (capacitance only), the same 20 samples
give 0.567% for the replica, 0.487% for stage 2's X+ and 0.478% for X-
(``signoff run signoff/biquad.toml``). The two stage 2 rows now pass, by a
margin that lies inside the spread of a 20-sample sigma, and the replica's
row stays listed in signoff/pending.

The DAC's unit then moved to IBIAS/39 (see the note on the trim range at
ss_cold), which renumbered the DAC's devices, so the same 20 seeds draw new
samples. On that draw the replica gives 0.409%, stage 2's X+ 0.639% and X-
0.511%. The replica's row now passes and the two stage 2 rows are listed in
signoff/pending. Two draws of 20 samples put all three sigmas between 0.41%
and 0.64%, so the three ratios sit at the budget's 0.5% rather than inside
it, and a larger sample would be needed to say which side of it each lies.

Sixty samples and the tails
---------------------------

The match rows now read a DC bench of their own (core_match, code 16, about
a second a sample), so that they can be judged on 60 samples. The X- row was
replaced by one on X- over X+, because X- feeds only C2 and R2 and sets the
LP gain near f0, not f0. With the core extracted, 60 samples at tt give
0.487% for the replica, 0.633% for stage 2's X+ and 0.381% for X- over X+
(core_match). X+ lags by 4.2 degrees at 100 kHz.

Stage 2's loads and copies were then drawn at stage 1's load size (1/12 lvt,
four times the area of 0.5/6), DRC and LVS clean at the same core area. On a
draw that the renumbered devices reshuffled, the X+ sigma read 0.604%, but
X+ lagged by 8.7 degrees at 100 kHz, and the whole circuit's Q rose from
0.947 to 1.021 at ss_hot and from 0.900 to 0.965 at ss_cold (cal_ac, core
extracted), against 0.95. NMOS sinks at 2/4 instead of 1/2 on top of that
read 0.664% on another reshuffled draw. Neither was kept.

A 1 mV threshold step on one device at a time (extracted core with the 1/12
copies, tt, code 16) shows where the ratio of stage 2's X+ gm to stage 1's
comes from:

=========================================== ============ ========
device                                      size (um)    %/mV
=========================================== ============ ========
each pair tail (MT1A to MT2B)               2.5/20       0.40
each PMOS cascode on the X+ path            10/5         0.11
each stage 2 load or copy on the X+ path    1/12         0.052
each stage 1 mirror load                    1/12         0.046
each NMOS sink (MKKB, MKHP)                 1/2          0.025
each input pair device                      1.25/20      0.002 to 0.004
=========================================== ============ ========

The four tails carry most of the variance of both ratios, because each
tail's current sets its quad's gm and the chop does not reach it. Halving
the tail term needs four times the tail area, which multiplies the load on
the IB line, whose settling within the reset cycle already limits the
calibration. The X+ row therefore stays listed in signoff/pending.
