bq_core: replica to stage 1 gm match
====================================

A 12-sample mismatch run of the replica bench at tt gave a sigma of 1.0 % for
the ratio of the replica's gm to stage 1's, against an aim of 0.5 %. The tail
sinks (nfet_01v8, 3/12 um) and the PMOS mirror loads (pfet_01v8_lvt, 2/12 um)
dominate. The tails cannot run at a lower gm/Id because they have only 0.26 V
at ss_cold.

Halving the sigma needs about four times the tail and load area. That also
multiplies the capacitance on the tail bias line and on the mirror nodes, and
the bias already needs about 1 us to settle after a full-scale code step (the
replica current is 1.5 % short 1 us after a step from code 0 to code 31).
This is not fixed. The sizes are a compromise between the two.

With the later core (1/12 loads, 2.5/20 pairs) the same 20-sample run gives
1.32 %. The smaller loads cost more in matching than the larger pairs gained.
