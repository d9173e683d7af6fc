bq_cmp: a larger input pair loads the ramp
==========================================

The comparator's offset (0.70 mV sigma over 20 samples at tt) splits the two
searches by about three codes per sigma at the top of the trim range, so a
part with a large offset at ss_hot and IBIAS at 90% can clip one search at
31. The input pair was made four times larger (48/4 instead of 24/2) for an
offset sigma near 0.35 mV.

In cal_ac f0 then moved to 106.9 kHz at tt, 103.4 kHz at ss_hot and
109.3 kHz at ff_cold. The pair's gates load RAMP and REF by a capacitance that
depends on the device's state and on the corner, so the ramp's effective
capacitance grew by a different share at each corner, which no fixed Crep
centres.

The input pair is back at 24/2. The split of the two searches under the
comparator's offset remains, and is listed in signoff/pending with the runs
that show it.
