"""Flipped source follower loop stability."""

import re
import sys

import numpy as np

from bunting import measure, ngspice
from bunting.ngspice import SimulationError

CELL = "bq_fsf"
OPEN_CELL = "bq_fsf_open"

# The loop is opened at the gate of MFB, the shunt feedback device. Its gate is
# the follower's drain node X, a high-impedance node, so the break does not load it.
FEEDBACK_DEVICE = "XMFB"

LOAD = "2p"
IN_LEVEL = 0.9
IB_PTAT = "0.5u*(temper+273.15)/300.15"
GAIN_FREQ = 10e3


def join_continuations(text):
    """Return the SPICE lines of text with '+' continuation lines folded in."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def find_subckt(text, name):
    """Return the header tokens and body lines of subcircuit name."""
    lines = join_continuations(text)
    header = None
    body = []
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if header is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
                header = tokens
            continue
        if keyword == ".ends":
            return header, body
        body.append(line)
    if header is None:
        raise SimulationError(f"subcircuit {name} not found in the netlist")
    raise SimulationError(f"subcircuit {name} has no .ends")


def open_loop(text, name, device, open_name):
    """Return a copy of subcircuit name whose device has its gate on a new port.

    The copy gets two more ports: loop_ret, the net the gate was on, and
    loop_drv, the gate itself.
    """
    header, body = find_subckt(text, name)
    ports = [token for token in header[2:] if "=" not in token]
    params = [token for token in header[2:] if "=" in token]

    found = None
    new_body = []
    for line in body:
        tokens = line.split()
        if tokens and tokens[0].lower() == device.lower():
            if len(tokens) < 5:
                raise SimulationError(f"device {device} in {name} has too few nodes")
            found = tokens[2]
            tokens[2] = "loop_drv"
            line = " ".join(tokens)
        new_body.append(line)
    if found is None:
        raise SimulationError(f"device {device} not found in subcircuit {name}")
    if found.lower() in (port.lower() for port in ports):
        raise SimulationError(f"gate of {device} is on port {found}, not on an inner node")

    # Tie the old gate net out as loop_ret through a zero-volt source.
    new_header = " ".join([".subckt", open_name] + ports + ["loop_ret", "loop_drv"] + params)
    tie = f"Vloop_ret {found} loop_ret 0"
    return "\n".join([new_header] + new_body + [tie, f".ends {open_name}"]) + "\n"


def loop_deck(header, netlist, open_text, vdd):
    return f"""* bq_fsf loop gain, gate of MFB opened
.include {header}
.include {netlist}

{open_text}
* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in vss {IN_LEVEL}
BIB ib vss I={IB_PTAT}

* loop break: the inductor carries the DC bias, the capacitor the AC test
XDUT vdd vss in out ib ret drv {OPEN_CELL}
LBRK ret drv 1e12
CBRK drv tst 1e12
VTST tst vss 0 ac 1
CL out vss {LOAD}

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let out_v = v(out)
echo "bench_idd_ua $&idd_ua"
echo "bench_out_v $&out_v"
ac dec 40 10 1e9
let rr = -v(ret) / v(drv)
let rr_re = real(rr)
let rr_im = imag(rr)
wrdata loop.dat rr_re rr_im
.endc
.end
"""


def echoed(log, name):
    """Return the value that the deck echoed as name."""
    match = re.search(rf"^bench_{name}\s+(\S+)\s*$", log, re.M)
    if not match:
        raise SimulationError(f"{name} missing from the ngspice log")
    try:
        value = float(match.group(1))
    except ValueError as exc:
        raise SimulationError(f"{name} is not a number: {match.group(1)}") from exc
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def load_loop_gain(path):
    """Read wrdata columns (f, re, f, im) into frequency and complex loop gain."""
    try:
        data = ngspice.read_table(path, 2)
    except ValueError as exc:
        raise SimulationError(f"{path} is not a numeric table: {exc}") from exc
    freq = data[:, 0]
    if not np.allclose(freq, data[:, 2]):
        raise SimulationError(f"{path}: frequency columns differ")
    return freq, data[:, 1] + 1j * data[:, 3]


def phase_margin(freq, gain):
    """Return (unity-gain frequency, phase margin in degrees) of a loop gain.

    gain is the return ratio, positive at low frequency for negative feedback.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise SimulationError("loop gain data missing or of mismatched length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise SimulationError("loop gain data holds non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise SimulationError("frequencies must be positive and increasing")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise SimulationError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise SimulationError(f"loop gain phase is {phase[0]:.0f} deg at {freq[0]:g} Hz: not negative feedback")
    if magnitude[0] <= 1:
        raise SimulationError("loop gain is below unity at the lowest frequency")

    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise SimulationError("loop gain never crosses unity")
    index = crossings[0]

    # Interpolate on log frequency and log magnitude
    log_f = np.log10(freq[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    ugf = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at_ugf = phase[index] + fraction * (phase[index + 1] - phase[index])
    return ugf, 180.0 + phase_at_ugf


def main():
    try:
        header, netlist, folder = ngspice.signoff_env()
        vdd = ngspice.corner_vdd()
        open_text = open_loop(netlist.read_text(), CELL, FEEDBACK_DEVICE, OPEN_CELL)
        print(f"opened the gate of {FEEDBACK_DEVICE} in {CELL} at VDD = {vdd} V", flush=True)

        data = folder / "loop.dat"
        if data.exists():
            data.unlink()
        log = ngspice.run(loop_deck(header.resolve(), netlist.resolve(), open_text, vdd), folder, "fsf_stab")
        idd = echoed(log, "idd_ua")
        out_level = echoed(log, "out_v")
        print(f"operating point: OUT at {out_level:.3f} V", flush=True)
        if not 0.05 < out_level < vdd - 0.05:
            raise SimulationError(f"OUT sits at {out_level:.3f} V: operating point is not valid")

        freq, gain = load_loop_gain(data)
        ugf, margin = phase_margin(freq, gain)
        low_gain = 20 * np.log10(abs(measure.gain_at(freq, gain, GAIN_FREQ)))
    except (SimulationError, measure.MeasurementError, OSError) as exc:
        print(f"fsf_stab: {exc}", file=sys.stderr)
        sys.exit(1)

    ngspice.figure("pm_deg", margin)
    ngspice.figure("ugf_mhz", ugf / 1e6)
    ngspice.figure("gain_db", low_gain)
    ngspice.figure("idd_ua", idd)


if __name__ == "__main__":
    main()
