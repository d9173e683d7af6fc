Biquad: Q off centre
====================

With R1 drawn 211 um long (about 220 kOhm) the first calibrated run at tt
gave Q = 0.761 against a centre of 0.695. Q follows R1 C1 over the corners by
about 0.77 to 1.28, so 0.761 would have reached 0.97 at ss_hot, above the
specification's 0.95. The output conductance and the node capacitances of
the core lift Q above R1 gm.

R1 then went to 193 um. The sign-off run gave Q = 0.710 at tt, 0.885 at
ss_hot and 0.550 at ff_cold, with the later core that has one stage 2 pair.

Q at its upper limit
--------------------

R1 was not moved again when the core was restored to its two quads and
drawn. On the drawn core the sign-off gave Q = 0.744 at tt, 0.900 at
ss_cold, 0.620 at ff_hot, 0.941 at ss_hot and 0.596 at ff_cold, so ss_hot
sat 1% under 0.95. Q rises with f0 (about as f0 to the power 1.07 at
ss_hot), so a part 0.9% high in f0 crosses the limit, and over 12 mismatch
samples at ss_hot with seeds that CI does not use Q reached 0.948.

The measured ends of 0.596 and 0.941 have their geometric mean at 0.749,
while that of 0.50 and 0.95 is 0.689. R1 is now 179.5 um long (179.5 kOhm
at tt, 0.930 of the 193 kOhm before), which moves both ends by the same
ratio. R2 went from 1520 um to 1413 um with it, so that R2/R1, the gain
from every noise current at HP to LP below 1/(2 pi R2 C2), is unchanged.
C2 stays at 6.0 pF.

The figures below are from ``signoff sim signoff/biquad.toml cal_ac
--corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 -j 2``, which also
runs IBIAS at 90% and 110% at each corner, with bq_core extracted and the
other blocks from their schematics. q_margin_pct is the smaller of
q/0.50 - 1 and 0.95/q - 1.

======= ======== ============ ============= ============= ============
corner  Q before Q, IBIAS 90% Q, IBIAS 100% Q, IBIAS 110% least margin
======= ======== ============ ============= ============= ============
tt      0.744    0.691        0.689         0.690         37.4%
ss_cold 0.900    0.833        0.832         0.832         14.1%
ff_hot  0.620    0.571        0.575         0.572         14.2%
ss_hot  0.941    0.866        0.870         0.870         9.2%
ff_cold 0.596    0.552        0.552         0.551         10.2%
======= ======== ============ ============= ============= ============

f0 stays within 99.21 to 101.00 kHz over the 15 points, and the trim
margins are those of the sign-off before the change, because R1 is outside
the replica's loop. The fit at BP reads f0 0.1 to 0.26% lower than before
(99.89 kHz at tt against 100.04). The LPO shape rows follow the lower Q.
The gain at 100 kHz over 10 kHz went from -2.43 to -2.87 dB at tt and from
-3.43 to -3.74 dB at ff_cold, and the phase from -80.1 to -79.4 deg and
from -77.2 to -76.4 deg, against -7 to 0 dB and -95 to -65 deg. The LPO
gain at 40 kHz over DC is 0.21 to 0.44 dB over the corners, and the LPO
gain at 1 MHz is -33.9 to -39.6 dB.

The noise did not rise. The noise bench (``signoff sim
signoff/biquad.toml noise --corner tt,ss_cold,ff_hot,ss_hot,ff_cold
--samples 0``, .noise estimate at the calibrated code) gives 237.8 uVrms at
tt against 238.4 before, a margin of 5.1% under 250. The other corners are
recorded with the runs outside CI. R1's term is 67.0 uV at tt against 68
before, since its noise current rises as it is shortened but R2 falls with
it. The stage 1 pair still gives the four largest terms (84.4 uV each).

After the change THD at LPO is 0.0052% at tt (``thd``, 0.0053% before)
and the rejection of the start-up run 36.9 dB at tt (``startup``, 37.8 dB
before, against 30 dB).

Over the 5-sample mismatch sets (``signoff sim signoff/biquad.toml cal_ac
--corner ss_hot,ff_cold --samples 5 -j 2``, seeds 1 to 5) Q is 0.863 to
0.874 at ss_hot and 0.545 to 0.553 at ff_cold, so its margin is 8.7 to
10.6%, with f0 at 99.62 to 101.19 kHz.

The model takes R1 and R2 from ``benches/model_blocks.sp``, which has the
new lengths. The model bench (``signoff sim signoff/biquad.toml model``)
gives f0 within 0.57% of the transistors at tt and 0.21% at ss_hot, and
its Q reads 0.695 and 0.890 where the transistors give 0.689 and 0.870.
The other three corners of the model were not run.

The sign-off now holds Q 5% inside the window at every corner
(``q_centred``) and within 0.50 to 0.95 over the 5-sample mismatch sets at
ss_hot and ff_cold (``q_mismatch_ends``, the samples of ``f0_mismatch_ends``).

The runs above were made before the reference switch was matched to the
ramp reset switch and the comparator's tail was held while it precharges,
which lowered f0 by up to 1.2% and Q with it. On the last revision with
R1 at 179.5 um ``signoff run signoff/biquad.toml`` gave Q of 0.541
(ff_cold) to 0.865 (ss_hot), 8.1 to 36.7% inside the nearer limit, 0.539
to 0.874 over the 5-sample mismatch sets, and 237.7 uVrms of noise at tt.
Every Q in this note comes from a second-order fit at BP, which reads
about 0.02 above the pole pair near Q = 0.5. R1 has since been made wider
and Q is read from the pole pair (see the note on Q at the passives
crossing).
