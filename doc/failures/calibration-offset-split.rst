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
with 110%, with the replica's and the comparator's offsets forced to plus
and minus 3 sigma of each, in all four sign combinations (``make
forced-offset``, the values in offline/offline.mk).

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

4. The polarity split was removed at its source (see the note on the
   polarity split), and the comparator's tail is held at VDD while it
   precharges (see the note on its floating tail). The comparator's input
   load on RAMP and REF through the window is then the input pair's
   off-state capacitance alone, 78 to 80 fF at the five corners for the
   24/2 pair and 286 to 293 fF for a 48/4 pair (AC at 100 kHz, bq_cmp
   schematic with CLK low). A four times larger pair would therefore add a
   fixed 210 fF (4.5% of Crep, within 0.15% over the corners), which a
   smaller Crep can take, unlike the state-dependent load of the first
   attempt. It would still halve the offset only.

Result
------

With nominal devices the two searches now end within 1 of each other except
at the ss corners, where they end 2 apart, and the nominal codes at the
range's ends are 28 to 29 at ss_hot and ss_cold with IBIAS at 90% and 2 to 3
at ff_hot and ff_cold with 110% (cal_ac, core extracted). With the tail
held, the comparator's offset sigma is 0.597 mV and the replica's 1.70 mV
(``make offset-sigmas``, 20 samples at tt, core from its schematic), so
``make forced-offset`` now forces 1.79 and 5.11 mV. A 3-sigma comparator
offset still moves each search by 4 to 5 codes, and all 12 cases reach a
rail (core from its schematic):

.. list-table::
   :header-rows: 1

   * - corner, IBIAS
     - vos_cmp (mV)
     - codes A, B (vos_rep -5.11 mV)
     - codes A, B (vos_rep +5.11 mV)
     - f0 (kHz)
   * - ss_hot, 90%
     - -1.79
     - 31, 21
     - 31, 20
     - 98.48, 97.93
   * - ss_hot, 90%
     - +1.79
     - 22, 31
     - 23, 31
     - 98.97, 99.50
   * - ff_hot, 110%
     - -1.79
     - 4, 0
     - 4, 0
     - 100.80, 100.80
   * - ff_hot, 110%
     - +1.79
     - 0, 4
     - 0, 4
     - 100.80, 100.80
   * - ff_cold, 110%
     - -1.79
     - 5, 0
     - 5, 0
     - 99.63, 99.63
   * - ff_cold, 110%
     - +1.79
     - 0, 5
     - 0, 5
     - 99.63, 99.63

With the old 2.08 mV forced the same 12 cases also all reached a rail
(codes 31 with 20 to 22 at ss_hot, 0 with 4 to 6 at the ff corners, f0 97.93
to 101.88 kHz).

Every case keeps a margin of 0 LSB, against 1, where 4 of the 12 kept 1 or
more before these changes. The replica's forced offset moves a code by at
most 1.

Keeping 1 LSB in every case needs the offset's half split under about 1
code at both ends of the range, where the nominal codes leave 1 to 1.5
codes. That is a comparator offset sigma near 0.15 mV, about 16 times the
pair's area, or a trim range about 4 codes wider at each end. A 5-bit
binary DAC whose largest step stays under 4% cannot exceed a span of 2.24
(2.18 now). The item stays in ``signoff/pending`` with these figures.
