"""Datasheet plots: generates the committed figures in doc/figures and the f0 spread tables."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bunting import measure
from bunting.benches.cal_ac import ac_columns
from bunting.benches.cal_wave import WAVE
from bunting.measure import MeasurementError
from bunting.ngspice import SimulationError, read_table

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]))
WINDOW_KHZ = (94, 106)
NOISE_BAND = (100, 1e6)
WIDTH_IN, DPI = 7.0, 100
SOURCE = "whole circuit, schematic blocks with bq_core extracted (the sign-off's netlists)"

_FIGURE = re.compile(r"^(\w+) = (\S+)$")
_FAILED = re.compile(r"^\w+ failed: ", re.M)
_SAMPLE = re.compile(r"_sample_(\d+)$")
_PARAM = re.compile(r"^_([a-z]\w*?)_(-?[0-9][0-9.e+-]*)")


@dataclass
class Run:
    name: str
    corner: str
    params: dict
    sample: int
    folder: Path
    figures: dict


def read_figures(path):
    """Figures that a command bench printed as 'name = number' into its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing log {path}")
    text = path.read_text(errors="replace")
    failure = _FAILED.search(text)
    if failure:
        raise MeasurementError(f"{path}: the bench failed ({text[failure.start():].splitlines()[0]})")
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as exc:
            raise MeasurementError(f"{path}: unparsed figure line {line!r}") from exc
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: non-finite figure in {line!r}")
        figures[match.group(1)] = value
    if not figures:
        raise MeasurementError(f"{path} holds no figures")
    return figures


def parse_run(name, corners=CORNERS):
    """Split a run folder's name into its corner, its --at parameters and its sample (0 for nominal)."""
    corner = max((known for known in corners if name == known or name.startswith(known + "_")),
                 key=len, default=None)
    if corner is None:
        raise MeasurementError(f"run {name!r} names no known corner")
    rest = name[len(corner):]
    sample = 0
    match = _SAMPLE.search(rest)
    if match:
        sample = int(match.group(1))
        rest = rest[:match.start()]
    params = {}
    while rest:
        match = _PARAM.match(rest)
        if not match:
            raise MeasurementError(f"run {name!r}: cannot read {rest!r}")
        params[match.group(1)] = float(match.group(2))
        rest = rest[match.end():]
    return corner, params, sample


def collect(out, bench, need=("f0_khz",)):
    """Every run of a bench under a signoff sim --out folder, with the figures it printed."""
    top = Path(out) / "spec" / bench
    if not top.is_dir():
        raise MeasurementError(f"no runs of {bench} in {out}")
    runs = []
    for folder in sorted(path for path in top.iterdir() if path.is_dir()):
        corner, params, sample = parse_run(folder.name)
        figures = read_figures(folder / "command.log")
        missing = [name for name in need if name not in figures]
        if missing:
            raise MeasurementError(f"{folder}: no {', '.join(missing)} (the run failed?)")
        runs.append(Run(folder.name, corner, params, sample, folder, figures))
    if not runs:
        raise MeasurementError(f"no runs of {bench} in {out}")
    return runs


def nominal(runs, held=("code", "half")):
    """Runs without --at parameters other than the held code."""
    return [run for run in runs if set(run.params) <= set(held)]


def by_corner(runs):
    """The nominal-device run of each corner, failing on a missing or repeated corner."""
    table = {}
    for run in runs:
        if run.sample:
            continue
        if run.corner in table:
            raise MeasurementError(f"two runs at {run.corner}: {table[run.corner].name} and {run.name}")
        table[run.corner] = run
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise MeasurementError(f"no run at {', '.join(missing)}")
    return {corner: table[corner] for corner in CORNERS}


def samples(runs, count=None):
    """The mismatch samples' runs, checking that the seeds run 1 to count without a gap."""
    chosen = sorted((run for run in runs if run.sample), key=lambda run: run.sample)
    seeds = [run.sample for run in chosen]
    if count is None:
        count = len(seeds)
    if seeds != list(range(1, count + 1)):
        raise MeasurementError(f"samples {seeds} are not seeds 1 to {count}")
    return chosen


def spread(values):
    """Least, greatest, mean and sigma (n - 1) of a set of values, sigma also as a share of the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a spread needs two values or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value in the set")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"count": int(values.size), "min": float(np.min(values)), "max": float(np.max(values)),
            "mean": mean, "sigma": sigma, "sigma_pct": 100 * sigma / abs(mean)}


def code_trace(bits, level):
    """The five code pins read as one number at every time point."""
    if len(bits) != 5:
        raise MeasurementError(f"{len(bits)} code bits, expected 5")
    return sum((np.asarray(bit) > level).astype(int) << index for index, bit in enumerate(bits))


def nv_density(density):
    """Output noise density in nV/sqrt(Hz) from V/sqrt(Hz), refusing negative or non-finite values."""
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("negative or non-finite noise density")
    return 1e9 * density


def lpo_gain_db(ac):
    """LPO gain in dB from a biquad_ac.sp ac.txt table (BP, LPO and HP, each real and imaginary beside its frequency)."""
    freq, _, lpo, _ = ac_columns(ac)
    magnitude = np.abs(lpo)
    if np.any(magnitude <= 0):
        raise MeasurementError("zero LPO gain in the table")
    return freq, 20 * np.log10(magnitude)


# Tables

def print_spread(corner_runs, mismatch_runs, title):
    print(f"f0 and Q, {title}")
    print(f"{'corner':8} {'code':>5} {'half':>4} {'f0 (kHz)':>9} {'Q':>6}")
    for corner, run in by_corner(corner_runs).items():
        figures = run.figures
        print(f"{corner:8} {figures.get('code', float('nan')):5g} {figures.get('half', float('nan')):4g} "
              f"{figures['f0_khz']:9.2f} {figures.get('q', float('nan')):6.3f}")
    chosen = samples(mismatch_runs)
    stats = spread([run.figures["f0_khz"] for run in chosen])
    seeds = f"seeds {chosen[0].sample} to {chosen[-1].sample}"
    print(f"f0 under mismatch at tt, {stats['count']} samples ({seeds}): "
          f"{stats['min']:.2f} to {stats['max']:.2f} kHz, mean {stats['mean']:.2f} kHz, "
          f"sigma {stats['sigma']:.2f} kHz ({stats['sigma_pct']:.2f}%)")
    q = spread([run.figures["q"] for run in chosen])
    print(f"Q under mismatch at tt: {q['min']:.3f} to {q['max']:.3f}, mean {q['mean']:.3f}, sigma {q['sigma']:.4f}")
    return stats


def print_compare(uncal, cal, uncal_mismatch, cal_mismatch):
    uncal_table, cal_table = by_corner(uncal), by_corner(cal)
    print("| corner | f0 uncalibrated (kHz) | Q uncalibrated | f0 calibrated (kHz) | mean code | Q calibrated |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        held, trimmed = uncal_table[corner].figures, cal_table[corner].figures
        print(f"| {corner} | {held['f0_khz']:.2f} | {held['q']:.3f} | {trimmed['f0_khz']:.2f} "
              f"| {trimmed['code']:g} | {trimmed['q']:.3f} |")
    print("| mismatch, 20 samples at tt | f0 least | f0 greatest | f0 mean | f0 sigma |")
    print("|---|---|---|---|---|")
    for label, runs in (("reset code", uncal_mismatch), ("calibrated", cal_mismatch)):
        stats = spread([run.figures["f0_khz"] for run in samples(runs, 20)])
        print(f"| {label} | {stats['min']:.2f} | {stats['max']:.2f} | {stats['mean']:.2f} "
              f"| {stats['sigma']:.2f} kHz ({stats['sigma_pct']:.2f}%) |")


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def _check_extracted(run):
    """Fail unless the run simulated bq_core extracted and the other blocks from their schematics."""
    cells = run.folder / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"missing {cells}")
    text = cells.read_text(errors="replace")
    if "* bq_core, extracted" not in text:
        raise MeasurementError(f"{run.folder} did not simulate the extracted bq_core")


def _save(pyplot, fig, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)
    size = path.stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise MeasurementError(f"{path} is {size} bytes, over 100 kB")


def plot_lpo_response(runs_dir, out):
    pyplot = _pyplot()
    table = by_corner(nominal(collect(Path(runs_dir) / "cal_ac", "cal_ac", need=("f0_khz", "code"))))
    fig, axes = pyplot.subplots(figsize=(WIDTH_IN, 4.4))
    for corner in CORNERS:
        run = table[corner]
        _check_extracted(run)
        freq, gain = lpo_gain_db(read_table(run.folder / "ac.txt", 6))
        band = (freq >= 100) & (freq <= 2e6)
        figures = run.figures
        axes.semilogx(freq[band], gain[band], lw=1.2, color=COLOURS[corner],
                      label=f"{corner}: mean code {figures['code']:g}, f0 {figures['f0_khz']:.1f} kHz")
    axes.set_xlim(100, 2e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("LPO gain (dB)")
    axes.set_title(f"LPO response after calibration, five corners, nominal devices\n{SOURCE}", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    _save(pyplot, fig, Path(out) / "lpo_response.png")


def plot_f0_code(runs_dir, out):
    pyplot = _pyplot()
    fig, axes = pyplot.subplots(figsize=(WIDTH_IN, 4.4))
    axes.axhspan(*WINDOW_KHZ, color="0.6", alpha=0.25, lw=0, label="94 to 106 kHz")
    for name, style in (("f0_code_tt", "o-"), ("f0_code_ends", "s--")):
        runs = nominal(collect(Path(runs_dir) / name, "forced_code", need=("f0_khz", "code", "half")))
        for corner in CORNERS:
            chosen = sorted((run for run in runs if run.corner == corner and run.sample == 0),
                            key=lambda run: run.figures["code"])
            if not chosen:
                continue
            for run in chosen:
                _check_extracted(run)
                if run.figures["half"] != 0 or run.figures["code"] != run.params.get("code"):
                    raise MeasurementError(f"{run.folder} held code {run.figures['code']:g}, half {run.figures['half']:g}")
            codes = [run.figures["code"] for run in chosen]
            f0 = [run.figures["f0_khz"] for run in chosen]
            axes.plot(codes, f0, style, ms=3, lw=1, color=COLOURS[corner], label=f"{corner} ({len(codes)} codes)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_xlabel("code held on the SAR pins (half cell off)")
    axes.set_ylabel("f0 (kHz)")
    axes.set_title(f"f0 against the trim code, nominal devices, tt, ss_hot and ff_cold\n{SOURCE}", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    _save(pyplot, fig, Path(out) / "f0_code.png")


def plot_noise_density(runs_dir, out):
    pyplot = _pyplot()
    runs = nominal(collect(Path(runs_dir) / "noise", "noise", need=("vn_uvrms",)))
    chosen = [run for run in runs if run.corner == "tt" and run.sample == 0]
    if len(chosen) != 1:
        raise MeasurementError(f"expected one noise run at tt, found {len(chosen)}")
    run = chosen[0]
    _check_extracted(run)
    density = read_table(run.folder / "density.txt", 1)
    freq, nv = density[:, 0], nv_density(density[:, 1])
    total = measure.integrate_noise(freq, density[:, 1], *NOISE_BAND) * 1e6
    if abs(total / run.figures["vn_uvrms"] - 1) > 0.01:
        raise MeasurementError(f"integrated {total:.1f} uV rms, the bench printed {run.figures['vn_uvrms']:.1f}")
    code = _calibrated_code(run.folder / "command.log")
    fig, axes = pyplot.subplots(figsize=(WIDTH_IN, 4.2))
    axes.loglog(freq, nv, lw=1.2, label=f".noise estimate, {total:.1f} uV rms from 100 Hz to 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("LPO noise density (nV/sqrt(Hz))")
    axes.set_title(f"LPO output noise at the calibrated code ({code}), tt, nominal devices\n{SOURCE}", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    _save(pyplot, fig, Path(out) / "noise_density.png")


def _calibrated_code(log):
    match = re.search(r"calibrated to code (\d+) with half (\d)", Path(log).read_text(errors="replace"))
    if not match:
        raise MeasurementError(f"{log} names no calibrated code")
    return f"{match.group(1)} with half {match.group(2)} on the pins"



def plot_calibration(runs_dir, out):
    pyplot = _pyplot()
    runs = nominal(collect(Path(runs_dir) / "cal_wave", "cal_wave", need=("code_a", "code_b", "cycles", "half")))
    chosen = [run for run in runs if run.corner == "tt" and run.sample == 0]
    if len(chosen) != 1:
        raise MeasurementError(f"expected one cal_wave run at tt, found {len(chosen)}")
    run = chosen[0]
    _check_extracted(run)
    wave = read_table(run.folder / "wave.txt", len(WAVE))
    time = wave[:, 0]
    columns = {name: wave[:, 2 * index + 1] for index, name in enumerate(WAVE)}
    level = float(np.max(columns["clk"])) / 2
    release = measure.rising_crossings(time, columns["rst_n"], level)
    if release.size == 0:
        raise MeasurementError("reset is never released in wave.txt")
    micro = (time - release[0]) * 1e6
    code = code_trace([columns[f"code{bit}"] for bit in range(5)], level)
    figures = run.figures

    fig, (ramp_axes, clock_axes, code_axes) = pyplot.subplots(
        3, 1, figsize=(WIDTH_IN, 6.4), sharex=True, gridspec_kw={"height_ratios": [3, 1, 2]})
    ramp_axes.plot(micro, columns["ramp"], lw=0.8, label="ramp (xip.ramp)")
    ramp_axes.plot(micro, columns["ref"], lw=0.8, label="sampled reference (xip.ref)")
    ramp_axes.set_ylabel("V")
    ramp_axes.legend(fontsize=8, loc="upper right")
    ramp_axes.set_title(f"Calibration transient at tt, nominal devices, {figures['cycles']:g} cycles\n{SOURCE}",
                        fontsize=9)
    clock_axes.plot(micro, columns["clk"], lw=0.6, color="0.3", label="CLK")
    clock_axes.plot(micro, columns["done"], lw=1.0, color="tab:red", label="DONE")
    clock_axes.set_ylabel("V")
    clock_axes.legend(fontsize=8, loc="upper left")
    polarity_b = columns["pol"] > level
    if np.any(polarity_b):
        for axes in (ramp_axes, code_axes):
            axes.axvspan(micro[polarity_b][0], micro[polarity_b][-1], color="0.85", alpha=0.5, lw=0,
                         label="polarity B" if axes is code_axes else None)
    code_axes.step(micro, code, where="post", lw=1.2, label="code on the pins")
    code_axes.set_ylim(-1, 32)
    code_axes.set_ylabel("code")
    code_axes.set_xlabel("time after reset release (us)")
    code_axes.legend(fontsize=8, loc="upper right",
                     title=f"searches end at {figures['code_a']:g} and {figures['code_b']:g}, "
                           f"pins at {code[-1]} with half {figures['half']:g}", title_fontsize=8)
    code_axes.set_xlim(-2, max(micro[-1], 50))
    fig.tight_layout()
    _save(pyplot, fig, Path(out) / "calibration.png")


def _bench_of(out):
    """The one bench whose runs a signoff sim --out folder holds."""
    top = Path(out) / "spec"
    benches = [path.name for path in top.iterdir() if path.is_dir()] if top.is_dir() else []
    if len(benches) != 1:
        raise MeasurementError(f"{out} holds runs of {benches or 'no bench'}, expected one")
    return benches[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    spread_parser = commands.add_parser("spread", help="f0 and Q at each corner and under mismatch")
    spread_parser.add_argument("--corners", required=True)
    spread_parser.add_argument("--mismatch", required=True)
    spread_parser.add_argument("--bench", default=None)
    spread_parser.add_argument("--title", default="")
    compare_parser = commands.add_parser("compare", help="reset code beside calibration")
    for name in ("--uncal", "--cal", "--uncal-mismatch", "--cal-mismatch"):
        compare_parser.add_argument(name, required=True)
    plots_parser = commands.add_parser("plots", help="write the datasheet figures")
    plots_parser.add_argument("--runs", required=True)
    plots_parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "spread":
            bench = args.bench or _bench_of(args.corners)
            print_spread(nominal(collect(args.corners, bench, need=("f0_khz", "q"))),
                         nominal(collect(args.mismatch, bench, need=("f0_khz", "q"))), args.title)
        elif args.command == "compare":
            print_compare(nominal(collect(args.uncal, "forced_code", need=("f0_khz", "q"))),
                          nominal(collect(args.cal, "cal_ac", need=("f0_khz", "q", "code"))),
                          nominal(collect(args.uncal_mismatch, "forced_code")),
                          nominal(collect(args.cal_mismatch, "cal_ac")))
        else:
            for plot in (plot_lpo_response, plot_f0_code, plot_noise_density, plot_calibration):
                plot(args.runs, args.out)
    except (MeasurementError, SimulationError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
