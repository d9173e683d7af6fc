bq_core: large mirror loads put a pole in the filter band
=========================================================

The same first cut sized stage 1's PMOS mirror for matching (three 3/19 lvt
devices in series, 171 um2 a side). In the whole circuit at tt both searches returned code 31,
f0 still read 100.2 kHz and Q read 1.29 instead of about 0.71 (cal_ac).

The mirror carries about 0.23 uA, so its gm is near 2.5 uS while its gate
node holds more than a picofarad, and by a hand estimate the mirror pole falls near 300 kHz.
Stage 1's gm then lags by tens of degrees at f0, which raises Q, and the
replica, an exact copy, loses much of its ramp inside the two-period window,
so the search asks for the largest code.

The mirror devices are back at 1/12 lvt (12 um2), with a pole near 2.5 MHz.
Their ratio error is outside the loop for stage 1 (the replica's own mirror
error is chopped out), which is the largest term of the replica match (see
that note).
