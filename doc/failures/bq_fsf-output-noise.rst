Output noise of 59 uVrms
========================

With MIN as nfet_01v8 8/1 and the bias mirror as pfet_01v8 4/2, the
integrated output noise from 100 Hz to 1 MHz was 59 uVrms at tt against a
target of about 30 uVrms.

Two sources dominated. The 8 um2 gate of MIN gave 1/f noise of about
320 nV/rtHz at 1 kHz. The PMOS mirror ran in weak inversion (its |Vth| is
about 1 V at L = 2), so each device had the full shot noise, and the diode's
noise reaches X four times over through the 1:4 mirror.

MIN is now nfet_01v8_lvt 20/4 (80 um2, lower 1/f coefficient) and the mirror
is pfet_01v8_lvt 1/16 in strong inversion (Vov near 0.6 V). A 15/15 lvt MOS
capacitor (MCF) on the mirror gate filters the diode noise above about
160 kHz. With a noiseless IB source the integrated noise is now 29 uVrms at
tt, 28 at ss_cold and ff_cold, and 32 at ff_hot and ss_hot. The white floor
near 29 nV/rtHz is set by MIN, by MFB near the loop crossover and by the
mirror, and a lower floor needs more current in the input branch.

Note that the noise of the current pulled out of IB also reaches X four
times over. With a plain NMOS mirror (2/8) pulling IB, the tt figure was
66 uVrms without MCF and 47 uVrms with it, so the whole-circuit noise depends
on the source that pulls IB.
