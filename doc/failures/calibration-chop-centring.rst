Calibration: ramp shortfall with the chopped replica
====================================================

With the chopped replica in place and Crep and Cref kept at 1.6% above C1, f0
came out 7.5% high at tt, ff_hot and ff_cold (107.5, 107.7 and 107.6 kHz)
and both searches clipped at code 31 at ss_cold and ss_hot (cal_ac, nominal
devices).

The replica's pair gates change three times in each window: when the step
arrives, at the chop, and when the step ends. Each change pushes channel
charge out through the drains against the signal, in both polarities, so the
two-polarity mean keeps it. The ramp falls short of gm Vs T / Crep by about
the same share at every corner, and the search raises gm to make up for it.

Crep and Cref are now 50 x 46.8 um, 7.9% smaller than before, which puts f0
at 99.9 to 100.9 kHz over the five corners in the sign-off run. The
shortfall scales with the pair's gate area, so a change of the replica's
devices must be followed by a new centring.