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
