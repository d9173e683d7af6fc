Biquad: Q under 0.50 where the passives run against the process
===============================================================

Calibrated at ss, 0 C and 1.62 V with res_high_po and the MIM capacitors at
their low corners, the whole circuit (bq_core extracted, the SAR in
d_cosim) ended on code 10 with the half cell off, and AC at that code put
the filter's pole pair at 102.1 kHz with Q = 0.488, under the
specification's 0.50. At ff, 85 C and 1.98 V with both passives high, Q was
0.915. No bench had shown it. The crossing runs at the passives against the
transistors ran the block benches only, none of which reads Q, and the
whole circuit was calibrated only at the two supply crossings.

The Q reading hid part of it too. ``cal_ac`` fitted one pole pair to BP
over 10 kHz to 1 MHz. The stages' own poles above f0 lie inside that band,
so the fit read Q 0.506 in this case (about 0.02 high near Q = 0.5) and f0
up to 1.7% under the pair's. Q is now read from a fit to BP and HP with one
denominator whose order rises until the fit holds both within 0.1% from
10 kHz to 2 MHz (order 5 here). The pair is the two poles nearest the BP
fit's f0. A pole with a zero of both responses within 5% of it is passed
over as a doublet, and every other pole must lie at least three times away
from the pair. f0 is still read by the second-order fit at BP, and
``cal_ac`` prints the pair's own f0 beside it (``f0_pair_khz``). The Q
figures of the notes written before this one come from the second-order
fit.

The first cut of this reading took the two slowest poles as the pair. On
the planted fault that leaves X- open, the LP mirror's floating output
puts a weak pole-zero doublet at 14 to 54 kHz into BP and HP, which that
cut refused, so ``cal_ac`` failed at every corner instead of printing the
LPO shape that the fault must fail. Passing over doublets reads the fault's
pair (Q 0.53 to 0.90) and its LPO gain at 100 kHz over 10 kHz of -12 to
-15 dB, against -7 to 0.

Cause
-----

Once f0 is trimmed, Q = R1 (C1 + C_HP) w0, so Q follows R1 C1. R1 was a
0.35 um wide res_high_po. In the kit the poly line width that sets the
devices' slow and fast corners also sets the resistor's width, and at
0.35 um it moves R1 by -3.3% at ss and +3.5% at ff. At the five corners of
the sign-off the res corner runs with the process (high with ss), so the
two effects partly cancel. At the crossings they add: R1 was 0.814 and
1.217 times its tt value, and R1 C1 spanned 1.888 between the two
crossings against the window's 1.90. The calibration also lands f0 about
1.5% lower at 1.98 V than at 1.62 V, and Q with it, so Q's true ends lie
at ss, 0 C, 1.98 V with both passives low and at ff, 85 C, 1.62 V with
both high.

Fix
---

R1 is now 0.69 um wide and 394 um long (186 kOhm at tt), where the line
width moves it by 1.6%. R2 went to 1465 um so that R2/R1 at tt, the gain
from HP's noise currents to LP, is unchanged. R2 stays 0.35 um wide
because it sets no pole of the HP-BP loop. ``signoff/passives.toml`` now
calibrates the whole circuit at both ends at both supplies and holds Q to
0.50 to 0.95 there (rows q_passives, f0_passives, cycles_passives and
trim_passives).

Attempts
--------

Each column is ``cal_ac`` on the whole circuit with bq_core extracted and
nominal devices (``signoff sim`` with the corners of
``signoff/biquad.toml`` and ``signoff/passives.toml``). Q is the pole
pair's. rc_low is ss at 0 C with both passives low and rc_high ff at 85 C
with both high, at the supply named.

============== =================== =================== ===================
corner         R1 1.41 x 802 um    R1 0.69 x 390 um    R1 0.69 x 394 um
============== =================== =================== ===================
tt             0.693               0.687               0.694
ss_cold        0.870               0.854               0.864
ff_hot         0.552               0.552               0.559
ss_hot         0.910 (4.4%)        0.893               0.903 (5.2%)
ff_cold        0.525 (4.9%)        0.525 (4.97%)       0.531 (6.1%)
rc_low 1.62 V  0.520               0.512               0.517
rc_low 1.98 V  not run             0.501               0.507
rc_high 1.98 V 0.924               0.924               0.934
rc_high 1.62 V not run             0.928               0.938
============== =================== =================== ===================

The percentages are the distance from the nearer limit, which the project
row q_centred holds to at least 5% at the five corners. A 1.41 um R1
narrows the crossings but widens ss_hot against ff_cold to 1.73, more than
the 1.72 that leaves 5% at both, so it missed q_centred. The 0.69 um R1
keeps ss_hot against ff_cold at 1.70, and its length was then set for
equal margins at the two true ends (1.4% and 1.2%).

What is left
------------

Q spans 1.85 between the two true ends against the window's 1.90. Under
mismatch it follows f0, with a sigma of 0.6 to 0.7%. Over 8 samples
(``make passives-mismatch``, seeds 1 to 8) Q was 0.501 to 0.515 at ss,
0 C, 1.98 V with both passives low, and 0.936 to 0.955 at ff, 85 C, 1.62 V
with both high, where one sample lies above 0.95. Three sigma at both ends
needs a spread near 1.76, while the res and cap corners alone give R1 C1 a
span of 1.82 between those two points with the 0.69 um R1 (1.79 at
1.41 um, 1.78 at 2.85 um, from the kit's resistor and capacitor alone at
each point). No width of R1 reaches it. The rest of the spread is the
calibrated f0 and the lift of Q over R1 C1 w0 by the node capacitance at
HP and the stages' excess phase, which is about 2.5% larger at the high end.
