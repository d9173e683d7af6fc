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

The whole circuit's figures are simulated with bq_core extracted from its
drawn layout (capacitance only, see below) and the other blocks from their
schematics, with nominal devices unless a mismatch run is named, from one run of `signoff run
signoff/biquad.toml` by `bash .ci/run` in a clean clone of this revision.
Supply current, noise and the rejection run are at tt only. The corners are
those of the specification (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C,
ff_hot at 1.98 V and 85 C, ss_hot at 1.62 V and 85 C, ff_cold at 1.98 V and
0 C, with the res and cap corners following the process).

| figure | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| f0 (kHz) | 94 to 106 | 100 | 100 | 99.64 | 99.69 | 100.5 |
| Q | 0.50 to 0.95 | 0.744 | 0.897 | 0.617 | 0.938 | 0.591 |
| THD at LPO (%) | at most 2 | 0.0053 | 0.0052 | 0.0078 | 0.0096 | 0.0056 |
| calibration (cycles) | at most 64 | 44 | 44 | 44 | 44 | 44 |
| trim margin (LSB) | at least 1 | 14 | 6 | 5 | 6 | 6 |
| supply current (uA) | at most 16 | 7.18 |  |  |  |  |
| LPO noise, .noise estimate (uVrms) | at most 250 | 238.3 |  |  |  |  |
| rejection, 10 kHz over 1 MHz (dB) | at least 30 | 37.83 |  |  |  |  |
| buffer phase margin (deg) | at least 45 | 63.35 | 65.52 | 61.69 | 67.87 | 59.43 |
| LPO gain, 100 kHz over 10 kHz (dB) | -7 to 0 | -2.43 | -1.22 | -3.42 | -0.93 | -3.52 |
| LPO phase, 100 kHz against 10 kHz (deg) | -95 to -65 | -80.14 | -81.47 | -78.68 | -82.11 | -77.56 |
| replica linearity | at least 0.99 | 0.997 | 0.996 | 0.998 | 0.998 | 0.996 |
| comparator threshold, A less B (mV) | -0.1 to 0.1 | -0.0143 | -0.0164 | -0.0121 | -0.0167 | -0.0121 |
| DAC span | at least 2.1 | 2.18 | 2.17 | 2.19 | 2.17 | 2.19 |
| largest DAC step (%) | at most 4 | 3.79 | 3.78 | 3.82 | 3.78 | 3.82 |
| output resistance at BP (MOhm) | at least 40 | 823.7 | 813.2 | 788.5 | 694.5 | 813.2 |
| output resistance at HP (MOhm) | at least 40 | 1131 | 1044 | 1107 | 831.8 | 1180 |
| output resistance at LP (MOhm) | at least 40 | 1142 | 1053 | 1117 | 837.4 | 1191 |

The rows from the LPO gain down are the project's own checks, which hold the
low-pass shape, the replica, the comparator, the DAC and the core to the
design's budgets. The same run gives these project rows at single corners
or under mismatch:

| figure | limit | result |
|---|---|---|
| f0 under mismatch, 20 samples at tt (kHz) | 94 to 106 | 98.98 to 101.32, sigma 0.70% |
| f0 and trim margin, 5 samples each at ss_hot and ff_cold | 94 to 106 kHz, at least 1 LSB | 98.81 to 100.71 kHz, 2 to 9 LSB |
| trim margin, ss_hot with IBIAS at 90% (LSB) | at least 1 | 1 (f0 99.67 kHz) |
| trim margin, ff_hot and ff_cold with IBIAS at 110% (LSB) | at least 1 | 2 and 3 (f0 99.28 and 100.42 kHz) |
| draw check of the two ngspice processes (mV) | -0.05 to 0.05 | -0.0084 to -0.0058 |
| replica gm over stage 1, sigma of 20 samples at tt (%) | at most 0.5 | 0.567, not met |
| stage 2 X+ gm over stage 1, sigma (%) | at most 0.5 | 0.487 |
| stage 2 X- gm over stage 1, sigma (%) | at most 0.5 | 0.478 |

The replica's gm-match row is not met and stands in `signoff/pending` with
its attempts (see `doc/failures/bq_core-replica-match.rst`). The two stage 2
rows are met on this run, within the spread that 20 samples give (0.556% and
0.509% on the schematic). The stretch
rows are met on these runs (f0 within 3% at every corner, supply current
under 8 uA at tt). Runs outside CI (60 mismatch samples, forced offsets,
forced codes, the crossings of the ranges and the comparator's noise) are
recorded in `doc/runs_outside_ci.rst`. The comparator's offset, forced to 3
sigma, still pushes one search onto a rail at the ends of the trim range,
which is listed in `signoff/pending` with its three attempts (see
`doc/failures/calibration-offset-split.rst`).

The Verilog-A model, the SAR's own bench and its OpenROAD flow and the
datasheet are not built yet, so their rows cannot pass, and the verdict is
SIGNOFF OPEN.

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
checks it alone, extracted with capacitance only:

| figure | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| core f0 after the replica trim (kHz) | 94 to 106 | 97.9 | 98.54 | 97.55 | 97.94 | 97.84 |

| figure | value |
|---|---|
| DRC (KLayout deck and Magic) | clean |
| LVS against the schematic | match |
| area (bq_core.area_um2) | 14,217 um2 (195 x 73 um) |
| wiring capacitance (bq_core.wiring_fF) | 1,209 fF |
| planted layout fault (a via3 without its cut) | caught by LVS |

These figures come from the extracted layout, in one run of `signoff run
signoff/core.toml` by `bash .ci/run` in a clean clone of this revision.
The core's f0 sits about 2% under the whole circuit's. At the code that
the whole circuit calibrates to at tt (14 with the half cell), replica_chop
gives a ramp gain of 1.290 rather than the 1.257 that core_trim trims to, so
the two trims end at different points. The cause is not pinned down.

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
| block testbenches | `benches/core_gm.sp`, `replica_dc.sp`, `replica_chop.sp`, `cmp_pol.sp`, `cmp_noise.sp`, `core_trim.sp`; `fsf_stab` and `core_trim` in `bunting/benches/` |
| measurements | `bunting/measure.py`, `bunting/cmp_noise.py`, `offline/summary.py`, tested in `tests/` |
| layout of the core (Magic Tcl) | `layout/bq_core.tcl`; picture by `layout/plot_layout.py` |
| sign-off configurations | `signoff/biquad.toml` (the whole circuit) and `signoff/core.toml` (the drawn core), each including its locked limits |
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
| RST_N | input | a calibration starts when it is released |
| LPO | output | buffered low-pass output, about VCM minus one Vgs, for a 2 pF load |
| BPO, HPO | output | unbuffered band-pass and high-pass nodes; any load detunes the filter |
| DONE | output | high once the calibration has finished |
| SAR_* | logic side | pins between the analog top level and the SAR logic |

The calibration takes 44 clock cycles after RST_N rises: two to settle the
bias, ten trials of four cycles, and two to apply the mean and power down.

## Getting started

You need the SKY130 PDK at `$PDK_ROOT`, ngspice 45 with the d_cosim code
model and Icarus Verilog's ivlng library, xschem, Icarus Verilog, Magic,
Python 3 with numpy, scipy and pytest (and KLayout's Python module in
`$PYTHON_EXE` for the layout picture), and the sign-off command `signoff`. `signoff`
is the project's sign-off tool. Its last line is the verdict, and only
SIGNOFF PASS is signed off.

To set up a fresh machine and run the whole job (packages, build, tests and
the sign-off), run from the project's root as root, because it installs
packages with apt-get and pip:

    bash .ci/run

To run the tests and the sign-off on a machine that is set up:

    make check

The two sign-offs take about 17 minutes on 8 cores, and `bash .ci/run` about 18.

## Make targets

| target | what it does |
|---|---|
| `make netlist` | writes the cells' SPICE from the xschem schematics into `build/netlist/` |
| `make cosim` | compiles the SAR logic for d_cosim into `build/sar/` |
| `make layout` | draws bq_core in Magic into `build/gds/bq_core.gds` and writes its LVS netlist |
| `make layout-png` | redraws `doc/figures/bq_core_layout.png` from the GDS |
| `make bench BENCH=cal_ac CORNER=tt` | runs one bench at one corner with nominal devices |
| `make test` | runs the measurement and testbench tests |
| `make signoff` | runs `signoff run` on `signoff/biquad.toml` and `signoff/core.toml` |
| `make check` | the tests, then the sign-off |
| `make forced_code CODE=16 HALF=0 CORNER=tt` | holds the SAR pins at a code without calibrating and prints f0 and Q |
| `make mismatch60` | calibrates 60 mismatch samples at tt and summarises f0 and the codes |
| `make forced-offset` | calibrates with the replica's and the comparator's offsets forced to plus and minus 3 sigma at the ends of the trim range |
| `make crossings` | runs each block's bench at the crossings of the specification's ranges |
| `make cmp-noise` | measures the comparator's input-referred noise from an S-curve |
| `make offset-sigmas` | measures the comparator's and the replica's offset sigmas over 20 samples |

The targets below `make check` are runs outside CI. Their results are
recorded in `doc/runs_outside_ci.rst`.
