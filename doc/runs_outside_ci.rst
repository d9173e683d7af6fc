Runs outside CI
===============

These runs are too long or too special for CI. Each is a make target in
``offline/offline.mk`` that runs ``signoff sim`` on a configuration in
``offline/`` and writes into ``build/offline/``. Every figure below is from
the schematic, with the revision that carries this file, and names its
target. Failures are recorded as they came.

Mismatch at tt
--------------

``make mismatch60`` calibrates 60 fixed-seed mismatch samples at tt (seeds 1
to 60, the first 20 being CI's) and reads f0 at the frozen code.

==================================== ===================
figure                                value
==================================== ===================
f0, lowest and highest                98.46 and 103.6 kHz
f0, mean                              100.4 kHz
f0, sigma                             1.10%
polarity A code, range                8 to 18
polarity B code, range                10 to 18
largest draw difference of the two    0.0008 mV
processes (mismatch_draw)
==================================== ===================

Every sample lies inside the specification's 94 to 106 kHz. The sigma misses
the aim of 1% that the f0 budget gives the random terms, because stage 1's
mirror and stage 2's copies are outside the calibration loop (see the note
on the replica match).

Forced offsets
--------------

``make forced-offset VOS_REP_MV=5.0 VOS_CMP_MV=2.08`` copies the netlists
with a voltage source in series with the gates of the replica's devices on
one input (``vos_rep``) and with the comparator's INP device (``vos_cmp``),
and calibrates with each sign of each. 5.0 mV and 2.08 mV are three times the
replica's offset sigma before chopping (1.67 mV, ``replica_dc``, 20 samples
at tt) and the comparator's (0.695 mV, ``make offset-sigmas``). The make
target stops at the first corner whose rows fail, so the ff corners were run
with the same ``signoff sim`` command by hand.

========= ======== ======== ========== ========= ======== ========
corner    IBIAS    vos_rep  vos_cmp    codes     f0 (kHz) margin
========= ======== ======== ========== ========= ======== ========
ss_hot    90%      -5.0 mV  -2.08 mV   31, 21    96.29    0
ss_hot    90%      +5.0 mV  -2.08 mV   31, 23    97.28    0
ss_hot    90%      -5.0 mV  +2.08 mV   24, 31    97.75    0
ss_hot    90%      +5.0 mV  +2.08 mV   21, 31    96.29    0
ff_hot    110%     -5.0 mV  -2.08 mV   5, 0      100.20   0
ff_hot    110%     +5.0 mV  -2.08 mV   3, 1      99.15    1
ff_hot    110%     -5.0 mV  +2.08 mV   0, 6      101.39   0
ff_hot    110%     +5.0 mV  +2.08 mV   0, 8      103.60   0
ff_cold   110%     -5.0 mV  -2.08 mV   6, 1      100.16   1
ff_cold   110%     +5.0 mV  -2.08 mV   5, 2      100.16   2
ff_cold   110%     -5.0 mV  +2.08 mV   0, 7      100.16   0
ff_cold   110%     +5.0 mV  +2.08 mV   0, 9      102.45   0
========= ======== ======== ========== ========= ======== ========

f0 stays within 94 to 106 kHz in every case, but one search reaches a rail
in 9 of the 12. The replica's offset moves the codes by at most two, so
chopping holds. The comparator's offset splits the two searches by about
three codes per millivolt at the top of the range and pushes one of them
onto the rail at both ends with IBIAS at its limits. This is listed in
``signoff/pending`` (offset_split). The cure is a comparator with an
auto-zeroed preamplifier; a larger input pair loads the ramp differently at
each corner (see the note on the comparator's input pair).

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

========================== ============ ============ ============ ============
figure                      ss, 0 C,     ff, 85 C,    ss, 0 C,     ff, 85 C,
                            1.98 V       1.62 V       1.62 V,      1.98 V,
                                                      res, cap low res, cap high
========================== ============ ============ ============ ============
fsf_stab phase margin       65.5 deg     61.9 deg     60.7 deg     66.4 deg
cmp_pol threshold A less B  -0.016 mV    -0.013 mV    -0.019 mV    -0.012 mV
cmp_pol step Vs             22.9 mV      22.2 mV      23.1 mV      22.0 mV
========================== ============ ============ ============ ============

{CROSSCORE}

Forced codes
------------

{FORCED}
