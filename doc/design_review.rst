Design review findings
======================

The plan of bunting-biquad was reviewed before design work by reading and
calculation, a second reading of the plan and the specification followed,
then a reading of the first build and a review of the changes that its
restoration made to the plan. Each finding below names the failing case, its
severity, the fix that the design carries, and the test or run that covers
it. Runs named ``cal_ac``, ``noise``, ``fsf_stab`` and so on are benches of
``signoff/biquad.toml`` on the schematic, with nominal devices unless a
mismatch run is named. The figures of the first two tables come from the
sign-off run of the first build (one differential pair per stage), and
those of the last two from ``signoff run signoff/biquad.toml`` at the
revision that carries this file, with the restored core; the README's
results table has the current figure of every row. "Later" marks a run that
comes with a part not built yet, which is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - DR1
     - f0 and Q read at LPO are biased by R2 and the buffer (the LPO phase
       reaches -90 deg 6 to 26% away from f0, a one-zero fit reads Q up to
       16% high).
     - major
     - f0 and Q are fitted at the BP node, which neither R2 nor the buffer
       reaches. The LPO response is printed beside them.
     - ``tests/test_measure.py``: the BP fit lands within 0.2% in f0 and 0.5%
       in Q for Q of 0.515 to 0.91, R2 C2 of 7 to 26 us and a 0.6 MHz buffer
       pair, the same fit at LPO misses, and a swapped sign or a doubled R2
       fails. ``cal_ac`` at every corner.
   * - DR2
     - Q carries every f0 error, and its window is narrow (Q 0.515 at
       ff_cold and 0.91 at ss_hot at exact f0).
     - major
     - Q centred at 0.695 (R1 193 um long at 0.35 um), a 2-bit R1 trim held
       in reserve.
     - ``cal_ac`` q: 0.710 at tt, 0.550 at ff_cold, 0.885 at ss_hot. The
       runs with the code forced one step either side are in the record of
       runs outside CI.
   * - DR3
     - Each search truncates, so the rounded mean errs by up to -4% of
       current.
     - major
     - Trials run half a unit below the code under test (see R1 below), and
       the half-unit cell applies the exact mean.
     - ``sar_tb`` (Icarus) sweeps the target across a step in twentieths
       in both polarities and checks each search and the mean against the
       rounding rule: 136 calibrations, 0 failures. ``cal_ac`` f0 at every
       corner.
   * - DR4
     - The 5-bit range is too narrow with a constant bias current.
     - major
     - IBIAS is PTAT. The DAC spans 2.17 to 2.19 with steps of at most 3.83%
       over the corners.
     - ``core_gm`` (rows dac_span and dac_step) and ``cal_ac``
       trim_margin_lsb (5 to 14 LSB over the corners), and the rows
       trim_ibias_low and trim_ibias_high with IBIAS at 90% and 110%.
   * - DR5
     - A 30 mV step compresses the replica's large-signal gm by 1 to 2.6%.
     - major
     - Vs is 22.2 to 22.9 mV over the corners, pairs at IC 2 to 3.
     - ``replica_dc`` (row replica_linearity): 0.994 to 0.997 over the
       corners.
   * - DR6
     - Comparator kickback differs between polarities when the reference is
       a bare ladder tap.
     - major
     - The reference is sampled onto Cref during reset, so both inputs sit on
       5 pF in both polarities.
     - ``cmp_pol`` (row cmp_polarity): -0.017 to -0.012 mV over the corners.
   * - DR7
     - Noise through R1 reaches LPO with the gain R2/R1.
     - major
     - R2 is 1.6 MOhm, stage 2 is one pair for X+ and X-, and the pairs are
       50 um2 each for flicker noise (see the note on output noise).
     - ``noise`` at tt lists the largest contributors. It gives 237.0 uVrms.
   * - DR8
     - The flipped source follower has about 2 deg of phase margin with
       2 pF.
     - major
     - bq_fsf runs at 2.3 to 3.0 uA with 1.47 pF of MIM compensation.
     - ``fsf_stab`` (row fsf_pm): 59.4 to 67.9 deg over the corners.
   * - DR9
     - The first f0 budget missed the output-conductance term and the
       one-sided offset residual.
     - minor
     - Both are counted. The offset limit is not met yet (see R2).
     - ``f0_mismatch`` (20 samples at tt): 97.8 to 104.0 kHz. The
       forced-code runs are in the record of runs outside CI.
   * - DR10
     - Calibration and the frozen-code AC might see different mismatch
       draws.
     - major
     - Both run in one ngspice process. cal_ac prints the HP offset from the
       transient and from the operating point of the AC.
     - ``cal_ac`` (row mismatch_draw): the two differ by at most 0.001 mV
       in the 20 samples, where the offset itself spans -3.0 to 4.5 mV.
   * - DR11
     - The DC path lifts the LP mid-band by up to 1.8 dB.
     - minor
     - C2 is 6.0 pF, which flattens the response at typical.
     - ``cal_ac`` LPO gain at 100 Hz and 40 kHz: -0.07 and +0.21 dB at tt,
       within 0.37 dB of each other at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - R1
     - With half a unit added during trials, a search that clears a bit when
       the ramp reaches the target returns the code below the nearest one
       (target 10.3 gives 9), so f0 lands 1.4 to 4.2% low.
     - major
     - The half-unit cell is on at the nominal code and off during trials,
       so each trial runs half a unit below its code and the search rounds.
       The final code is (a + b + 1) / 2 with the half cell on when a + b is
       even.
     - ``sar_tb`` checks every search's code against this rule and the
       final code against the exact mean. ``cal_ac`` f0 at every corner.
   * - R2
     - Offset splits the two polarities' codes by up to +/-14% of gm, which
       the DAC span cannot hold at ss_hot with IBIAS at 90%.
     - major
     - Still open. Over 20 mismatch samples at tt the replica's offset has
       a sigma of 1.59 mV (``replica_dc``) and the comparator's 0.70 mV
       (``cmp_pol``), against 1.5 mV for both together. The calibrating run
       (``cal_ac``, 20 samples) gives codes from 4 to 30. Without mismatch
       the codes split by 0 to 4 (see the note on the polarity split). The
       replica's pair and loads and the comparator's input pair need more
       area.
     - Listed in ``signoff/pending``, with the runs at ss_hot and ff_cold
       with the offset forced and IBIAS at 90% and 110%.
   * - R3
     - With the X- output dead, LPO is R2 and C2 alone, and every binding row
       still passes.
     - major
     - Project rows lpo_shape_gain and lpo_shape_phase hold the LPO gain and
       phase at 100 kHz against 10 kHz at every corner.
     - ``cal_ac``: -1.4 to -4.0 dB and -76.4 to -80.8 deg over the corners.
       The planted fault ``tests/faults/open_x_minus.patch`` fails
       lpo_shape_gain.
   * - R4
     - The edge that strobes the comparator also resets the ramp and sets
       the next bit, so the decision is read against a moving ramp or a
       cycle late.
     - major
     - A trial takes four cycles. The reset opens and the step reaches the
       replica on one edge, the step ends two periods later, the comparator
       is strobed on the falling edge after that with the ramp and the code
       held, and the decision is registered on the next rising edge, where
       the next trial starts. Calibration takes 44 cycles.
     - ``cal_ac`` cycles (44 at every corner).

Review of the first build
-------------------------

A reading of the first build against the plan found the faults below. The
figures in the last column come from ``signoff run signoff/biquad.toml`` at
the revision that carries this file unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - DR12
     - The replica integrated its own offset for 2.5 us and the step for
       2 us, and the mean of the two searches overshoots by the square of
       the split (one part at 106.06 kHz with codes 31 and 7).
     - major
     - The replica is chopped at mid-window: its inputs are swapped (SWAP)
       and two crossbars exchange its pair drains and its mirror devices
       (CHOP), so its own offset integrates to nearly zero. Its output is
       steered onto Crep only inside the window (STEP) and waits on the
       ramp's reset level outside it.
     - ``replica_dc`` over 20 samples at tt: offset sigma 1.67 mV in either
       chop state, 0.29 mV chopped. ``f0_mismatch`` (20 samples at tt):
       98.98 to 101.32 kHz, sigma 0.70% (core extracted). The 60-sample run and the forced-offset runs are in the
       record of runs outside CI.
   * - DR13
     - The ss corners had no trim margin left with IBIAS at 90%.
     - major
     - The DAC's unit is IBIAS/39 (first IBIAS/44, then IBIAS/40), which
       centres the range between the ss corners at 90% and ff_hot at 110%.
     - Rows trim_ibias_low, trim_ibias_low_cold and trim_ibias_high. With
       the unit at IBIAS/40, ss_cold with IBIAS at 90% had codes 31 and 30
       (margin 0), which the model's IBIAS record found. With IBIAS/39 the
       margins are 2 at ss_cold and ss_hot with IBIAS at 90% and 1 and 3
       at ff_hot and ff_cold with IBIAS at 110% (see the note on the trim
       range at ss_cold).
   * - DR14
     - Stage 2's output mirrors lie outside the calibration loop (gain
       sigma about 2.35%).
     - major
     - Taking X+ and X- straight from stage 2's drains was built and failed
       the noise row (R5 below), so stage 2 keeps one quad with mirrored
       outputs. The copies stay small for their pole.
     - Rows stage2_match and stage2m_match (20 samples at tt): 0.556% (X+)
       and 0.509% (X-) against 0.5% on the schematic, 0.487% and 0.478% with
       the core extracted, and 0.639% and 0.511% on the new draw that the
       DAC's unit at IBIAS/39 gives. They are listed in ``signoff/pending``.
   * - DR15
     - A second analysis in the ngspice process that holds d_cosim can hang.
     - major
     - The calibrating transient runs alone in that process
       (``benches/biquad_cal.sp``). The operating point, AC and noise at the
       frozen code run in a second process (``biquad_ac.sp``,
       ``biquad_noise.sp``) with the same header, seed and netlist. No bench
       has a time limit of its own.
     - Row mismatch_draw: the two processes differ by at most 0.0012 mV in the 20 samples of f0_mismatch.
   * - DR16
     - Each VDTA stage was one differential pair, not the specification's
       two cross-coupled pairs.
     - major
     - Each stage is a cross-coupled quad (two pairs with their inputs
       swapped and their drains joined crosswise, each on its own tail).
       The replica is an exact copy of stage 1, which carries the replica's
       switches held straight.
     - Every row at every corner on the restored core (README results).
       The noise breakdown is in the note on output noise.

Review of the changes to the plan
---------------------------------

The changes listed below were reviewed by reading and calculation against
the specification and the plan alone, before the restored core was
simulated as a whole.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - R5
     - With current-source loads stage 2 has no common-mode rejection. Its
       tail, load and load-bias noise reaches LP through R2 (about 124 uVrms
       a tail at 0.12 V of Vdsat), past 250 uVrms before flicker.
     - major
     - Stage 2's outputs are the difference of its two drain currents,
       through PMOS copies and degenerated NMOS sinks.
     - The direct outputs gave 414 uVrms at tt (see the note on the stage 2
       outputs). ``noise`` now gives 237.5 uVrms at tt.
   * - R6
     - The comparator's offset splits the two searches by about 0.34 mV a
       code at the top of the range, so at ss_hot with IBIAS at 90% a
       3-sigma offset clips one search at 31.
     - major
     - A four times larger input pair was tried and loaded RAMP differently
       at each corner (see the note on the comparator's input pair). An
       auto-zeroed preamplifier ahead of the latch failed under mismatch at
       ss_hot (see the note on the auto-zeroed preamplifier). The replica now
       waits in its second half's chop state, so that its offset no longer
       leaks through the chopper (see the note on the offset split). Not
       fixed for the comparator, whose offset sigma stays 0.70 mV.
     - Forced-offset runs outside CI, listed in ``signoff/pending``.
   * - R7
     - A mirror matched to 0.5% at 0.23 uA puts its pole near the filter
       band, which raises Q and starves the replica's ramp.
     - major
     - The mirror loads stay 1/12 lvt (pole near 2.5 MHz). The PMOS load
       cascodes are 10/5, because the mirror and the copies sit near triode
       and follow the cascodes' thresholds. The remaining ratio error is
       carried in the random line of the f0 budget.
     - Row replica_match: 0.541% against 0.5% on the schematic, 0.567% with
       the core extracted, and 0.409% on the new draw that the DAC's unit at
       IBIAS/39 gives, where it passes. The large-mirror attempt gave Q 1.29
       and both codes at 31 at tt (see the note on the mirror pole).
   * - R8
     - The replica's gates change three times in each window (step, chop,
       step end), and each change pushes channel charge against the signal
       in both polarities, about 5% of the ramp.
     - minor
     - Crep and Cref are re-centred to 50 x 46.8 um.
     - ``cal_ac`` f0 at every corner, core extracted: 99.98 to 101.26 kHz.
   * - R9
     - Held at VCM outside the window, the replica's output dumps its charge
       onto Crep in polarity A only.
     - minor
     - Outside the window the output waits on RS, the ramp's own reset
       level (the tap in polarity A, VCM in polarity B).
     - ``cal_ac`` codes of the two searches at every corner: 14 and 15 at tt, 25 and 24 at ss_cold and ss_hot, 5 and 7 at ff_hot, 6 and 9 at ff_cold (core extracted).
   * - R10
     - The HP offset that shows the two processes' draws could be read
       before the last code change has settled.
     - minor
     - None needed: the offset is averaged from 60 to 70 us, 13 us after
       DONE, about six time constants of the pole pair.
     - Row mismatch_draw (see DR15).

Review of the complete build
----------------------------

A reading of the complete build, with runs outside CI at conditions and
seeds that CI does not use, found the faults below. The figures in the last
column come from ``signoff run signoff/biquad.toml`` and ``signoff run
signoff/core.toml`` at the revision that carries this file unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it gave
   * - DR17
     - Q sat at 0.941 at ss_hot against 0.95 (0.948 over 12 mismatch samples
       at seeds that CI does not use), because R1 was centred on an earlier
       core.
     - major
     - R1 went to 179.5 um (179 kOhm at tt, from 193 kOhm) and R2 with it
       to 1413 um, so that the LP noise did not rise (see the note on the Q
       centre). DR22 later made R1 wider and re-centred both.
     - Row q_centred (Q at least 5% inside both limits) at every corner:
       Q 0.531 to 0.903, between 5.2% (ss_hot) and 36.8% (tt) inside the
       nearer limit, with R1 as DR22 leaves it. Row q_mismatch_ends over the
       5-sample sets at ss_hot and ff_cold: 0.531 to 0.912. ``noise`` at tt:
       238.0 uVrms, 5.0% under 250.
   * - DR18
     - The two searches split by 2 to 4 codes with nominal devices, because
       the REF switch took twice the ramp reset switch's charge when the
       sample ended, and the comparator's floating tail dragged REF and RAMP
       through the window. cmp_pol could not see it.
     - major
     - The REF switch and its level select are the same devices as the ramp
       reset's on the same drive, so their injections cancel at the
       comparator in both polarities. The comparator holds its tail at VDD
       while it precharges, and its strobe ends with the reset cycle. cmp_pol
       runs one trial in the SAR's sequence with the core's reset gate, the
       ladder, a loaded VCM and the top level's capacitors (see the note on
       the polarity split).
     - ``cal_ac`` codes of the two searches: 13 and 13 at tt, 24 and 22 at ss_cold and ss_hot, 5 and 5 at ff_hot, 6 and 6 at ff_cold (within 2 with IBIAS at 90% and 110%). Row cmp_polarity
       (sampling error that splits the searches): -0.022 to 0.001 mV. Row
       cmp_polarity_mean is not met (0.062 to 0.149 mV against 0.1 mV) and is listed
       in ``signoff/pending``.
   * - DR19
     - f0 was centred by balance. Crep is 6.4% under C1 to offset a ramp
       shortfall of 8 to 10% that moves with the code, and the core's trim
       bench, without the comparator and the sampled reference, landed 2%
       under the whole circuit.
     - major
     - Not removed. The shortfall was measured apart at codes 2, 16 and 29
       (tail lost after the step 4.6 to 6.5%, chop with the step on 2.9 to
       4.2%, steering charge 0.3 to 0.4%, RAMP's own capacitance 1.1%). A
       five-cycle trial with Crep sized from node capacitances removed it
       (ramp gain referred to its ideal 1.2540 to 1.2580 at the five
       corners), but it exposed the stages' excess phase (f0 1.0 to 2.7% low
       at the ff corners) and a 3-code split at ff_hot that took the trim
       margin with IBIAS at 110% to 0. It was not kept (see the notes on the
       ramp shortfall and the stages' excess phase). core_trim now carries
       the comparator on its ramp and REF sampled from bq_ladder onto Cref.
     - Row core_f0_centred in ``signoff/core.toml`` (98.5 to 101.5 kHz):
       98.92 to 99.98 kHz. The whole circuit's f0: 98.89 to 99.65 kHz.
   * - DR20
     - The comparator's offset at 3 sigma still puts one search on a rail at
       the trim range's ends.
     - major
     - Not fixed. With the tail held the offset sigma is 0.597 mV (20
       samples at tt). A 5-bit DAC with its step under 4% spans at most
       2.24, and the codes at ss_hot with IBIAS at 90% and at the ff
       corners with 110% leave 1 to 2 codes. offset_split stays in
       ``signoff/pending`` with four attempts (see the note on the offset
       split).
     - ``make forced-offset`` at 1.79 mV (3 sigma): one search on a rail in
       all 12 cases, f0 97.9 to 100.8 kHz (core from its schematic).
   * - DR21
     - Stage 2's X+ match missed its 0.5% budget, the X- row guarded a
       figure that X- does not set, and 20 samples leave a sigma about 16%
       uncertain.
     - major
     - The three match rows are judged on 60 samples of a DC bench of their
       own (``benches/core_match.sp``). The X- row is replaced by lp_share_match,
       X- over X+, which sets the LP gain. Stage 2's copies at 1/12 read
       0.604% but raised Q to 1.02 at ss_hot and were taken out. Each pair
       tail moves the ratio by 0.40%/mV against 0.05%/mV for a copy, so the
       tails, not the mirrors, set it (see the note on the replica match).
     - ``core_match`` over 60 samples at tt: replica 0.487%, stage 2 X+
       0.633% (not met, listed in ``signoff/pending``), X- over X+ 0.381%.
   * - DR22
     - Q was 0.488 at ss, 0 C, 1.62 V with res and cap low. The BP fit
       read 0.506.
     - major
     - R1 0.69 um wide. Q read from the pole pair of BP and HP.
     - ``signoff/passives.toml``: Q 0.507 to 0.938.

Changes to the plan
-------------------

The design departs from the plan in the points below. Each was in the
review of the changes above, except the DAC's unit, which is a re-centring
inside the plan's rule.

* Stage 2 is one quad whose two drain currents are copied by PMOS mirrors to
  HP and LP and subtracted there by degenerated NMOS mirrors (R5), instead of
  outputs taken straight from its drains.
* The replica is chopped at mid-window, and outside the window its output
  waits on the ramp's reset level. Between windows it is held in the chop
  state of the second half, so that its offset turns over at the window's
  start as it does at mid-window.
* R2 is 1.46 MOhm and C2 is 6.0 pF, for the output noise (see the note on
  output noise), and R1 is 186 kOhm and 0.69 um wide so that Q sits
  between its limits (DR17, DR22).
* Crep and Cref are 50 x 46.8 um, 6.4% smaller than C1, which centres f0
  against the replica's gate charge (R8).
* bq_ladder switches the replica's step input between VCM and the tap, so
  the step reaches the replica only inside the window.
* A trial takes four clock cycles and the comparator is strobed on a falling
  edge, so calibration takes 44 cycles instead of 34.
* The DAC's unit is IBIAS/39.
