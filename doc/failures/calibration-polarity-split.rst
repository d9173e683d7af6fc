Calibration: codes split between the polarities
===============================================

The two searches should differ only by the replica's and the comparator's
offsets, which are under 0.1 mV without mismatch. With nominal devices
polarity A returned code 18 and polarity B code 14 at tt, and the split was
4 to 6 codes at the other corners (cal_ac, samples 0). The mean was still
right (f0 from 98.6 to 99.9 kHz over the five corners), but each code of split takes DAC range
that the offsets of a mismatched part need.

The reset switch on RAMP was a pair of 8 um devices, sized when it carried
the replica's signal current. Its channel charge lands on the 5 pF ramp when
the reset opens. Once the step was moved into the window (see the note on the
ramp start error) the switch carries only the offset current, so it was cut
to 2 um. The split dropped to -1 to -4 codes (polarity A below B). With the
later core (one stage 2 pair, 2.5/20 pairs) the sign-off run gives 15 and 17
at tt, 25 and 25 at ss_cold and ss_hot, 5 and 9 at ff_hot, 6 and 10 at
ff_cold.

The rest is not fixed. A transient run of the cal_ac deck at tt with the code
held at 16 (2 um switch, first core) shows that the replica integrates 3.5% more than its goal in
polarity A and 2.2% less in polarity B, while its DC transfer is the same in
both polarities within 0.01% (replica_dc with POL set either way). The
difference builds up in the first 0.4 us of the window and in the settling
after it, so it comes from the replica's response to the step edge rather
than from its offset. It is listed under the offset-split finding in the
design review.

The model bench made the split visible. Its first model, whose replica and
comparator had no polarity of their own, calibrated to 6 and 6 at ff_cold
where the transistors gave 6 and 9, while the replica's block run (ideal
taps through 10 kOhm, comparator on the ramp, code 6) integrated 1.249 and
1.259 times the step in the two polarities, almost alike. Runs of the
biquad_cal.sp deck at ff_cold with the sign-off's header, netlist (core
extracted) and .spiceinit, saving RAMP, REF, T1, T2 and VCM, show where it
comes from. The .spiceinit matters: without its ngbehavior=hsa the same deck
gave codes 5 and 7. At
the strobe REF sits 0.31 mV below VCM in polarity A (sampled from VCM) and
0.76 mV below T2 in polarity B (sampled from T2), so A needs a ramp gain of
1.243 and B one of 1.291. The step also kicks T1 by up to 53 mV, T2 by
14 mV and VCM by 6 mV on the edge that opens the reference switch. A copy of
the top level with the reference sample ended half a period earlier and the
comparator reset at the start of the reset cycle (both driven from PWL
sources in that copy only, not in the product) shows that the kick is not
the main cause. REF settles to within 0.01 mV of T2 while it is sampled, and
steps 1.33 mV below it when the switch opens, which is the transmission
gate's charge injection at T2's level. It then relaxes through the switch's
leakage to 0.78 mV below T2 at the strobe. In that copy the codes were 7 and
8, with the same mean. Charge cancellation in the reference switch (a dummy
half-size pair, or equal injection in both polarities) is the fix to try
next. It has not been tried.

The model bench's replica transient now uses the real ladder and Cref, and
it sees the same effect at ff_cold: the reference ends 0.05 mV below VCM in
A and 0.50 mV below T2 in B at the strobe. With those errors the model
calibrated to 6 and 8 at ff_cold where the transistors gave 6 and 9 (DAC
unit at IBIAS/40), and to 5 and 8 where they give 6 and 8 with the unit at
IBIAS/39.
