Calibration: codes split between the polarities
===============================================

The two searches should differ only by the replica's and the comparator's
offsets, which are under 0.1 mV without mismatch. With nominal devices they
split by 2 to 4 codes. The reset switch on RAMP was first a pair of 8 um
devices, sized when it carried the replica's signal current, and was cut to
2 um (MRS) once the step moved into the window. The split then stood at 15
and 17 at tt, 25 and 25 at the ss corners, 5 and 9 at ff_hot and 6 and 10 at
ff_cold (sign-off run, earlier core). Later cores gave 13 and 14 at tt.

Cause
-----

An earlier version of this note blamed the reference switch's leakage for
REF's drift after the sample (1.33 mV below T2 at the switch's opening,
0.78 mV at the strobe, at ff_cold). That was wrong. An off-state run of the
switches gives time constants of 14 to 58 ms, and the runs below show REF
flat to 1 uV between the opening and the strobe once the comparator is held
still.

The terms were separated in a copy of the top level (core extracted, the
other blocks from their schematics) driven at its SAR pins by PWL sources
with the SAR's sequence, at a fixed code of 14 (24 at ss_hot), two trials in
each polarity, saving REF, RAMP, T1, T2, VCM and the comparator's tail.
Variants held the step off, held the core's replica off, or held the
comparator's tail at VDD while it precharged. Figures are in mV, A then B,
from the second trial of each polarity.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ff_cold
   * - REF switch injection at its opening (4/0.5 lvt gate, two fingers)
     - -0.77, -0.87
     - -1.22, -1.21
   * - ramp reset injection at its opening (MRS, 2 um)
     - -0.40, -0.34
     - -0.62, -0.53
   * - step's kick kept on REF (with the step less without it)
     - +0.003, +0.009
     - +0.25, +0.01
   * - drift of REF from the opening to the strobe, floating comparator tail
     - +0.77, +0.53
     - +0.82, +0.50
   * - drift of REF from the opening to the strobe, tail held (leakage)
     - under 0.001
     - under 0.001
   * - A's excess at the comparator less B's, at the strobe
     - +0.68
     - +1.07

The split is the injection of the two switches that end the sample. REF and
RAMP both fall when their switches open, and in each polarity one of them is
the reference and the other the ramp's start. A charge that lowers REF helps
A and hinders B, and one that lowers RAMP does the opposite, so the two
cancel only if they are equal. The REF switch had twice MRS's channel, so
its larger share split the codes. The step's kick reaches REF through the
opening switch only at ff_cold in A, and then by an amount that depends on
the edges' exact timing.

The drift that the earlier note saw is the comparator's. While CLK is low
the StrongARM's tail node floats, and it charges up through the input pair
in weak inversion for microseconds (0.475 to 0.547 V over the window at tt).
The pair's gate charge follows it and lifts RAMP and REF together, by
different amounts in the two polarities because the two gates sit at
different voltages. It moved the split by 0.01 mV, but the error that the
mean of the two codes keeps by about 0.2 mV at tt. The comparator's
precharge kick also reached REF and RAMP only 0.5 us before the sample
ended, and at ss_hot they were still 0.08 mV from their taps through T2.

Fix
---

- The REF switch (M6, M7 in bq_ladder) is now the same lvt pair as MRS
  (2/0.5 and 2/0.35) on the same drive, and the ladder's level select is the
  same as the core's ramp level select (8/0.5 and 8/0.35). In A REF takes
  its charge at VCM and RAMP at T2, in B the other way round, so the two
  injections cancel at the comparator in both polarities.
- bq_cmp holds its tail at VDD through M26 (pfet 1/0.15) while CLK is low.
  The input pair is off, so RAMP and REF carry a fixed load through the
  window.
- The SAR ends the strobe on the rising edge that starts the reset cycle
  rather than half a period later (cmp_clk is the negative-edge strobe gated
  by phase 3). The precharge kick has a whole period to settle, and the
  comparator's output latch holds the decision.

The figures in this section and the next come from the four-cycle
sequence. The five-cycle trial is covered under its own heading below.

With the matched switches alone the split at the comparator fell from
+0.68 to -0.20 mV at tt and from +1.07 to -0.11 mV at ff_cold, but grew from
-0.20 to -0.41 mV at ss_hot. With all three changes it is -0.20 mV at tt and
-0.39 mV at ss_hot, and REF and RAMP leave their taps by the matched
injection only (-0.35 and -0.39 mV at tt).

What is left
------------

The rest is the replica's. With the switch terms gone, the ramp travels
0.2 mV (tt), 0.44 mV (ss_hot) and 0.05 mV (ff_cold) further in B than in A,
beyond the reset injection. Holding chop and swap still through the window
halves it at ss_hot, and reversing chop's direction in B does not change it,
so it follows the replica's exchange at mid-window and not one switch's
glitch. The extracted coupling of RAMP to STEP and STEP_B (2.5 and 2.2 fF)
is not the cause (removing it moved the split by 0.003 mV).

cal_ac with nominal devices on the four-cycle sequence (core extracted):

.. list-table::
   :header-rows: 1

   * - IBIAS
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - 100%
     - 13, 13
     - 24, 22
     - 5, 5
     - 24, 22
     - 6, 6
   * - 90%
     - 17, 17
     - 30, 28
     - 8, 8
     - 29, 28
     - 9, 10
   * - 110%
     - 10, 9
     - 19, 18
     - 2, 2
     - 19, 18
     - 3, 3

The codes are within 1 of each other everywhere except at ss_cold (100% and
90%) and ss_hot (100%), where the replica's term splits them by 2. f0 lies
between 98.58 and 100.42 kHz in these 15 runs. With the matched switches
alone (the comparator and the SAR as before) the same runs gave 99.35 to
101.26 kHz, the old circuit's f0 to 0.01 kHz at four corners and 0.5% lower
at ss_hot, so the switch change leaves f0 in place. Holding the comparator's tail moved f0 down by 0.8% at
tt and 2.1% at ff_cold, because the drift that it removes had lifted REF
ahead of the ramp in both polarities. Crep's centring has to take this in.

Five-cycle trial
----------------

In the five-cycle trial the output steering follows the ramp reset, so the
replica's output node joins RAMP when the reset opens (E0) and stays on it
to the reset at E4. With the matched switches, the held tail and the new
sequence, cal_ac (core extracted, nominal devices) gives codes 12 and 13 at
tt, 3 and 6 at ff_hot and 24 and 23 at ss_hot. With IBIAS at 110% ff_hot
gives 0 and 3, so its trim margin is 0.

The terms were separated in the whole circuit (core extracted, the other
blocks from their schematics) driven at its SAR pins by PWL sources with
the five-cycle sequence, two trials in each polarity at a fixed code (12 at
tt, 4 at ff_hot, 24 at ss_hot), with a tolerance of 1e-4. Figures are in
mV from the second trial of each polarity, read just before the strobe
(E3). A's and B's excess is how far the ramp has passed REF in its own
direction. The ramp's end is taken against the reset level plus 1.257 times
the step, in the ramp's direction.

.. list-table::
   :header-rows: 1

   * - term (A, B)
     - tt
     - ff_hot
     - ss_hot
   * - excess at the comparator
     - -0.305, -0.750
     - +0.330, -1.036
     - -0.021, +0.365
   * - A's excess less B's
     - +0.445
     - +1.366
     - -0.387
   * - REF against its tap (the same from the opening to the strobe)
     - -0.298, -0.329
     - -0.437, -0.483
     - -0.158, -0.185
   * - ramp's end against its ideal
     - -0.600, -0.418
     - -0.104, -0.550
     - -0.175, +0.552
   * - RAMP at the strobe without the step, against its reset level
     - -0.067, -0.136
     - +0.233, +0.164
     - -0.332, -0.397
   * - RAMP without the step, output steering held on RS (MRS alone)
     - -0.339, -0.281
     - -0.495, -0.415
     - -0.190, -0.149

The ladder's taps contribute nothing (T2 lies within 0.003 mV of VCM less
1.257 times the step), and the step itself contributes 0.05 mV at ff_hot
(the ramp's end with the step less that without it is -0.34 mV in A and
-0.39 mV in B). The split is there without the step, so it is not the gate
charge of the step's edges. The strobe lowers RAMP and REF alike by 28 mV (tt)
to 35 mV (ff_hot), and the comparator's output at E4 agrees with the sign of
the excess just before the strobe in every trial, so the ramp's integration
from E3 to E4 does not enter.

MRS alone still matches the REF switch (-0.455 against -0.477 mV at ff_hot,
the mean of the two polarities). What no longer matches is the replica's
share of RAMP, which now reaches the ramp for three periods. Averaged over
the polarities it is +0.21 mV at tt, +0.65 mV at ff_hot and -0.20 mV at
ss_hot, and it is the whole split. At ff_hot it holds two parts:

- The steering's charge at E0 (MO turning on, MH turning off), +0.24 mV in
  A and +0.23 mV in B at ff_hot. This was read with chop and swap held and
  no step, against the run with the steering held on RS.
- The replica's output current with no input, which the chop does not
  cancel. An operating point of the extracted core with RAMP held at 0.9 V
  and the replica's bias near mid-scale from a bench source gives 0.43 and 0.64 nA in the two chop states at ff_hot (0.11 and 0.14 nA
  at tt, -0.12 and -0.21 nA at ss_hot). It falls by about 1 nA per volt of
  RAMP and would be zero near the mirror's diode node (1.30 V at ff_hot,
  1.01 V at tt, 0.79 V at ss_hot), so it is the output resistance of the
  replica's cascoded mirror (about 1 GOhm) with RAMP 0.4 V below the
  diode at ff_hot. Over the three periods it moves RAMP by +0.3 mV at
  ff_hot, in the same direction in both polarities.

The chop's turnover at E1.5 kicks RAMP by -0.98 mV in A and +0.67 mV in B
at ff_hot (step off), mostly in each polarity's own direction, so it moves
the mean. The part common to both polarities, -0.16 mV, lowers the split a
little. The turnover at E0 could not be read apart from the steering's
charge.

A dummy of the steering on REF (the same 1 um switches between REF and SEL
on SMP and SMP_B) was tried. It raised REF by 0.32 mV at ff_hot and cut the
split at the comparator to +0.707 mV at ff_hot and -0.017 mV at tt. cal_ac
then gave 3 and 5 at ff_hot (1 and 2 at 110%, 7 and 8 at 90%), but 24 and 22
at ss_hot (29 and 27 at 90%, 19 and 18 at 110%), because the output
resistance term changes sign with the supply. cmp_pol, which holds the
replica off, cannot carry the steering's charge: connecting the steering
to RAMP there adds the off replica's output and moved the ramp's start by
1.1 mV at tt, and the ff_hot run made no measurement. The dummy was taken
out.

The five-cycle trial was not kept (see the note on the ramp shortfall), so
this revision runs the four-cycle sequence with the matched switches and the
held comparator tail. The split that is left in the five-cycle trial is the
replica's output current with no input. It can only be removed in the replica, for example
by biasing its output cascode so that the mirror's diode node sits near
RAMP's level, or by raising the replica's output resistance. Neither is in
the ramp reset, the sample switches, the ladder or the sequence.

cmp_pol
-------

cmp_pol used to hold the step high, feed VCM without a load, reset the ramp
through an ideal switch and load both inputs with 50 x 50 um capacitors, and
it measured the threshold at the comparator's own inputs, which no sampling
error can move. It now runs one trial as the SAR does, through the kit's
drivers, with the core for its ramp reset gate and for its loads on VCM, T1
and T2, the ladder, the DAC at mid scale and Crep and Cref at the top
level's size. The core's replica is held off and a bench current stands in
for it through the window. The threshold is searched on that current, and
it is referred to the ladder taps by the errors of REF and RAMP at the
strobe, which a run with the current off gives. It prints the split
(sample_split_mv, held to 0.1 mV) and the error that the mean keeps
(pol_diff_mv, twice that error, also held to 0.1 mV).

.. list-table::
   :header-rows: 1

   * - cmp_pol (mV)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - sample_split_mv
     - -0.007
     - -0.001
     - -0.022
     - 0.001
     - -0.021
   * - pol_diff_mv
     - 0.104
     - 0.062
     - 0.149
     - 0.085
     - 0.137

On the old ladder and comparator (with this revision's SAR timing) it reads
-0.445 and 0.292 mV at tt. The old bench read -0.014 mV on the same circuit.
The mean's term left over comes from the two switches' injection, which is
0.02 to 0.06 mV (REF) and 0.04 to 0.10 mV (RAMP) larger at T2's level than
at VCM's, and stands in ``signoff/pending``.
