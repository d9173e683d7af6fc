# bunting-biquad

bunting-biquad is a self-calibrating second-order Butterworth low-pass filter
at 100 kHz for the battery-current sense channel of a power-management chip.
It is built on SKY130 with 1.8 V devices and works from 1.62 V to 1.98 V and
0 C to 85 C. The filter core is one voltage differencing transconductance
amplifier (VDTA) with three MIM capacitors and a res_high_po resistor, in the
voltage-mode connection of Pandey, Pandey and Singhal, "Single VDTA Based
Dual Mode Single Input Multioutput Biquad Filter", Section 2.

The natural frequency is set by the stage transconductance against C1. Each
VDTA stage is a cross-coupled quad: two differential pairs with their inputs
swapped and their drains joined crosswise, each on its own tail, in moderate
inversion. Stage 1 drives BP through a cascoded mirror load. Stage 2 is one
quad whose two drain currents are copied to HP (X+) and LP (X-) and
subtracted there, so that its own noise and its tail noise cancel at LP
below f0.

After reset a successive-approximation search trims the tail current of both
stages until a replica of stage 1 integrates a reference step of about 22 mV
onto a 5 pF capacitor to 1.257 times the step in two clock periods, which
sets C1/gm to 1.59 us. The replica is chopped at mid-window (its inputs, its
pair drains and its mirror devices are exchanged), so its own offset
integrates to nearly zero in every trial, and its output reaches the ramp
only inside the window. Between windows the replica is held in the second
half's chop state, so its offset turns over at the window's start as it does
at mid-window. The search runs once in each polarity, so the
comparator's offset cancels in the mean of the two codes. A half-unit DAC
cell applies that mean exactly. The replica, the reference ladder and the
comparator are then powered down, and DONE is asserted.

```
             VCM                                        IBIAS (PTAT)
              |                                              |
 VIN --+--C1--+ HPO ---------+                          +-----------+
       |      |              | N        +-------------+ |  bq_dac   |<== code, half
       |     R1 (to VCM)     +------ +  |   bq_core   | | 5-bit and |
       |                        P=VCM   | stage 1 quad|<+ half cell |
       |                 Z (BPO) --C3-  | stage 2 quad|   +-----------+
       R2 (DC path)     X+ -> HPO       | replica,    |<== rep_en, pol, swap, chop,
       |                X- (LP) --C2--  | chopped     |    step, ramp_rst
       +------------------+             +------+------+
                          |                    | ramp (Crep)    ref (Cref)
                          |          bq_ladder taps, step --> bq_cmp (StrongARM)
                       bq_fsf --> LPO (2 pF)                      |
 CLK ==> bunting_sar (SystemVerilog) <== cmp ====================+
         ==> code, half, rep_en, pol, swap, chop, ramp_rst, step, cmp_clk, DONE
```

## Results

Each figure is marked with its source: **extracted** is the whole circuit
with bq_core extracted from its drawn layout (capacitance only) and the
other blocks from their schematics, **schematic** a block bench on the
schematics, **model** the Verilog-A model with its parameters fitted to
block runs at the same corner, and **logic** the SAR's RTL in Icarus or its
routed netlist. All come from one run of `signoff run signoff/biquad.toml`
on this revision, with nominal devices unless a mismatch run is named. The
corners are those of the specification (tt at 1.8 V and 27 C, ss_cold at
1.62 V and 0 C, ff_hot at 1.98 V and 85 C, ss_hot at 1.62 V and 85 C,
ff_cold at 1.98 V and 0 C, with the res and cap corners following the
process). The [datasheet](doc/datasheet.rst) has every figure, the
uncalibrated spread, the area and the main curves.

| figure | limit | source | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| f0 (kHz) | 94 to 106 | extracted | 99.11 | 99.62 | 98.93 | 99.33 | 98.86 |
| Q | 0.50 to 0.95 | extracted | 0.694 | 0.864 | 0.559 | 0.903 | 0.531 |
| THD at LPO, 50 mVpp (%) | at most 2 | extracted | 0.0053 | 0.0051 | 0.0078 | 0.0094 | 0.0056 |
| calibration (cycles) | at most 64 | extracted | 44 | 44 | 44 | 44 | 44 |
| trim margin (LSB) | at least 1 | extracted | 13 | 7 | 5 | 7 | 6 |
| supply current (uA) | at most 16 | extracted | 7.16 |  |  |  |  |
| LPO noise, .noise estimate (uVrms) | at most 250 | extracted | 238.0 |  |  |  |  |
| rejection, 10 kHz over 1 MHz (dB) | at least 30 | extracted | 37.29 |  |  |  |  |
| model f0 against transistors (%) | at most 3 | model | 0.12 | 0.27 | 0.48 | 0.31 | 1.25 |
| buffer phase margin (deg) | at least 45 | schematic | 63.35 | 65.52 | 61.69 | 67.87 | 59.43 |
| Q, distance from the nearer limit (%) | at least 5 | extracted | 36.8 | 10.0 | 11.7 | 5.2 | 6.1 |
| LPO gain, 100 kHz over 10 kHz (dB) | -7 to 0 | extracted | -2.77 | -1.39 | -3.78 | -1.11 | -3.98 |
| LPO phase, 100 kHz against 10 kHz (deg) | -95 to -65 | extracted | -80.31 | -81.56 | -78.37 | -82.19 | -77.59 |
| replica linearity | at least 0.99 | schematic | 0.997 | 0.996 | 0.998 | 0.998 | 0.996 |
| sampling error that splits the searches (mV) | -0.1 to 0.1 | schematic | -0.0073 | -0.0005 | -0.0224 | 0.0008 | -0.0210 |
| comparator threshold, A less B, at the taps (mV) | -0.1 to 0.1 | schematic | 0.104, not met | 0.062 | 0.149, not met | 0.085 | 0.137, not met |
| DAC span | at least 2.1 | schematic | 2.18 | 2.17 | 2.19 | 2.17 | 2.19 |
| largest DAC step (%) | at most 4 | schematic | 3.79 | 3.78 | 3.82 | 3.78 | 3.82 |
| output resistance at BP (MOhm) | at least 40 | schematic | 811.6 | 799.8 | 777.6 | 677.5 | 801.6 |
| output resistance at HP (MOhm) | at least 40 | schematic | 1117 | 1028 | 1094 | 809.2 | 1167 |
| output resistance at LP (MOhm) | at least 40 | schematic | 1127 | 1037 | 1104 | 814.4 | 1178 |

The rows from the buffer's phase margin down are the project's own checks,
which hold the low-pass shape, the replica, the comparator, the DAC and the
core to the design's budgets. The same run gives these rows at single
corners or under mismatch:

| figure | limit | source | result |
|---|---|---|---|
| f0 under mismatch, 20 samples at tt (kHz) | 94 to 106 | extracted | 98.54 to 100.20, sigma 0.51% |
| f0, Q and trim margin, 5 samples each at ss_hot and ff_cold | 94 to 106 kHz, 0.50 to 0.95, at least 1 LSB | extracted | 99.01 to 100.09 kHz, Q 0.531 to 0.912, 1 to 8 LSB |
| trim margin with IBIAS at 90%, ss_hot and ss_cold (LSB) | at least 1 | extracted | 2 and 1 (f0 99.41 and 100.28 kHz) |
| trim margin with IBIAS at 110%, ff_hot and ff_cold (LSB) | at least 1 | extracted | 2 and 3 (f0 98.36 and 98.47 kHz) |
| draw check of the two ngspice processes (mV) | -0.05 to 0.05 | extracted | -0.0082 to -0.0070 |
| replica gm over stage 1, sigma of 60 samples at tt (%) | at most 0.5 | schematic | 0.487 |
| stage 2 X+ gm over stage 1, sigma of 60 samples (%) | at most 0.5 | schematic | 0.633, not met |
| stage 2 X- gm over X+, which sets the LP gain, sigma of 60 samples (%) | at most 0.5 | schematic | 0.381 |
| SAR bench: failures, and unknown outputs after reset | 0 and 0 | logic | 0 and 0 |
| SAR setup and hold slack, slow and fast corners, 5% derate (ns) | at least 0 | logic | 296.43 and 0.145 |
| SAR routing and antenna violations | 0 | logic | 0 |

Two rows are not met and stand in `signoff/pending`. Stage 2's X+ match
is 0.633% over 60 samples of the DC match bench: its pair tails, not its
mirrors, set it (see `doc/failures/bq_core-replica-match.rst`). The
comparator's threshold referred to the ladder taps differs between the
polarities by up to 0.149 mV, because each switch that ends a sample takes
a little more charge at the tap's level than at VCM's (see
`doc/failures/calibration-polarity-split.rst`). The stretch rows are met
on this run (f0 within 3% at every corner, supply current under 8 uA at
tt). The comparator's offset, forced to 3 sigma, still pushes one search
onto a rail at the ends of the trim range, which is listed in
`signoff/pending` with its four attempts (see
`doc/failures/calibration-offset-split.rst`).

Q is read from the pole pair. `cal_ac` fits BP and HP with one
denominator that also holds the stages' own poles above f0, and takes the
pair nearest f0. A second-order fit at BP, which still gives f0, would fold
those poles into Q and read it about 0.02 high near 0.5. Once f0 is
trimmed, Q follows R1 C1, so it is lowest where res_high_po and the MIM
capacitors are low with slow devices at 0 C, and highest where both are
high with fast devices at 85 C. `signoff/passives.toml` calibrates the
whole circuit at those points at both supplies, with the project's own
limits:

| figure | limit | source | ss, 0 C, 1.62 V, low | ss, 0 C, 1.98 V, low | ff, 85 C, 1.98 V, high | ff, 85 C, 1.62 V, high |
|---|---|---|---|---|---|---|
| f0 (kHz) | 94 to 106 | extracted | 100.18 | 98.72 | 98.89 | 99.04 |
| Q | 0.50 to 0.95 | extracted | 0.517 | 0.507 | 0.934 | 0.938 |
| calibration (cycles) | at most 64 | extracted | 44 | 44 | 44 | 44 |
| trim margin (LSB) | at least 1 | extracted | 9 | 8 | 13 | 12 |

Q stays 1.2 to 3.4% inside its limits there with nominal devices. Under
mismatch it follows f0, with a sigma of 0.6 to 0.7%, and over 8 samples
at ff, 85 C and 1.62 V with both passives high one lies at 0.955, above
0.95 (`make passives-mismatch`). The kit's resistor and capacitor corners
alone span 1.82 in R1 C1 between those two ends, against the window's 1.90,
so a wider margin needs a change beyond R1 (see
`doc/failures/biquad-q-passives-crossing.rst`).

f0 is still centred by balance. Crep is 6.4% smaller than C1 to offset the
replica's ramp shortfall, which was measured apart and removed in a
five-cycle trial that was not kept, because it exposed the stages' excess
phase at the ff corners and a polarity split that took a trim margin to 0
(see `doc/failures/calibration-ramp-shortfall.rst` and
`doc/failures/calibration-stage-excess-phase.rst`). Runs outside CI
(mismatch, also where the passives run against the process, forced offsets
and codes, the crossings of the ranges, a reset in each polarity's search,
the drift after calibration, the noise at every corner, the comparator's
noise, the uncalibrated spread and the records on the model) are in
`doc/runs_outside_ci.rst`.

## The model

`model/bunting_model.va` is a continuous-time Verilog-A model of the
biquad, the replica and the comparator, compiled by OpenVAF (`make model`)
and loaded through the configuration's osdi list. It contains the DAC as a
base current and one current for each bit, each stage's gm as a quadratic
in the DAC current with a one-pole lag and a tanh limit, C1, C2, C3, R1 and
R2, the node capacitance at HP, BP, LP and the ramp, the replica's
integration of the step onto Crep less the share that a trial loses in
each polarity, and the comparator's threshold at 1.257 times the step with
the sampled reference's error in each polarity. The model bench
(`bunting/benches/model.py`) fits every parameter at the corner it runs at:

| parameter | block run |
|---|---|
| DAC base and bit currents | bq_dac into bq_core, every code with the half cell on and three with it off |
| gm1, gm2 (X+) and gm2m (X-) against the DAC current | bq_core (extracted), the same states, DC |
| lag of each stage | bq_core, phase of each gm at 100 kHz, code 16 |
| tanh limit of each stage | bq_core, a 100 mV swing of each stage's input, code 16 |
| output conductance and node capacitance at HP, BP, LP and the ramp | bq_core with bq_cmp on the ramp, AC at 100 kHz |
| C1, C2, C3, Crep, R1, R2 | the kit's devices at the top level's sizes |
| share of the ramp lost in a trial (a line in the DAC current), and the reference's error at the strobe, in each polarity | the replica with bq_ladder, Crep, Cref and bq_cmp (fired as in the IP), two chopped trials at codes 8 and 24 |

The bench then calibrates the model with the SAR's RTL in d_cosim, runs AC
at the model's code in a second ngspice process, runs the whole circuit on
transistors at the same corner (calibration, then AC at its code), and
prints both f0 and their difference. The planted fault
`tests/faults/c3_short_side.patch` draws C3 10% short in the top level,
which moves f0 by about 5% where the model, which reads C3 at its intended
size, does not follow, and the model row fails.

## Drawn core

bq_core with its replica is drawn by a Magic Tcl script
(`layout/bq_core.tcl`, `make layout`), which places the kit's devices in
four bands and wires them itself. The input pairs of stage 1, the replica
and stage 2 share one common-centroid array with dummies at its ends, so
that the replica sees the same gradients as stage 1, and the tails and
mirror loads are in common centroid too. Stage 1 and the replica sit at one
end of every band, so that their internal nodes stay short: their charge
moves onto the ramp at every chop (see
`doc/failures/bq_core-layout-chop-charge.rst`). `signoff run signoff/core.toml`
checks it alone, extracted with capacitance only. Its trim bench
(`core_trim`) runs the SAR's trial in both polarities with the comparator on
the ramp and REF sampled from bq_ladder onto Cref, as the whole circuit
does, and bisects the tail current until the mean of the two polarities'
misses at the strobe is zero. The project row core_f0_centred holds its f0
to 98.5 to 101.5 kHz beside the specification's 94 to 106 kHz:

| figure | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| core f0 after the replica trim (kHz) | 94 to 106, and 98.5 to 101.5 | 99.39 | 99.94 | 98.90 | 99.39 | 99.35 |

| figure | value |
|---|---|
| DRC (KLayout deck and Magic) | clean |
| LVS against the schematic | match |
| area (bq_core.area_um2) | 14,217 um2 (195 x 73 um) |
| wiring capacitance (bq_core.wiring_fF) | 1,209 fF |
| planted layout fault (a via3 without its cut) | caught by LVS |
| Magic's GDS output | three "parent and child disagree on CIF" messages on layer RPM, harmless (see `doc/failures/bq_core-layout-chop-charge.rst`) |

These figures come from the extracted layout, in one run of `signoff run
signoff/core.toml` by `bash .ci/run` in a clean clone of this revision.
The core's f0 now lies within 0.7% of the whole circuit's at every corner
(99.11 kHz against 99.39 at tt).

![bq_core layout](doc/figures/bq_core_layout.png)

The picture is generated by `make layout-png` (`layout/plot_layout.py`).

Every row of the specification that is not met yet, and every part not built
yet, stands in `signoff/pending` with its reason.

## Views

| view | file |
|---|---|
| leaf cells (xschem) | `cells/bq_core.sch`, `bq_dac`, `bq_ladder`, `bq_cmp`, `bq_fsf`, `bq_drv` (with `.sym`) |
| schematic generators | `cells/generate/` writes `bq_core` (named devices placed by a script) and `bq_dac` (a regular array of unit cells); the other cells are drawn by hand |
| top level (SPICE) | `spice/bunting_biquad.spice` |
| SAR logic | `rtl/bunting_sar.sv`, with `rtl/bunting_sar_cosim.sv` for d_cosim |
| whole-circuit testbenches | `benches/biquad_*.sp` and their includes, run and measured by `bunting/benches/` |
| block testbenches | `benches/core_gm.sp`, `core_match.sp`, `replica_dc.sp`, `replica_chop.sp`, `cmp_pol.sp`, `cmp_noise.sp`, `core_trim.sp`; `fsf_stab` and `core_trim` in `bunting/benches/` |
| measurements | `bunting/measure.py`, `bunting/cmp_noise.py`, `offline/summary.py`, tested in `tests/` |
| layout of the core (Magic Tcl) | `layout/bq_core.tcl`; picture by `layout/plot_layout.py` |
| Verilog-A model | `model/bunting_model.va`, fitted and compared by `bunting/benches/model.py` with `benches/model_*.sp` and `bunting/model_fit.py` |
| SAR testbench | `benches/sar_tb.sv` around the loop model `benches/sar_loop.sv`, run by `bunting/benches/sar_tb.py` |
| SAR flow | `flow/sar/config.mk`, `constraint.sdc` and `final_timing.tcl` around the stock OpenROAD flow, run by `bunting/benches/sar_flow.py` |
| datasheet | `doc/datasheet.rst`, its figures by `bunting/datasheet.py` and its area estimate by `bunting/area.py` |
| sign-off configurations | `signoff/biquad.toml` (the whole circuit) and `signoff/core.toml` (the drawn core), each including its locked limits, and `signoff/passives.toml` (the whole circuit where the passives run against the process, with the project's own limits) |
| runs outside CI | `offline/` (configurations and `offline.mk`), results in `doc/runs_outside_ci.rst` |
| design review and failure notes | `doc/design_review.rst`, `doc/failures/` |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | input | filter input at VCM, 25 mV peak, DC-coupled to LPO through R2 |
| VCM | input | 0.9 V common mode and calibration reference |
| IBIAS | input | 0.5 uA at 27 C, proportional to absolute temperature |
| CLK | input | 1 MHz calibration clock |
| RST_N | input | held low while VDD ramps and for at least 5 us after VDD and IBIAS are up; a calibration starts when it is released |
| LPO | output | buffered low-pass output, about VCM minus one Vgs, for a 2 pF load |
| BPO, HPO | output | unbuffered band-pass and high-pass nodes; any load detunes the filter |
| DONE | output | high once the calibration has finished |
| SAR_* | logic side | pins between the analog top level and the SAR logic |

The calibration takes 44 clock cycles after RST_N rises: two to settle the
bias, ten trials of four cycles, and two to apply the mean and power down.
The IP has no power-on reset. An earlier release after a fast supply ramp
fails at the ff corners, because the bias has not settled.

## Getting started

You need the SKY130 PDK at `$PDK_ROOT`, ngspice 45 with the d_cosim code
model and Icarus Verilog's ivlng library, xschem, Icarus Verilog, OpenVAF,
Magic, Yosys, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3
with numpy, scipy and pytest (matplotlib for the datasheet's figures, and
KLayout's Python module in `$PYTHON_EXE` for the layout picture), and the
sign-off command `signoff`. `signoff`
is the project's sign-off tool. Its last line is the verdict, and only
SIGNOFF PASS is signed off.

To set up a fresh machine and run the whole job (packages, build, tests and
the sign-off), run from the project's root as root, because it installs
packages with apt-get and pip:

    bash .ci/run

To run the tests and the sign-off on a machine that is set up:

    make check

The three sign-offs take about 37 minutes on 8 cores (the whole circuit
34, the core 1, the passives 3), and `bash .ci/run` in a fresh clone with
an empty HOME took 37 minutes 49 seconds, over the 30 minutes that CI
aims at.

## Make targets

| target | what it does |
|---|---|
| `make netlist` | writes the cells' SPICE from the xschem schematics into `build/netlist/` |
| `make cosim` | compiles the SAR logic for d_cosim into `build/sar/` |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/` |
| `make sar_tb` | runs the SAR's self-checking Icarus testbench |
| `make sar_flow` | takes the SAR through the stock OpenROAD flow into `build/sar_flow/` and prints its slack and violations |
| `make area` | prints the blocks' device areas and the area estimate of the datasheet |
| `make layout` | draws bq_core in Magic into `build/gds/bq_core.gds` and writes its LVS netlist |
| `make layout-png` | redraws `doc/figures/bq_core_layout.png` from the GDS |
| `make bench BENCH=cal_ac CORNER=tt` | runs one bench at one corner with nominal devices |
| `make test` | runs the measurement and testbench tests |
| `make signoff` | runs `signoff run` on `signoff/biquad.toml`, `signoff/core.toml` and `signoff/passives.toml` |
| `make check` | the tests, then the sign-off |
| `make forced_code CODE=16 HALF=0 CORNER=tt` | holds the SAR pins at a code without calibrating and prints f0 and Q |
| `make mismatch60` | calibrates 60 mismatch samples at tt and summarises f0 and the codes |
| `make passives-mismatch` | calibrates 8 mismatch samples at each end of Q where the passives run against the process |
| `make forced-offset` | calibrates with the replica's and the comparator's offsets forced to plus and minus 3 sigma at the ends of the trim range |
| `make crossings` | runs each block's bench at the crossings of the specification's ranges |
| `make cmp-noise` | measures the comparator's input-referred noise from an S-curve |
| `make offset-sigmas` | measures the comparator's and the replica's offset sigmas over 20 samples |
| `make cal-reset RESET_CORNER=tt` | calibrates with RST_N pulsed low in the middle of each polarity's search, beside an uninterrupted run, and compares the codes and cycles |
| `make drift DRIFT_CORNERS=tt` | calibrates, holds the code, and reads f0 and Q at both temperature ends and both supply ends |
| `make model-thd` | THD at the model's LP output against input amplitude, every corner |
| `make model-ibias` | the model's calibration with IBIAS from 90% to 110%, every corner |
| `make uncal-spread` | f0 at the SAR's reset code at every corner and over 20 mismatch samples |
| `make cal-spread` | the calibrated spread beside it |
| `make datasheet-plots` | makes the runs behind the datasheet's figures and redraws them in `doc/figures/` |

The targets below `make check` are runs outside CI. Their results are
recorded in `doc/runs_outside_ci.rst`.
