Calibration: ramp start error through the reset switch
======================================================

In the first whole-circuit run the ladder held T1 at its tap for the whole
search, so the replica carried its full signal current (about 72 nA at tt)
while the ramp was held in reset. That current flowed through the reset
switch and the ladder tap, so the ramp started 0.95 mV short of its reset
level in polarity A and 0.44 mV beyond it in polarity B (cal_ac deck at tt,
ramp sampled just before the reset opened). The two errors do not cancel in
the mean of the polarities, and gm was set about 0.9% low.

bq_ladder now switches T1 between VCM and the tap (STEP and STEP_B), and the
SAR raises STEP on the edge that opens the reset and lowers it two periods
later. The replica sees no step while the ramp is in reset, so the reset
switch carries only the replica's offset current. The same run gives a start
error of 0.002 mV in polarity A and 0.017 mV in polarity B.

Because the step now ends on a clock edge, the comparator is strobed half a
period later, on the falling edge. The replica's settling tail (about 1.2 mV
of the 28.4 mV ramp) then lands on the ramp before the decision, in the same
way that it was missing at the start of the window.
