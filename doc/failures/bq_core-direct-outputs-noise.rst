bq_core: stage 2 outputs without common-mode rejection
======================================================

The first cut of the restored core took X+ and X- straight from the two
joined drain nodes of stage 2's quad, each with a cascoded PMOS current-source
load biased from IB, so that no mirror stood between the pair and HP or LP.
With that core in the whole circuit the noise bench gave 414 uVrms at tt
(.noise estimate) against the specification's 250 uVrms.

Below f0 the loop nulls the net current at HP by moving BP, and every current
that X+ and X- carry with the same sign then reaches LP twice. The noise of
the two tails, of the two loads and of the load bias branch is such a
common-mode current, so it flows into R2 with no cancellation. A tail at the
0.12 V of Vdsat that ss_cold allows gives about 124 uVrms at LP on its own,
whatever its area.

Each output must be the difference of the two drain currents, which needs a
mirror. Stage 2 is now one quad whose two drain currents are copied by PMOS
mirrors to HP and LP and subtracted there by two degenerated NMOS mirrors, as
in the first build. The pair's noise still cancels at LP below f0, the tail
noise is rejected by the subtraction, and the noise bench gives 237.5 uVrms at
tt. The price is that the copies sit outside the calibration loop (see the
note on the replica match).
