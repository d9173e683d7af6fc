bunting-biquad datasheet
========================

bunting-biquad is a second-order Butterworth low-pass filter at 100 kHz
with a self-calibrating corner frequency, for the battery-current sense
channel of a power-management chip. It is built on SKY130 1.8 V devices.
The filter is one voltage differencing transconductance amplifier (VDTA)
with three MIM capacitors and a res_high_po resistor, in the voltage-mode
connection of Pandey, Pandey and Singhal, "Single VDTA Based Dual Mode
Single Input Multioutput Biquad Filter", Section 2. After reset a
successive-approximation search trims the bias of both VDTA stages through
a 5-bit current DAC until a replica of the first stage integrates a
reference step to 1.257 times its size in two clock periods. The search
runs once in each polarity and applies the mean of the two codes, and the
replica, the reference ladder and the comparator are then powered down.
LPO is buffered for a 2 pF ADC load, and DONE is asserted after 44 clock
cycles.

Sources of the figures
----------------------

Every figure below names its source in the column or line beside it.

extracted
    The whole circuit with bq_core extracted from its drawn layout
    (capacitance only) and the other blocks from their schematics, in
    ``signoff run signoff/biquad.toml`` on this revision.
schematic
    A block bench on the blocks' schematics (bq_core extracted where it takes
    part), in the same run.
core
    bq_core alone, extracted, in ``signoff run signoff/core.toml`` on this
    revision.
model
    The Verilog-A model (``model/bunting_model.va``) with its parameters
    fitted at each corner to block runs, in the model bench of the same run,
    or in the make target named beside it.
logic
    The SAR's RTL in Icarus (``sar_tb``), or its routed netlist from the stock
    OpenROAD flow (``sar_flow``), in the same run.
estimate
    Computed from device sizes, as said beside it.

The corners are those of the specification: tt (1.80 V, 27 C), ss_cold
(1.62 V, 0 C), ff_hot (1.98 V, 85 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, 0 C), with the res and cap corners following the process. Devices
are nominal unless a mismatch run is named. Mismatch runs use the fixed
seeds 1 to 20.

Ports
-----

========  =========  ===================================================================================================================
port      direction  function
========  =========  ===================================================================================================================
VDD, VSS  supply     1.62 to 1.98 V
VIN       input      filter input at VCM, DC-coupled to LPO through R2
VCM       input      0.9 V common mode and calibration reference
IBIAS     input      0.5 uA at 27 C, proportional to absolute temperature
CLK       input      1 MHz calibration clock
RST_N     input      held low while VDD ramps and for at least 5 us after VDD and IBIAS are up; a calibration starts when it is released
LPO       output     buffered low-pass output, about VCM minus one Vgs
BPO, HPO  output     unbuffered band-pass and high-pass nodes
DONE      output     high once the calibration has finished
========  =========  ===================================================================================================================

BPO and HPO are the filter's own high-impedance nodes, so any load on them
detunes the filter. The SAR logic (``rtl/bunting_sar.sv``) connects to the
analog top level through the SAR_* pins listed in
``spice/bunting_biquad.spice``.

Operating conditions
--------------------

===========  ==================================================
condition    range
===========  ==================================================
supply       1.62 to 1.98 V
temperature  0 to 85 C
IBIAS        0.5 uA at 27 C, PTAT, within 10%, through 100 MOhm
VCM          0.9 V through 1 kOhm
CLK          1 MHz, 5 ns edges, 100 Ohm source
input        50 mVpp at VCM
LPO load     2 pF
RST_N        low until at least 5 us after VDD and IBIAS are up
===========  ==================================================

Characteristics
---------------

============================================  =============  =========  =======  =======  =======  ======  =======
figure                                        limit          source     tt       ss_cold  ff_hot   ss_hot  ff_cold
============================================  =============  =========  =======  =======  =======  ======  =======
f0 after calibration (kHz)                    94 to 106      extracted  99.11    99.62    98.93    99.33   98.86
Q after calibration                           0.50 to 0.95   extracted  0.694    0.864    0.559    0.903   0.531
Q, distance from the nearer limit (%)         at least 5     extracted  36.8     10.0     11.7     5.2     6.1
THD at LPO, 50 mVpp at 10 kHz (%)             at most 2      extracted  0.0053   0.0051   0.0078   0.0094  0.0056
calibration (cycles)                          at most 64     extracted  44       44       44       44      44
trim margin (LSB)                             at least 1     extracted  13       7        5        7       6
supply current (uA)                           at most 16     extracted  7.16
LPO noise, 100 Hz to 1 MHz (uVrms)            at most 250    extracted  238.0
rejection, 10 kHz over 1 MHz (dB)             at least 30    extracted  37.29
LPO gain, 100 kHz over 10 kHz (dB)            -7 to 0        extracted  -2.77    -1.39    -3.78    -1.11   -3.98
LPO phase, 100 kHz against 10 kHz (deg)       -95 to -65     extracted  -80.31   -81.56   -78.37   -82.19  -77.59
model f0 after calibration (kHz)                             model      98.99    99.88    99.41    99.63   100.10
model Q after calibration                                    model      0.691    0.880    0.547    0.919   0.528
model f0 against transistors (%)              at most 3      model      0.12     0.27     0.48     0.31    1.25
buffer phase margin (deg)                     at least 45    schematic  63.35    65.52    61.69    67.87   59.43
replica linearity                             at least 0.99  schematic  0.997    0.996    0.998    0.998   0.996
sampling error that splits the searches (mV)  -0.1 to 0.1    schematic  -0.0073  -0.0005  -0.0224  0.0008  -0.0210
threshold A less B at the taps (mV)           -0.1 to 0.1    schematic  0.104    0.062    0.149    0.085   0.137
DAC span                                      at least 2.1   schematic  2.18     2.17     2.19     2.17    2.19
largest DAC step (%)                          at most 4      schematic  3.79     3.78     3.82     3.78    3.82
output resistance at BP (MOhm)                at least 40    schematic  811.6    799.8    777.6    677.5   801.6
output resistance at HP (MOhm)                at least 40    schematic  1117     1028     1094     809.2   1167
output resistance at LP (MOhm)                at least 40    schematic  1127     1037     1104     814.4   1178
core f0 after its own trim (kHz)              94 to 106      core       99.39    99.94    98.90    99.39   99.35
============================================  =============  =========  =======  =======  =======  ======  =======

f0 is read by a second-order fit at BP. Q is that of the pole pair nearest
f0 in a fit to BP and HP that also holds the stages' own poles above f0,
which the second-order fit would fold into Q. The noise is a ``.noise``
estimate at the frozen code, because ngspice's devices are silent in
transient. The supply current counts VDD, the IBIAS
pin and VCM after calibration. The model rows give the model's f0 and Q
after its own calibration, and the agreement row compares that f0 with the
transistors' after theirs. The model's codes lie within half a code of the
transistors' at every corner, and its Q reads 0.016 high at the ss
corners.

These figures hold at one corner or under mismatch:

====================================================  ============  =========  =================================
figure                                                limit         source     result
====================================================  ============  =========  =================================
f0, 20 mismatch samples at tt (kHz)                   94 to 106     extracted  98.54 to 100.20, sigma 0.51%
f0, 5 samples each at ss_hot and ff_cold (kHz)        94 to 106     extracted  99.01 to 100.09
Q, the same samples                                   0.50 to 0.95  extracted  0.531 to 0.912
trim margin, the same samples (LSB)                   at least 1    extracted  1 to 8
trim margin, IBIAS at 90%, ss_hot and ss_cold (LSB)   at least 1    extracted  2 and 1 (f0 99.41 and 100.28 kHz)
trim margin, IBIAS at 110%, ff_hot and ff_cold (LSB)  at least 1    extracted  2 and 3 (f0 98.36 and 98.47 kHz)
replica gm over stage 1, sigma of 60 samples (%)      at most 0.5   schematic  0.487
stage 2 X+ gm over stage 1, sigma of 60 samples (%)   at most 0.5   schematic  0.633, not met
stage 2 X- gm over X+, sigma of 60 samples (%)        at most 0.5   schematic  0.381
SAR bench failures and unknown outputs                0 and 0       logic      0 and 0
SAR setup and hold slack, slow and fast corners (ns)  at least 0    logic      296.43 and 0.145
SAR routing and antenna violations                    0             logic      0
====================================================  ============  =========  =================================

Q over the passives' corners
----------------------------

Once f0 is trimmed, Q follows R1 C1. It is lowest where res_high_po and the
MIM capacitors are low with slow devices at 0 C, and highest where both are
high with fast devices at 85 C, and the calibration lands f0, and Q with
it, about 1.5% lower at 1.98 V than at 1.62 V. ``signoff run signoff/passives.toml`` calibrates
the whole circuit at those points (extracted, nominal devices):

==================  ============  ======================  ======================  =======================  =======================
figure              limit         ss, 0 C, 1.62 V, low    ss, 0 C, 1.98 V, low    ff, 85 C, 1.98 V, high   ff, 85 C, 1.62 V, high
==================  ============  ======================  ======================  =======================  =======================
f0 (kHz)            94 to 106     100.18                  98.72                   98.89                    99.04
Q                   0.50 to 0.95  0.517                   0.507                   0.934                    0.938
trim margin (LSB)   at least 1    9                       8                       13                       12
==================  ============  ======================  ======================  =======================  =======================

Q keeps 1.2 to 3.4% from its limits there with nominal devices. Under
mismatch it follows f0 with a sigma of 0.6 to 0.7%. Over 8 samples
(``make passives-mismatch``, extracted, a run outside CI) it spans 0.501
to 0.515 at the low point and 0.936 to 0.955 at the high point, where one
sample exceeds 0.95.

Drift after calibration
-----------------------

The calibration runs once after reset, and the code is then held. With the
code held, f0 follows the temperature and the supply. The table gives f0
(kHz) of a part calibrated at each corner and run at the ends of the
ranges (``make drift``, extracted, nominal devices, IBIAS following its
PTAT law).

============ ======= ======= ======= ======= =======
run at       tt      ss_cold ff_hot  ss_hot  ff_cold
============ ======= ======= ======= ======= =======
calibrated   99.11   99.62   98.93   99.33   98.86
0 C, 1.62 V  97.95   99.62   95.33   99.62   97.44
0 C, 1.98 V  99.31   100.96  96.72   100.96  98.86
85 C, 1.62 V 99.27   99.33   97.87   99.33   99.91
85 C, 1.98 V 100.30  100.42  98.93   100.42  100.99
============ ======= ======= ======= ======= =======

The largest change is -3.6%, for a part calibrated at ff_hot and run at
0 C and 1.62 V. Q stays within 0.512 to 0.909. Where the drift matters, you
can calibrate again by pulsing RST_N low, which restarts the search from
the top.

Uncalibrated spread
-------------------

Without calibration the SAR leaves the code at its reset value, code 16
with the half cell on. ``make uncal-spread`` holds that code at every corner
and over 20 mismatch samples at tt (extracted, a run outside CI). The
calibrated column comes from the sign-off run, whose ``cal_ac`` decks and
seeds ``make cal-spread`` repeats.

=======  ======================  ===============  ===================
corner   f0 at reset code (kHz)  Q at reset code  f0 calibrated (kHz)
=======  ======================  ===============  ===================
tt       103.80                  0.730            99.11
ss_cold  90.59                   0.778            99.62
ff_hot   119.64                  0.682            98.93
ss_hot   91.23                   0.822            99.33
ff_cold  118.69                  0.644            98.86
=======  ======================  ===============  ===================

Over the 20 mismatch samples at tt, f0 at the reset code is 100.61 to
107.56 kHz (sigma 2.01%), against 98.54 to 100.20 kHz (sigma 0.51%)
calibrated. Over the corners the reset code spans 90.6 to 119.6 kHz, so
four of the five corners and four of the 20 mismatch samples lie outside 94 to
106 kHz without calibration.

Figures
-------

The figures are generated by ``make datasheet-plots`` (``bunting/datasheet.py``)
from runs on the sign-off's netlists (extracted), and the layout picture by
``make layout-png``.

.. image:: figures/lpo_response.png

LPO response after calibration at each corner.

.. image:: figures/f0_code.png

f0 against the code held on the SAR's pins, without calibration, at tt,
ss_hot and ff_cold.

.. image:: figures/noise_density.png

LPO output noise density at tt at the calibrated code (``.noise`` estimate).

.. image:: figures/calibration.png

A calibration at tt: the ramp against the sampled reference in each trial,
and the code as the two searches run.

.. image:: figures/bq_core_layout.png

bq_core as drawn (195 um by 73 um).

Records on the model
--------------------

``make model-thd`` and ``make model-ibias`` run the model at every corner
(results in the record of runs outside CI). THD at the model's LP node
stays below 0.014% up to 400 mVpp at every corner, rising with the square
of the amplitude. It is 27 to 140 times below the transistors' at 50 mVpp,
because the model has no output buffer and no nonlinearity but the stages'
tanh limit. Over IBIAS from 90% to 110% the model calibrates to 98.9 to
100.2 kHz at every corner, with at least 1 LSB of trim margin. Its Q reads
about 0.017 above the transistors' at the ss corners, and 0.921 at ss_hot
with IBIAS at 90%, where the transistors give 0.904.

Supply current and area
-----------------------

The supply current after calibration is 7.16 uA at tt (extracted), which
includes the IBIAS pin's 0.5 uA and the VCM pin's current. The replica, the
ladder and the comparator draw no current after DONE.

The drawn core's area comes from the sign-off of the core. The other blocks
are not drawn. ``make area`` (``bunting/area.py``) sums W times L of their
devices from the netlists and scales each block's transistors and resistors
by the ratio that the drawn core has between its area and its own devices'
W times L (5.73), while MIM capacitors count at their plate area. These are
estimates.

==========================================  =====  ===============  ========
block                                       count  area each (um2)  source
==========================================  =====  ===============  ========
bq_core                                     1      14,217           core
top level (C1, C2, C3, Crep, Cref, R1, R2)  1      17,176           estimate
bq_ladder                                   1      5,062            estimate
bq_fsf                                      1      2,951            estimate
bq_dac                                      1      2,083            estimate
bq_cmp                                      1      695              estimate
bq_drv                                      16     10               estimate
SAR logic                                   1      6,400            logic
total                                              about 48,700     estimate
==========================================  =====  ===============  ========

The top level's five MIM capacitors take 12,680 um2 of plate. The SAR
logic's figure is the die of its flow run (80 by 80 um), whose cells take
2,216 um2.
