bq_cmp: an auto-zeroed preamplifier with floating latch inputs
==============================================================

To cut the comparator's offset, an auto-zeroed preamplifier was placed ahead
of the StrongARM latch: an nfet_01v8_lvt pair 16/0.5 at about 0.85 uA a side
on res_xhigh_po loads (L = 98), AC-coupled onto the latch's gates by two
10 x 10 um MIM capacitors. While the ramp was reset (AZ), the pair's gates
were tied to VCM and the latch's gates clamped to VCM, so the capacitors
stored the preamplifier's offset before every trial. Its gain onto the
latch was 7.5 to 10 over the corners. cmp_pol, with the ramp stopped at the
window's end as in the circuit, gave an offset sigma of 0.104 mV over 20
samples at tt, against 0.70 mV for the plain latch.

Two faults of the first cut were mended on the way. With 20 x 20 um
capacitors the auto-zero settled with about 0.66 us, because the clamps hold
the latch side and the loads then see the whole capacitor, so the thresholds
of the two polarities came out 1.86 mV apart. NMOS-only clamps barely
conducted at the ss corners (1.62 V on the gate, 0.9 V on the source) and
left the latch's reset kickback on its inputs, which put every threshold of
a four-seed staircase bench beyond +0.8 mV. Transmission gates cured that.

The design failed in the sign-off's mismatch run at ss_hot. In sample 5 the
comparator read high in every trial, so the searches ended at 0 and 31 and
f0 at 89.3 kHz, and sample 4 ended at 31 and 10 (cal_ac, 5 samples). The
latch's gates float on the coupling capacitors. Between strobes the latch's
tail node creeps up to about 0.75 V, and at the strobe it falls to VSS, so
the pair's channel charge drags both floating gates down by about 0.35 V.
How far each one falls depends on the pair's own threshold mismatch, and the
decision follows that more than the 20 to 80 mV of signal (sample 5 at
8 us: 22 mV the right way before the strobe, 13 mV the wrong way 8 ns after).
With a 4/1 latch pair, whose channel charge is small against the coupling
capacitor, sample 5 ended at 19 and 25, but the offset sigma at tt rose to
0.238 mV, because the small pair's own offset is only divided by the gain.

The preamplifier is not kept, and bq_cmp is the plain StrongARM latch again.
A latch behind coupling capacitors needs a tail that does not swing at the
strobe (a biased tail during calibration), or a low-impedance drive of its
gates, and its offset must then be checked under mismatch at every corner,
not at tt alone.
