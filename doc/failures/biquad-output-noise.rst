Biquad: output noise above the limit
====================================

The first build gave 317 uVrms at LPO from 100 Hz to 1 MHz at tt (noise
bench, .noise estimate) against the specification's 250 uVrms. The largest
contributors in that run, in uV rms at LPO:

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
the low-frequency part that the plan counted. X+ and X- were separate pairs,
so their noise added at LPO.

Stage 2 is now one pair with two outputs. Its drain currents are copied by
PMOS mirrors to HP and LP and turned by two degenerated NMOS mirrors, so the
pair's noise reaches HP and LP with opposite signs. The loop drives the X+
current to cancel any noise current at HP below f0, and the X- output then
carries none of the pair's noise. The mirror loads of stage 1 and the replica
went from 2/12 to 1/12 for less gm. R2 went from 2 MOhm to 1.6 MOhm, and C2
from 5.9 to 6.0 pF to keep the mid-band flat. The pairs then went from 1.5/12
to 2.5/20, the same W/L on 2.8 times the area, for a lower offset. The last
row is the noise figure of the sign-off run of the revision that carries
this note.

Every attempt below is a noise run at tt, with cal_ac at tt unless noted.

======================================================= ======== =====================================
change                                                   uVrms    other result
======================================================= ======== =====================================
first build                                               317      rejection 37.5 dB
R2 1.2 MOhm alone                                         236      rejection 32.7 dB, +0.7 dB at 40 kHz
R2 1.4 MOhm, C2 6.2 pF                                    253      rejection 34.5 dB
one stage 2 pair, 1/12 loads, R2 2 MOhm                   269      replica linearity 0.996
the same with 2/12 pairs                                  257      linearity 0.994, code 9.5 at tt
the same with 3/12 pairs                                  247      linearity 0.989 to 0.991
the same with 6/12 pairs and 2/12 tails                   234      linearity 0.984, f0 centred only with
                                                                   an empirical gate load on RAMP
one stage 2 pair, 1/12 loads, R2 1.6 MOhm, C2 6.0 pF      240      kept; f0 75 and 71 kHz at ss_cold
                                                                   and ss_hot until the sink resistors
                                                                   went from 1.7 to 1.13 MOhm
the same with 2.5/20 pairs, Crep, Cref 1.6% larger       233      f0 over 20 mismatch samples 97.8 to
                                                                   104.0 kHz instead of 98.6 to 106.0
the same with 0.75 MOhm under the sinks                   237      gm2 within 1% of gm1 at every code
                                                                   at ss_hot instead of 7% at code 31
======================================================= ======== =====================================

Wider pairs run nearer weak inversion, with less thermal noise per gm, but
the replica's 22.6 mV step then compresses its gm by more than 1%, which the
calibration does not remove. They were not kept.

The first kept version had 1.7 MOhm under each NMOS sink, sized for a lower
tail current. At the 1.5 times higher current of the 3/12 tails the sink
diode nodes rose until the PMOS cascodes above them left saturation at ss,
and f0 fell to 75 kHz. With 1.13 MOhm the drop was back at about 0.26 V,
but core_gm at ss_hot still showed gm2 falling away from gm1 above code 20,
by 2.2% at code 25 and 7% at code 31. The sinks now have 0.75 MOhm.

Restored VDTA core
------------------

Each stage is now a cross-coupled quad: two pairs of 1.25/20 lvt devices, each
pair on its own 2.5/20 tail at IB/2, with the same total gate area and
current per side as the single 2.5/20 pair before. Stage 2 keeps its PMOS
copies and degenerated NMOS sinks (see the note on the stage 2 outputs), and
stage 1 carries the replica's switches held straight. The noise bench at tt
gives 237.5 uVrms in the sign-off run of the revision that carries this note
(.noise estimate). The breakdown below is from the noise bench at tt just
before the PMOS load cascodes went from 2/1 to 10/5 (238.3 uVrms then). Its
largest contributors, in uV rms at LPO:

============================================== ======== ================
device                                         total    of which flicker
============================================== ======== ================
stage 1 pair, each of the four devices         83       22
R1                                             68       none
stage 1 mirror load, each                      53       17
stage 2 PMOS copies to HP, LP, KA and KB, each 37 to 39 20
stage 2 pair, each of the four devices         31 to 32 2
degeneration of the NMOS sinks, each           28 to 30 none
bq_fsf input device                            27       2
R2                                             26       none
stage 2 NMOS sinks, each                       23 to 24 18
stage 2 diode copies, each                     19       4
stage 1 input switches held on, each           9        none
============================================== ======== ================

Against the single-pair core, each stage 1 device now gives 83 uV where each
of the two gave 143 uV (a device of half the width carries half the noise
current and there are twice as many), so the stage's total is about the
same. The stage 2 pair no longer cancels exactly at LP (31 uV each) because
the two copy paths to HP and LP differ by one NMOS mirror. The switches that
make stage 1 an exact copy of the replica add 9 uV each through their
on-resistance at the pair gates.
