Model: first fit missed the node capacitance and the stages' lag
================================================================

The first model took gm1, gm2 and the DAC's currents from DC block runs,
the capacitors and resistors from the kit's devices, and a ramp loss of
6.4% (the figure that had sized Crep). At tt it calibrated to code 11.5
where the transistors calibrate to 15, and gave Q 0.617 against 0.744. Its
f0 still agreed within 1%, by chance, because two errors of opposite sign
cancelled.

The causes were read from the block runs. HP and BP carry 266 fF and 246 fF
of device and wire capacitance at tt (AC admittance of the extracted
bq_core), about 5% of C1 and C3, and the ramp 96 fF with the comparator on
it. Each stage's gm lags by 3.8 to 5 degrees at 100 kHz (a lag of 106 to
140 ns), which the cascoded mirrors and the 20 um pairs give, and which
raises Q by about 0.07 in a loop of two integrators. The replica's loss in
a trial, measured by a transient of the replica with Crep and the comparator
at code 16, is 9.7% rather than 6.4%, because the same lag delays its
output at the step and at the chop.

The model now fits the node capacitance and conductance at HP, BP, LP and
the ramp, a one-pole lag for each output from the phase of its gm, and the
ramp loss from the replica's transient, all at the corner it runs at. With
that alone it calibrated to 14.5 at tt against the transistors' 15, with Q
0.738 against 0.744, and its f0 agreed within 0.14 to 2.90% over the five
corners. The largest difference, at ff_cold, was the transistors' polarity
split (codes 6 and 9 against the model's 6 and 6).

The replica's transient then ran with the real ladder, Cref and the
comparator firing half a period after each window, and gave the ramp loss
and the reference's error at the strobe for each polarity apart (at
ff_cold, 0.05 mV below VCM in A and 0.50 mV below T2 in B). With both the
model agreed within 0.26 to 1.28%, but its codes sat one to two codes above
the transistors' at the ss corners, where the calibration lands near code
24 while the loss was measured at code 16. The loss falls as the replica's
current rises (at tt, from 9.6% at code 8 to 8.2% at code 24 in polarity
A), because its lag shortens. The bench now runs the transient at codes 8
and 24 and gives the model the loss as a line in the DAC current. The
model's codes then lie within half a code of the transistors' at every
corner, and its f0 agrees within 0.19 to 0.96% (model bench, DAC unit at
IBIAS/39).
