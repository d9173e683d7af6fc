"""Whole-circuit testbench: bench sources, SAR in d_cosim and the frozen-code hold."""

import re
from pathlib import Path

from bunting.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[2]
SAR_VVP = ROOT / "build" / "sar" / "bunting_sar.vvp"
TOP = ROOT / "spice" / "bunting_biquad.spice"

# SAR outputs, most significant first, as bunting_sar_cosim packs them
SAR_OUTPUTS = (
    ["done", "cmp_clk", "ramp_rst", "step", "pol", "rep_en", "half"]
    + [f"code{bit}" for bit in range(4, -1, -1)]
    + [f"a{bit}" for bit in range(4, -1, -1)]
    + [f"b{bit}" for bit in range(4, -1, -1)]
)

# Pins that the hold drives after calibration: all but the search results
HELD = [name for name in SAR_OUTPUTS if name[0] not in "ab"]

RESET_RELEASE = 3e-6
CLOCK_DELAY = 0.5e-6
CLOCK_PERIOD = 1e-6


def deck(header, netlist, vin_source, control, title="bunting_biquad whole-circuit bench",
         supply_ramp=None, ibias_scale=1.0, reset_release=RESET_RELEASE):
    """Return the text of a whole-circuit deck with the given input source and control block."""
    if not SAR_VVP.is_file():
        raise SimulationError(f"missing {SAR_VVP}: run make cosim")
    if supply_ramp:
        supply = f"pwl(0 0 {supply_ramp} {{vdd}})"
    else:
        supply = "{vdd}"
    held = "\n".join(
        f"vfrz_{name} frz_{name} 0 0\n"
        f"bhold_{name} sar_{name} 0 v = v(hold) > 0.5 ? v(frz_{name}) : v(l_{name})"
        for name in HELD
    )
    digital = " ".join(f"d_{name}" for name in SAR_OUTPUTS)
    analog = " ".join(f"l_{name}" for name in SAR_OUTPUTS)
    pins = " ".join(f"sar_code{bit}" for bit in range(5))
    return f"""{title}
.include {header}
.include {netlist}
.include {TOP}

* supplies; IBIAS is PTAT from its own supply with 100 MOhm in parallel
vdd vdd 0 {supply}
vss vss 0 0
vib_supply vib 0 {supply}
bibias vib ibias i = {ibias_scale} * 0.5u * (temper + 273.15) / 300.15
ribias vib ibias 100meg

* common mode through 1 kOhm
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k

* clock 1 MHz with 5 ns edges through 100 Ohm, reset released at {reset_release * 1e6:g} us
vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_DELAY} 5n 5n {CLOCK_PERIOD / 2 - 5e-9} {CLOCK_PERIOD})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 5e-9} {{vdd}})
rrst rst_source rst_n 100

* input through 1 kOhm
{vin_source}
rin vin_source vin 1k

* ADC load
cload lpo 0 2p

xip vdd vss vin vcm ibias clk rst_n lpo bpo hpo done
+ sar_clk sar_rst_n sar_cmp {pins} sar_half
+ sar_rep_en sar_pol sar_ramp_rst sar_step sar_cmp_clk sar_done bunting_biquad

* SAR logic in Icarus
.model sar_logic d_cosim simulation="ivlng" sim_args=["{SAR_VVP}"]
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
.model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n
abridge_in [sar_clk sar_rst_n sar_cmp] [d_clk d_rst_n d_cmp] to_logic
asar [d_clk d_rst_n d_cmp] [{digital}] sar_logic
abridge_out [{digital}] [{analog}] from_logic

* hold of the logic's pins at the calibrated code for the small-signal analyses
vhold hold 0 0
{held}

.control
set num_threads=1
{control}
.endc
.end
"""


CALIBRATE = """
tran 20n {stop} 0 {max_step}
let last = length(time) - 1
let supply = v(vdd)[last]
{save}
let f_code0 = v(l_code0)[last]
let f_code1 = v(l_code1)[last]
let f_code2 = v(l_code2)[last]
let f_code3 = v(l_code3)[last]
let f_code4 = v(l_code4)[last]
let f_half = v(l_half)[last]
""" + "".join(
    f"let final_{name} = v(l_{name})[last]\necho RESULT {name} $&final_{name}\n"
    for name in [f"a{bit}" for bit in range(5)] + [f"b{bit}" for bit in range(5)]
) + """echo RESULT supply $&supply
"""

FREEZE = """
alter vfrz_code0 dc = f_code0
alter vfrz_code1 dc = f_code1
alter vfrz_code2 dc = f_code2
alter vfrz_code3 dc = f_code3
alter vfrz_code4 dc = f_code4
alter vfrz_half dc = f_half
alter vfrz_done dc = supply
alter vhold dc = 1
"""


def calibrate_control(stop, max_step="50n", save=""):
    """Control lines that run the calibrating transient and read the final codes."""
    return CALIBRATE.replace("{stop}", stop).replace("{max_step}", max_step).replace("{save}", save)


_RESULT = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")


def results(log_text):
    """Collect the RESULT lines that a control block echoed."""
    values = {}
    for line in log_text.splitlines():
        match = _RESULT.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SimulationError(f"unparsed result line: {line!r}") from exc
    return values


def search_codes(values):
    """Decode both polarities' search results from the final levels of the SAR's result bits."""
    (supply,) = need(values, "supply")
    codes = []
    for side in "ab":
        levels = need(values, *[f"{side}{bit}" for bit in range(5)])
        codes.append(sum(2 ** bit for bit, level in enumerate(levels) if level > supply / 2))
    return codes


def need(values, *names):
    """Return the named results, failing on any that the run did not echo."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"the run echoed no value for {', '.join(missing)}")
    return [values[name] for name in names]
