Runs outside CI
===============

These runs are too long or too special for CI. Each is a make target in
``offline/offline.mk`` that runs ``signoff sim`` on a configuration in
``offline/`` and writes into ``build/offline/``. The configurations include
the sign-off's, so they simulate bq_core extracted from its layout and the
other blocks from their schematics. Each section names its target and the
source of its figures, and failures are recorded as they came.

The block benches at the crossings were run before bq_core was drawn, on
its schematic with wire-load estimates of 2 to 30 fF, and have not been
repeated since. The other records name the revision that made them. The
mismatch runs, the whole circuit at the crossings, the forced codes, the
noise at every corner, the reset in mid-search, the drift after
calibration and the model's IBIAS record were repeated on this revision
(R1 0.69 um wide and 394 um long, R2 1465 um long, Q read from the pole
pair of BP and HP).

Mismatch at tt
--------------

``make mismatch60`` calibrates 60 fixed-seed mismatch samples at tt (seeds 1
to 60, the first 20 being CI's) and reads f0 at the frozen code. The table
is from this revision, core extracted.

============================================ ====================
figure                                       value
============================================ ====================
f0, lowest and highest                       97.77 and 101.1 kHz
f0, mean                                     99.28 kHz
f0, sigma                                    0.62%
polarity A code, range                       8 to 18
polarity B code, range                       9 to 17
largest draw difference of the two processes 0.0090 mV
============================================ ====================

Every sample lies inside the specification's 94 to 106 kHz, and the sigma
is inside the 1% that the f0 budget gives the random terms. The mean sits
0.7% under 100 kHz, as the whole circuit does with nominal devices at tt
(99.11 kHz), because Crep's empirical centring no longer balances the
replica's shortfall once the comparator's tail is held (see the note on the
ramp shortfall). The same run on the schematic core before it was drawn
gave 99.16 to 101.9 kHz, mean 100.4 kHz and sigma 0.61%.

Forced offsets
--------------

``make forced-offset`` copies the netlists with a voltage source in series
with the gates of the replica's devices on one input (``vos_rep``) and with
the comparator's INP device (``vos_cmp``), and calibrates with each sign of
each at ss_hot with IBIAS at 90% and at ff_hot and ff_cold with 110%. The
forced values are three times the offset sigmas that ``make offset-sigmas``
measures with the comparator's tail held (0.597 mV for the comparator and
1.70 mV for the replica before chopping, 20 samples at tt): 1.79 and
5.11 mV. The configuration has no layout key, so these runs simulate
bq_core from its schematic, with R1 at 193 um. The make target stops at the
first corner whose rows fail, so the three corners were run with the same
``signoff sim`` command side by side.

======= ===== ======== ========================= ========================= ============== ======
corner  IBIAS vos_cmp  codes, vos_rep -5.11 mV   codes, vos_rep +5.11 mV   f0 (kHz)       margin
======= ===== ======== ========================= ========================= ============== ======
ss_hot  90%   -1.79 mV 31, 21                    31, 20                    98.48, 97.93   0
ss_hot  90%   +1.79 mV 22, 31                    23, 31                    98.97, 99.50   0
ff_hot  110%  -1.79 mV 4, 0                      4, 0                      100.80, 100.80 0
ff_hot  110%  +1.79 mV 0, 4                      0, 4                      100.80, 100.80 0
ff_cold 110%  -1.79 mV 5, 0                      5, 0                      99.63, 99.63   0
ff_cold 110%  +1.79 mV 0, 5                      0, 5                      99.63, 99.63   0
======= ===== ======== ========================= ========================= ============== ======

f0 stays within 94 to 106 kHz in every case (97.9 to 100.8 kHz), but one
search reaches a rail in all 12, where 4 of the 12 kept a margin of 1 or
more before the polarity split was removed. The replica's forced offset
moves a code by at most 1. The comparator's offset moves each search by 4
to 5 codes, and the nominal codes at these points leave 1 to 1.5 codes to
the rail. This is listed in ``signoff/pending`` (offset_split), with the
attempts in the note on the offset split.

Comparator noise
----------------

``make cmp-noise`` sizes a seeded trrandom noise current across each input
and latch device from a .noise run of the comparator, strobes it 1350 times
at nine input differences from -0.6 to +0.6 mV, and fits the S-curve. The
injection is checked against kT/C on a 1 kOhm, 1 pF circuit (ratio 1.033).
The input-referred noise is 0.283 mV rms (standard error 0.013 mV) at tt,
against a budget of 0.3 mV. The PMOS latch and precharge devices are not
injected, since they conduct only after the pair has amplified the input.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings that the
specification's ranges allow (``offline/crossings.toml``).

========================== =============== ================ ================================ ==================================
figure                     ss, 0 C, 1.98 V ff, 85 C, 1.62 V ss, 0 C, 1.62 V, res and cap low ff, 85 C, 1.98 V, res and cap high
========================== =============== ================ ================================ ==================================
fsf_stab phase margin      65.5 deg        61.9 deg         60.7 deg                         66.4 deg
cmp_pol threshold A less B -0.016 mV       -0.013 mV        -0.019 mV                        -0.012 mV
cmp_pol step Vs            22.9 mV         22.2 mV          23.1 mV                          22.0 mV
========================== =============== ================ ================================ ==================================

The core and DAC benches run at the same four crossings and also with IBIAS
at 90% and 110% at ss_hot and ff_cold. The columns carry the corner names of
``offline/crossings.toml`` (ss_cold_hv is ss at 0 C and 1.98 V, ff_hot_lv ff
at 85 C and 1.62 V, ss_rc_low and ff_rc_high the passives against the
transistors, and ib90 and ib110 the IBIAS points). Every row of the two benches is met at all eight
points.

================= ========== ========= ========= ========== =========== ============ ============ =============
figure            ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high ss_hot_ib90 ss_hot_ib110 ff_cold_ib90 ff_cold_ib110
================= ========== ========= ========= ========== =========== ============ ============ =============
replica linearity 0.9958     0.9977    0.9958    0.9976     0.9974      0.9976       0.9952       0.9960
DAC span          2.18       2.172     2.169     2.187      2.172       2.17         2.194        2.19
largest step (%)  3.79       3.80      3.78      3.82       3.78        3.78         3.83         3.82
Rout at BP (MOhm) 910        575       811       787        762         629          861          770
Rout at HP (MOhm) 1203       730       1010      1138       922         745          1234         1131
Rout at LP (MOhm) 1215       734       1019      1148       928         749          1246         1142
gm2/gm1 worst (%) 0.14       0.32      0.16      0.14       0.24        0.98         0.25         0.24
================= ========== ========= ========= ========== =========== ============ ============ =============

The last line is the largest departure of stage 2's gm from stage 1's over
all 32 codes. At ss_hot with IBIAS at 110% it reaches 0.98% at the top
codes, which calibration does not reach at that point (the search returns
code 19 there).

The whole circuit was also calibrated at the two supply crossings on this
revision (``signoff sim signoff/biquad.toml cal_ac --corner ff_hot,ss_cold
--at vdd=1.62,1.98``, which ran the IBIAS points of the rows that have them
too):

================ ===== ====== ======== ===== ======
crossing         IBIAS codes  f0 (kHz) Q     margin
================ ===== ====== ======== ===== ======
ff, 85 C, 1.62 V 100%  6, 6   99.91    0.566 6
ff, 85 C, 1.62 V 90%   9, 9   99.00    0.560 9
ff, 85 C, 1.62 V 110%  3, 3   99.63    0.564 3
ss, 0 C, 1.98 V  100%  22, 21 99.04    0.854 9
ss, 0 C, 1.98 V  90%   27, 26 98.89    0.852 4
ss, 0 C, 1.98 V  110%  17, 17 98.68    0.850 14
================ ===== ====== ======== ===== ======

At the passives against the transistors the whole circuit is calibrated in
CI by ``signoff/passives.toml``, at both supplies, because the calibration
lands f0, and Q with it, about 1.5% lower at 1.98 V than at 1.62 V. Of
all the points run, Q is lowest and highest there. The figures are from
``signoff run signoff/passives.toml`` on this revision:

=============================== ====== ======== ===== ======
point                           codes  f0 (kHz) Q     margin
=============================== ====== ======== ===== ======
ss, 0 C, 1.62 V, res, cap low   10, 9  100.18   0.517 9
ss, 0 C, 1.98 V, res, cap low   8, 8   98.72    0.507 8
ff, 85 C, 1.98 V, res, cap high 17, 18 98.89    0.934 13
ff, 85 C, 1.62 V, res, cap high 19, 18 99.04    0.938 12
=============================== ====== ======== ===== ======

``make passives-mismatch`` calibrates 8 mismatch samples (seeds 1 to 8) at
the lowest and the highest of these points (``offline/passives_mismatch.toml``,
this revision). It prints its table and then fails, because one sample
misses:

=============================== =============== =================== =====================
point                           Q               f0 (kHz)            f0 of the pair (kHz)
=============================== =============== =================== =====================
ss, 0 C, 1.98 V, res, cap low   0.501 to 0.515  97.54 to 100.12     99.32 to 101.89
ff, 85 C, 1.62 V, res, cap high 0.936 to 0.955  98.75 to 100.75     99.31 to 101.30
=============================== =============== =================== =====================

Sample 6 at ff, 85 C, 1.62 V gives Q = 0.955, above the specification's
0.95, and the mean of the 8 samples there is 0.945, 0.7% above the nominal
part's 0.938, with f0 of the pair 0.6% higher. Q follows f0 under mismatch
(sigma 0.6 to 0.7% at both points). The margin that the sign-off shows at
these points with nominal devices (1.2 to 1.4%) does not cover three sigma
(see the note on Q at the passives crossing).

Noise at every corner
---------------------

The specification sets the LPO noise at tt only. The noise bench was run at
all five corners on this revision (``signoff sim signoff/biquad.toml noise
--corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0``), core extracted.
Each figure is a .noise estimate at the calibrated code, from 100 Hz to
1 MHz, and the margin is 250 uVrms over the noise, less one.

======= ============= ============== ==============
corner  noise (uVrms) margin (%)     before (uVrms)
======= ============= ============== ==============
tt      238.0         5.0            237.8
ss_cold 215.8         15.8           217.2
ff_hot  280.4         -10.8          277.5
ss_hot  253.7         -1.5           255.3
ff_cold 236.4         5.8            234.1
======= ============= ============== ==============

The last column is from the revision with R1 0.35 um wide and 179.5 um
long and R2 1413 um long, where it was recorded. ff_hot and ss_hot lie
above 250 uVrms, where the specification sets no limit.

Forced codes
------------

``make forced_code CODE=N HALF=H CORNER=C`` holds the SAR's pins at a code
without calibrating (the frozen-code deck alone) and reads f0 and Q as
``cal_ac`` does. The calibrated codes come from ``cal_ac`` at the same
corner (code 6 with the half cell at ff_cold, code 23 with the half cell at
ss_hot). The table is from this revision, core extracted (``signoff sim
offline/forced_code.toml forced_code`` with the codes given by ``--at``).

======= ========== ======== =====
corner  code, half f0 (kHz) Q
======= ========== ======== =====
ff_cold 5, 1       96.72    0.519
ff_cold 6, 1       98.86    0.531
ff_cold 7, 1       100.98   0.543
ss_hot  22, 1      98.24    0.892
ss_hot  23, 1      99.33    0.903
ss_hot  24, 1      100.41   0.914
tt      2, 0       78.88    0.544
tt      16, 0      103.00   0.724
tt      29, 0      121.40   0.866
======= ========== ======== =====

Q stays inside 0.50 to 0.95 with the code one step either side of the
calibrated one at both ends of the range. One code moves f0 by 2.2% at
ff_cold and 1.1% at ss_hot, so the half-unit cell holds the rounding error
of the mean under about 1.1%.

Records on the model
--------------------

These runs use the Verilog-A model (``model/bunting_model.va``) with its
parameters fitted at each corner to the block runs of bq_core (extracted),
bq_dac, bq_ladder, bq_cmp and bq_drv that the model bench makes, and the
SAR's RTL in d_cosim. Each figure is the model's, not the transistors'.

``make model-thd`` calibrates the model, then holds its code and applies a
10 kHz tone through 1 kOhm, and reads THD at the model's LP node from 100 to
300 us. The model has no output buffer, and its only nonlinearity is the
tanh limit of each stage, fitted to a 100 mV swing of each stage at
mid-scale. THD in % against the input amplitude:

======== ========= ========= ========= ========= =========
mVpp     tt        ss_cold   ff_hot    ss_hot    ff_cold
======== ========= ========= ========= ========= =========
10       0.0000086 0.0000097 0.0000052 0.0000259 0.0000085
25       0.0000350 0.0000315 0.0000293 0.0000284 0.0000517
50       0.000134  0.000127  0.000116  0.0000691 0.000206
100      0.000530  0.000513  0.000463  0.000274  0.000824
150      0.00119   0.00116   0.00104   0.000621  0.00185
200      0.00212   0.00206   0.00185   0.00111   0.00330
300      0.00477   0.00465   0.00417   0.00250   0.00744
400      0.00851   0.00829   0.00743   0.00446   0.0133
======== ========= ========= ========= ========= =========

THD rises with the square of the amplitude, as a third-order term does,
and stays far inside the specification's 2% up to 400 mVpp. The transistors
give 0.005 to 0.010% at 50 mVpp (``thd`` in the sign-off), 27 to 140 times
the model's, so the whole circuit's distortion at that level comes from
parts that the model leaves out, such as the output buffer, and this record
bounds only the core's share.

``make model-ibias`` calibrates the model at every corner with IBIAS at 90%,
95%, 100%, 105% and 110% of nominal. It prints the applied code (code plus
half a step for the half cell), the trim margin (the least distance of
either search's code from 0 or 31) and f0 at the calibrated code:

======= ===== ===== ====== ======== =====
corner  IBIAS code  margin f0 (kHz) Q
======= ===== ===== ====== ======== =====
tt      90%   18    13     99.20    0.699
tt      95%   15.5  15     98.90    0.693
tt      100%  13.5  13     98.99    0.691
tt      105%  12    11     99.55    0.692
tt      110%  10.5  10     99.95    0.693
ss_cold 90%   29    2      99.14    0.881
ss_cold 95%   26.5  4      99.70    0.883
ss_cold 100%  24    7      99.88    0.880
ss_cold 105%  21.5  9      99.79    0.875
ss_cold 110%  19.5  11     100.02   0.874
ff_hot  90%   9     8      99.34    0.552
ff_hot  95%   7     6      99.03    0.547
ff_hot  100%  5.5   4      99.41    0.547
ff_hot  105%  4     3      99.38    0.544
ff_hot  110%  2.5   1      99.24    0.541
ss_hot  90%   29    2      98.99    0.921
ss_hot  95%   26    5      98.97    0.916
ss_hot  100%  24    7      99.63    0.919
ss_hot  105%  21    10     98.96    0.907
ss_hot  110%  19    12     99.12    0.905
ff_cold 90%   10    9      98.94    0.526
ff_cold 95%   8.5   7      99.71    0.528
ff_cold 100%  7     6      100.10   0.528
ff_cold 105%  5     4      99.19    0.520
ff_cold 110%  4     3      100.12   0.524
======= ===== ===== ====== ======== =====

f0 stays within 98.9 to 100.2 kHz over all 25 points, and every point keeps
at least 1 LSB of trim margin. The least margins are at the ss corners with
IBIAS at 90% and at ff_hot with IBIAS at 110%, where the transistors give
2, 1 and 2 (sign-off rows trim_ibias_low, trim_ibias_low_cold and
trim_ibias_high). The model's Q, read from its pole pair as the
transistors' is, reaches 0.921 at ss_hot with IBIAS at 90%, where the
transistors give 0.904 (the sign-off's cal_ac run for the row
f0_ibias_low). It reads about 0.017 high at the ss corners and up to 0.012
low at the ff corners at nominal IBIAS. These figures are from ``make model-ibias``
on this revision.

The same record on the first model (unit at IBIAS/40, loss at code 16 only)
ended both searches on code 31 at ss_cold and ss_hot with IBIAS at 90%.
The transistors were then run at ss_cold with IBIAS at 90% (``signoff sim
signoff/biquad.toml cal_ac --corner ss_cold --at ibias=0.9``, unit at
IBIAS/40): codes 31 and 30, trim margin 0, f0 100.49 kHz. The sign-off now
has the row trim_ibias_low_cold, and the DAC's unit moved to IBIAS/39 (see
the note on the trim range at ss_cold).


Reset in mid-calibration
------------------------

``make cal-reset`` runs ``benches/biquad_cal_reset.sp``, a copy of the
calibration deck in which RST_N falls again for 3 us. The bench
(``offline/cal_reset.py``) runs it three times, each in its own ngspice
process and to 100 us: once with no second reset, once with it at 14.3 us
(the window of polarity A's third trial) and once at 34.3 us (that of B's
third trial). It checks that RST_N fell in the intended polarity's search
with DONE still low, then compares both searches' codes, the final code and
the half bit with the run without the reset, and counts the cycles from the
last release to DONE. ``RESET_CORNER`` selects the corner (tt by default).

The table is from ``make cal-reset RESET_CORNER=tt`` on this revision,
core extracted. The same run on the revision before the reference switch
was matched gave codes 13 and 14, final code 14 with half 0, in all three.

=================== ====== ====== ================= ======
run                 code A code B final code, half  cycles
=================== ====== ====== ================= ======
no reset            13     13     13, 1             44
reset in A's search 13     13     13, 1             44
reset in B's search 13     13     13, 1             44
=================== ====== ====== ================= ======

Both interrupted calibrations restart on the release, take the same 44
cycles as an uninterrupted one and end with its codes. ``sar_tb`` checks the
same sequence, among five resets in mid-calibration, in the RTL.

Drift after calibration
-----------------------

``make drift`` calibrates at each corner in ``DRIFT_CORNERS`` (all five by
default), holds the code and runs ``benches/biquad_ac.sp`` in a process of
its own at the four ends of temperature and supply (0 and 85 C, 1.62 and
1.98 V), with the corner's process, resistor and capacitor models and IBIAS
following its PTAT law (``offline/cal_drift.py``). It prints f0 and Q at
each end and f0's change from its value at the held code at the corner
itself. The configuration's limits (94 to 106 kHz, 0.50 to 0.95, and 6% of
change) apply the specification's windows to a held code, which the
specification itself does not ask for.

The table is from ``make drift`` (all five corners) on this revision, core
extracted. Each column is a corner that the part was calibrated at, and each
line an end of temperature and supply that it then runs at with the code
held. The change from the calibrated f0 is in parentheses.

============ ================ ================ ================ ================ ================
held code at tt               ss_cold          ff_hot           ss_hot           ff_cold
============ ================ ================ ================ ================ ================
calibrated   99.11, Q 0.694   99.62, Q 0.864   98.93, Q 0.559   99.33, Q 0.903   98.86, Q 0.531
0 C, 1.62 V  97.95 (-1.16%)   99.62 (0%)       95.33 (-3.64%)   99.62 (+0.29%)   97.44 (-1.44%)
0 C, 1.98 V  99.31 (+0.20%)   100.96 (+1.35%)  96.72 (-2.24%)   100.96 (+1.64%)  98.86 (0%)
85 C, 1.62 V 99.27 (+0.17%)   99.33 (-0.29%)   97.87 (-1.07%)   99.33 (0%)       99.91 (+1.05%)
85 C, 1.98 V 100.30 (+1.21%)  100.42 (+0.81%)  98.93 (0%)       100.42 (+1.10%)  100.99 (+2.16%)
============ ================ ================ ================ ================ ================

f0 is in kHz. f0 rises with the supply at every corner (+1.0 to +1.6% from
1.62 to 1.98 V) and falls with temperature at ff (a part calibrated hot
and run cold) and rises at tt. The largest change is -3.64%, for a part
calibrated at ff_hot and run at 0 C and 1.62 V (95.33 kHz), and Q stays
within 0.512 to 0.909. Every point stays inside the specification's 94 to
106 kHz, which the specification asks of a calibrated part at its own
corner only.
