Calibration: offsets that split the two searches
================================================

The two searches cancel the comparator's offset in their mean, but each
search must still land inside the 5-bit range. The DAC's span (2.21 to 1)
is set by the base of 26 units, which keeps every step under 4%, and the
corners with IBIAS at 90 and 110% already use codes 2 to 29 of it. An offset
moves the two codes apart by about one code per 0.3 mV at the top of the
range, where a code is 1.8% of the current, and by about half that at the
bottom.

The check is cal_ac at ss_hot with IBIAS at 90% and at ff_hot and ff_cold
with 110%, with the replica's offset forced to plus and minus 5.0 mV and the
comparator's to plus and minus 2.08 mV (3 sigma of each), in all four sign
combinations (``make forced-offset``).

Attempts
--------

1. A four times larger latch pair loaded RAMP by a corner-dependent gate
   capacitance (see the note on the comparator's input pair) and was not
   kept.
2. An auto-zeroed preamplifier ahead of the latch cut the offset sigma to
   0.104 mV at tt, but its floating latch inputs failed under mismatch at
   ss_hot (see the note on the auto-zeroed preamplifier) and it was not
   kept.
3. The replica's offset leaked through the chopper. Its offset current
   reached Crep at full value from the window's start, but turned over with
   the replica's own response at mid-window, so about a tenth of it was
   left (4.2 mV forced gave a split of 2 to 3 codes at ss_hot). The replica
   now waits in its second half's chop state, so the offset turns over at
   the window's start as it does at mid-window. This is kept: with 5.0 mV
   forced either way the codes no longer move at all.

Result
------

The replica's offset is out of the codes, and f0 lies between 97.0 and
101.7 kHz in all 12 cases (96.6 to 102.9 kHz before the third attempt). The
comparator's offset still splits the searches by 8 to 9 codes, so one
search reaches a rail in 8 of the 12 cases. With nominal devices the two
searches also end 2 codes apart at tt, ff_hot and ff_cold (see the note on
the polarity split), which takes range at the bottom. A latch that can
follow an auto-zeroed preamplifier (a tail that does not swing at the
strobe) and the cause of that split are the next steps. The item stays in
``signoff/pending`` with these figures.
