Calibration: the stages' excess phase at the ff corners
=======================================================

The replica integrates its step for two whole periods and the ramp is read
half a period after the step ends, so the calibration measures stage 1's DC
chord gm against the capacitance at RAMP. The filter's f0 is fitted to BP's
response from 10 kHz to 1 MHz, where both stages carry the excess phase of
their PMOS mirrors. That phase lowers the fitted f0 by 1.0 to 2.7%, most at
the ff corners, and the replica cannot see it. This is the ff term that the
core's trim bench showed (core_trim 98.08 kHz at ff_hot against 99.51 at
tt) in the five-cycle trial that removed the replica's ramp shortfall (see
the note on the ramp shortfall). That trial was not kept, and the figures
below come from it, with Crep at 50 x 51.2 um.

How it was measured
-------------------

The trimmed currents and f0 come from ``signoff sim signoff/core.toml
core_trim --corner C --samples 0`` at the five corners, with bq_core
extracted. Every other figure was taken from the extracted netlist of those
runs in an AC deck of its own (not part of the project). The deck holds
HP, BP, LP and RAMP at VCM with the tail current at the trimmed setting,
drives one node at a time and reads the current into the core at each node.
This gives the core's two-port between HP and BP from 5 kHz to 2 MHz. BP's
response was then rebuilt from that two-port with the kit's C1, C3 and R1
at the corner and fitted as core_trim fits it. The replica's chord gm is
the mean over both chop and swap states of its DC output current into RAMP
at T1 = VCM and VCM minus the step, with RAMP at the middle of its swing, the
comparator on RAMP and REF held at VCM.

The rebuilt f0 reads 0.22 to 0.28% above core_trim at every corner. The
rebuild holds HP and BP at exactly VCM and leaves out the bench's 1 kOhm
sources, and the cause of that difference was not isolated. Only the
differences between corners are used below.

What it is not
--------------

The capacitances and the DC transconductances track over the corners. The
parasitic capacitance is that of the node beside its MIM capacitor (C1 or
Crep), at 100 kHz.

======= ======= ====== ====== ======== ================ ================= =======
corner  C1 (fF) HP     BP     RAMP     C_RAMP against   gm1 at 100 kHz    gm2/gm1
                (fF)   (fF)   (fF)     sqrt(C_HP C_BP)  against replica
======= ======= ====== ====== ======== ================ ================= =======
tt      5030.0  265.9  246.5  139.6    1.0007           1.0021            1.0012
ss_cold 5629.8  270.7  252.1  140.4    1.0023           1.0026            0.9990
ff_hot  4459.8  258.7  238.4  141.7    1.0000           1.0009            1.0011
ss_hot  5629.8  262.8  244.3  141.9    1.0039           1.0010            0.9987
ff_cold 4459.8  268.4  248.0  139.0    0.9974           1.0037            1.0035
======= ======= ====== ====== ======== ================ ================= =======

The output conductance is 1.0 to 1.7 nS at HP and 1.0 to 1.2 nS at BP, which
moves f0 by under 0.05%. With the 100 kHz magnitudes, sqrt(gm1 gm2 / (C_HP
C_BP)) / 2 pi gives 101.23 to 101.57 kHz (101.45 at tt, 101.23 at ff_hot).
The replica's DC chord times two periods over the capacitance at RAMP is
1.2687 to 1.2728 at the trimmed current over the five corners, so the trim
lands 0.9 to 1.3% above 1.257 everywhere. core_trim's transient ramp reads
1.2607 to 1.2680, 0.38 to 0.68% under the DC chord's prediction and least at
the ff corners, so it offsets about 0.15 points of the term. The rest of the
offset is common to the corners, and at tt it cancels most of the excess
phase below.

The excess phase
----------------

The table gives the rebuilt f0 and the same response with both stages' gm
held at their DC values at every frequency. The phase lag is each stage's
lag at 100 kHz beyond its ideal 0 or 180 degrees.

======= ========== ===== ========== ========== ====== ========= ========= ==========
corner  core_trim  Q     rebuilt    gm at DC   loss   stage 1   stage 2   loss at
        (kHz)            (kHz)      (kHz)             lag (deg) lag (deg) Q = 0.687
======= ========== ===== ========== ========== ====== ========= ========= ==========
tt      99.505     0.686 99.754     101.296    -1.52% 3.92      4.34      -1.52%
ss_cold 100.08     0.831 100.310    101.320    -1.00% 3.59      3.91      -1.25%
ff_hot  98.084     0.565 98.345     101.049    -2.68% 4.54      5.18      -2.16%
ss_hot  100.05     0.872 100.271    101.284    -1.00% 3.51      3.92      -1.30%
ff_cold 98.433     0.538 98.710     101.372    -2.63% 4.49      4.95      -1.98%
======= ========== ===== ========== ========== ====== ========= ========= ==========

With the gm held at DC, f0 spans 101.05 to 101.37 kHz, so everything else is
centred within 0.32%. Holding only the phase and keeping each magnitude's
roll-off recovers two thirds to four fifths of the loss. At 1 MHz stage 1
lags by 35 degrees at tt and 39 at ff_hot and has lost 12 to 17% of its gm.

The loss depends on Q as well as on the lag. The last column rescales R1 in
the rebuilt response until Q is 0.687. At ff_hot, 0.64 of its 1.16 points
against tt come from the lower poles (lower trimmed current and the ff
devices), and 0.52 from the lower Q that R1 C1 gives at the ff corners. A
capacitor share in Crep cannot follow either, and a Crep fitted to several
corners would be an empirical offset, so Crep and Cref were not changed.

Where the phase comes from
--------------------------

Copies of the schematic core (not the extracted one) were run at tt and
ff_hot in the same way. The lag follows the gate area of the PMOS mirror
devices (ML1A, ML1B and the replica's MLRA, MLRB at 1/12 um, and stage 2's
ML2A, ML2B, MLHP, MLLP, MLKA, MLKB at 0.5/6 um), not their cascodes.

===================================================== ======== ======== ============
schematic core                                        tt (kHz) ff_hot   stage 1 lag
                                                               (kHz)    at tt (deg)
===================================================== ======== ======== ============
as drawn                                              101.502  100.554  3.36
stage 1 and replica mirror at 0.5/6 (same W/L)        102.457           1.89
stage 1 and replica mirror at 0.5/4                   102.559           1.60
same, and stage 2's mirror devices at 0.5/2           102.727  102.478  1.60
stage 1 and replica mirror at 3/12                    100.743           4.11
load cascodes at 4/2 in place of 10/5                 101.607           3.22
93 kOhm res_high_po from each diode node to its gates 101.446           3.42
===================================================== ======== ======== ============

With both mirrors shortened, the ff_hot against tt term falls from -0.94 to
-0.24% and the loss against the gm held at DC to under 0.1%. The whole trim
agrees. A copy of core_trim's deck with the schematic core in place of the
extracted one gives 100.457 kHz at tt and 99.341 at ff_hot as drawn (-1.11%),
and 101.640 and 101.260 with both mirrors shortened (-0.37%), at the same
trimmed currents. The tt centre then rises by 1.2%, which is the common
offset of the trim above 1.257 that the excess phase no longer cancels. Q drops with
the phase (0.668 to 0.631 at tt), so R1 would have to grow by about 6%. The
mirror devices were sized for flicker noise and for the replica's match, so
a shorter mirror must be checked against the noise and the match rows.

Note that stage 2's match fix in the design review (enlarging its mirror to
stage 1's load size) adds gate area to the stage with the larger lag, and
it will deepen this term unless the mirror is sized for phase at the same
time.

Not done
--------

bq_core's device sizes and its layout are outside this change, so the term
is not removed and core_f0_centred still misses at ff_hot. The extracted
core was not rerun with a shorter mirror, cal_ac was not run, and nothing
of the schematic experiments was checked for noise, match or headroom.
