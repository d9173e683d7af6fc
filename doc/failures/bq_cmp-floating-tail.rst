bq_cmp: a floating tail that drags both inputs through the window
=================================================================

While CLK is low the StrongARM precharges DP, DN, XP and XN to VDD, and its
tail switch (M3) is off. The tail node then floats and charges up through
the 24/2 input pair in weak inversion. The charging slows as the pair turns
off, so it lasts for microseconds. At tt the tail rose from 0.475 to 0.547 V
over the two-period window, and the pair's gate charge lifted REF and RAMP
with it, by 0.77 mV in polarity A and 0.53 mV in polarity B on REF between
the sample's end and the strobe. The amounts differ because the two gates
sit at different voltages in the two polarities (whole-circuit PWL runs of
the top level, core extracted, code 14). An earlier note took this drift
for the reference switch's leakage.

Both inputs move, so the drift barely splits the two searches (0.01 mV at
tt), but it leaves the mean of the two codes about 0.2 mV off at tt, and it
grows with the pair's gate area, which a lower offset needs.

M26 (pfet_01v8 1/0.15) now ties the tail to VDD while CLK is low. The pair
is then off with its source, drain and body fixed, and REF stays within
1 uV of its sampled level up to the strobe at tt and ff_cold. The tail now
swings from VDD at the strobe and back at the precharge, and the precharge
kick on RAMP and REF needs its own settling, so the SAR ends the strobe on
the rising edge that starts the reset cycle, a full period before the next
sample ends. With that, REF and RAMP sit within 1 uV of their taps before
the sample ends at ss_hot, where they were 0.08 mV off through T2 with the
strobe half a period longer.

cmp_pol at the five corners (schematic comparator and ladder, core
extracted) gives the comparator's own offset as 0.017 to 0.035 mV and its
delay as 2.0 to 3.6 ns. Over 20 mismatch samples at tt (``make
offset-sigmas``) its offset sigma is 0.597 mV, against 0.695 mV from the old
bench on the old comparator, and the split that cmp_pol refers to the taps
stays within -0.040 to 0.011 mV. The comparator's noise (``make
cmp-noise``) has not been rerun with M26 in place.
