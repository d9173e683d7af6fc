Biquad: output noise above the limit
====================================

The noise bench at tt gives 317 uVrms at LPO from 100 Hz to 1 MHz (.noise
estimate) against the specification's 250 uVrms. The noise row is pending.

The largest contributors in that run, in uV rms at LPO:

============================== ======= =========================
device                          total   of which flicker
============================== ======= =========================
stage 1 pair, each device        143     63
stage 2 X- pair, each device      94     40
stage 2 X+ pair, each device      90     40
R1                                77     none
stage 1 mirror load, each         68     21
stage 2 mirror loads, each        43     13
bq_fsf input device               27      2
R2                                26     none
============================== ======= =========================

Below 1/(2 pi R2 C2), about 13 kHz, every noise current at HPO (stage 1's
input noise times gm1, R1 and X+) returns through X- into R2 with a gain of
R2/R1, about 10, and the X- noise current flows straight into R2. The plan
counted 129 uVrms for the thermal noise of the whole stage 1 input. Each of
the two devices alone gives 129 here, because the noise around f0 adds to
the low-frequency part that the plan counted. X+ and X- are separate pairs in
bq_core, so their noise adds at LPO instead of cancelling.

Attempt 1 is this build: 317 uVrms.
