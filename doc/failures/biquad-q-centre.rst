Biquad: Q off centre
====================

With R1 drawn 211 um long (about 220 kOhm) the first calibrated run at tt
gave Q = 0.761 against a centre of 0.695. Q follows R1 C1 over the corners by
about 0.77 to 1.28, so 0.761 would have reached 0.97 at ss_hot, above the
specification's 0.95. The output conductance and the node capacitances of
the core lift Q above R1 gm.

R1 is now 193 um long. The sign-off run gives Q = 0.710 at tt, 0.885 at
ss_hot and 0.550 at ff_cold, with the later core that has one stage 2 pair.
