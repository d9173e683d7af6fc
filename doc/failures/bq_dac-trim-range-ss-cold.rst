bq_dac: no trim margin at ss_cold with IBIAS at 90%
===================================================

With the DAC's unit at IBIAS/40 the sign-off held the trim margin with IBIAS
at 90% at ss_hot only, where it was 1 LSB. The model's IBIAS record
(``make model-ibias``) showed both of the model's searches ending on code 31
at ss_cold as well, and the transistors confirmed it: codes 31 and 30,
margin 0, f0 100.49 kHz (``signoff sim signoff/biquad.toml cal_ac --corner
ss_cold --at ibias=0.9``, core extracted). ss_cold needs as much trim
current as ss_hot, because its lower gm/I at low supply offsets its colder
temperature.

The unit is now IBIAS/39 (39 reference devices in the generator). A larger
unit lowers every code, and the top codes most, since a code counts units
above a fixed base of 26. With the same runs:

========= ===== =================== ===================
corner    IBIAS codes, unit /40     codes, unit /39
========= ===== =================== ===================
ss_cold   90%   31 and 30, margin 0 29 and 29, margin 2
ss_hot    90%   30 and 30, margin 1 29 and 28, margin 2
ff_hot    110%  margin 2            1 and 4, margin 1
ff_cold   110%  margin 3            3 and 5, margin 3
========= ===== =================== ===================

f0 stays within 99.46 to 101.26 kHz over the five corners with IBIAS at
90%, 100% and 110%, and the DAC's span and step are unchanged (they are
ratios of units). The least margin over the range is now 1 LSB at ff_hot
with IBIAS at 110%, where polarity A ends on code 1 because of the
polarity split.

The change renumbers the DAC's devices, so every mismatch sample draws anew
under the same seeds. On the new draw the replica's gm match over 20
samples at tt is 0.409% (0.567% before) and stage 2's X+ and X- matches
are 0.639% and 0.511% (0.487% and 0.478% before). The three sigmas sit
about the 0.5% limit either way, and 20 samples estimate a sigma only to
about 16%, so none of these rows is settled by one draw. The stage 2 rows
are listed in ``signoff/pending`` with these figures.
