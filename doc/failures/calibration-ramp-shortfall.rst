Calibration: the replica's ramp shortfall
=========================================

With the window equal to the step (the output steering driven by STEP, the
chop at mid-window), the replica's ramp fell 7.6 to 10.8% short of stage 1's
gm times two periods over its capacitance, more at low codes, and Crep was
held 6.4% under C1 to make up for it. The shortfall was taken apart at codes
2, 16 and 29 with the extracted core at tt, in copies of replica_chop with
Crep equal to C1 and a tolerance of 1e-4 (the default 1e-3 moves a 30 mV
ramp by up to 0.5%). Each share is given as a fraction of the ideal ramp.

.. list-table::
   :header-rows: 1

   * - cause
     - how it was isolated
     - code 2
     - code 16
     - code 29
   * - replica's lag: the tail after the step ends went to RS
     - window held open 0.5 us past the step
     - 6.5%
     - 5.2%
     - 4.6%
   * - chop with the step on: the pair gates move by the step at mid-window
     - unchopped trials with the same window
     - 4.2%
     - 3.4%
     - 2.9%
   * - charge of the output steering (MO, MH)
     - half the difference of the two polarities' ramps without the step
     - 0.4%
     - 0.3%
     - 0.3%
   * - capacitance of RAMP and the replica's output node (58 fF)
     - ramps with Crep at 50 and 40 um, and AC at RAMP
     - 1.1%
     - 1.1%
     - 1.1%

Opening the window 0.3 us before the step changed nothing, so the lag costs
only its tail. The steering charge is nearly the same in both polarities, so
the mean of the two searches removes most of it.

A five-cycle trial was built and tried to remove the shortfall at its
source. The ramp reset opened on a rising edge, the output steering
followed the reset, so the ramp integrated from there to the strobe three
periods later, and the step was applied for one period from that edge and
again for one period from the falling edge 1.5 periods later. The chop
turned over on that falling edge, when the replica had carried no signal
for half a period, and the step's gate charge left and returned inside the
integration. Crep was sized from node capacitances rather than from the
shortfall. HP and BP carry 279 and 244 fF in the extracted core, and RAMP
carries 58 fF from the core and 80 fF from the comparator's input with
Cref on its other input, so Crep was C1 plus 123 fF (50 x 51.2 um).

With that trial replica_chop referred each code's ramp gain to stage 1's
chord gm and the capacitance at RAMP weighed in the same run, and read
1.2540 to 1.2580 over codes 2, 16 and 29 at the five corners (target
1.257, extracted core). The shortfall was gone. The whole circuit then
calibrated to 100.04 kHz at tt, 100.34 at ss_cold, 100.54 at ss_hot, 98.10
at ff_hot and 98.01 at ff_cold (cal_ac, before the reference switch was
matched and the comparator's tail held). The ff corners sat about 2% below
the others, which is the stages' excess phase that the old shortfall hid
(see the note on the stages' excess phase).

The trial was not kept. With the matched reference switch and the held
comparator tail beside it, cal_ac gave f0 of 98.28 kHz at tt, 97.84 at
ff_hot and 99.88 at ss_hot, and codes 3 and 6 at ff_hot. With IBIAS at 110%
ff_hot returned codes 0 and 3, so the trim margin row at that point (met
before) fell to 0. The split there comes from the replica's output current
with no input, which reaches RAMP for three periods in that trial (see the
five-cycle section of the note on the polarity split). The codes also sit
lower in the range, because the calibration no longer asks for the
shortfall's extra current at the ff corners' low codes.

This revision keeps the four-cycle trial and Crep and Cref at 50 x 46.8 um,
which still centres f0 by balance. Removing the shortfall needs, together:
the replica's output current at zero input removed (its output cascode
biased so that the mirror's diode sits near RAMP, or a higher output
resistance), the stages' excess phase cut (shorter mirrors, with Q and the
match rows checked again), and the trim range moved up by about two codes.
