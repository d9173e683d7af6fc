"""Tests of the whole-circuit testbench decks and helpers."""

import re
from pathlib import Path

import numpy as np
import pytest

from bunting import ngspice
from bunting.benches import cal_ac, forced_code, harness, noise
from bunting.filter_model import Biquad
from bunting.measure import MeasurementError
from bunting.ngspice import SimulationError, figure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("biquad_*.sp"))
ANALYSES = ("op", "ac", "dc", "noise", "tran", "pz", "tf", "sens", "disto", "sp")


def control_lines(deck):
    text = deck.read_text()
    block = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)
    assert block, f"{deck.name} has no .control block"
    return [line.split()[0].lower() for line in block.group(1).splitlines() if line.strip()]


def logic_outputs():
    """Names of bunting_sar_cosim's output bits, most significant first."""
    text = (ROOT / "rtl" / "bunting_sar_cosim.sv").read_text()
    packed = re.search(r"assign dout = \{(.*?)\};", text, re.S).group(1)
    names = []
    for name in (word.strip() for word in packed.split(",")):
        names += [f"{name}{bit}" for bit in range(4, -1, -1)] if name.startswith("code") else [name]
    return names


def bridge_lists(text, instance):
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"(?m)^{instance}\b(.*)$", joined).group(1)
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


# Echoed results
def test_results_read_echoed_lines():
    print("reading RESULT lines among other log lines")
    log = "noise line\nRESULT l_a0 1.8\n  RESULT hp_offset -2.5E-04 \nresult lower 1\n"
    assert harness.results(log) == {"l_a0": 1.8, "hp_offset": -2.5e-4}


def test_results_reject_garbled_value():
    with pytest.raises(SimulationError, match="unparsed"):
        harness.results("RESULT l_a0 1.8V\n")


def test_need_reports_missing():
    with pytest.raises(SimulationError, match="hp_offset"):
        harness.need({"l_a0": 0.0}, "l_a0", "hp_offset")


# Codes from the final levels
def finished_levels(code=0, half=0):
    levels = {"supply": 1.8, **{name: 1.8 * bit for name, bit in harness.FINISHED.items()}}
    levels.update({f"sar_code{bit}": 1.8 * (code >> bit & 1) for bit in range(5)})
    levels["sar_half"] = 1.8 * half
    return levels


def test_search_codes_decode_bits():
    print("decoding polarity A 0b10110 and polarity B 0b00101")
    levels = {"supply": 1.8}
    for bit, level in enumerate([0, 1.8, 1.8, 0, 1.8]):
        levels[f"l_a{bit}"] = level
    for bit, level in enumerate([1.8, 0, 1.8, 0, 0]):
        levels[f"l_b{bit}"] = level
    assert harness.search_codes(levels) == [22, 5]


def test_search_codes_need_every_bit():
    with pytest.raises(SimulationError, match="l_b4"):
        harness.search_codes({"supply": 1.8, **{f"l_a{bit}": 0 for bit in range(5)},
                              **{f"l_b{bit}": 0 for bit in range(4)}})


def test_calibrated_code_decodes_bits():
    print("decoding the calibrated code 22 with half, then 9 without")
    assert harness.calibrated_code(finished_levels(22, 1)) == (22, 1)
    assert harness.calibrated_code(finished_levels(9, 0)) == (9, 0)


@pytest.mark.parametrize("pin, level", [("sar_done", 0), ("sar_chop", 1.8), ("sar_rep_en", 1.8)])
def test_calibrated_code_refuses_unfinished(pin, level):
    levels = finished_levels(16, 1)
    levels[pin] = level
    with pytest.raises(SimulationError, match=pin):
        harness.calibrated_code(levels)


def test_calibrated_code_needs_every_pin():
    levels = finished_levels(16, 1)
    del levels["sar_half"]
    with pytest.raises(SimulationError, match="sar_half"):
        harness.calibrated_code(levels)


# Run folder
def test_place_links_the_runs_files(tmp_path, monkeypatch):
    source = tmp_path / "signoff"
    source.mkdir()
    (source / "header.spice").write_text("* header\n")
    (source / "cells.spice").write_text("* cells\n")
    vvp = tmp_path / "sar.vvp"
    vvp.write_text("")
    monkeypatch.setattr(harness, "SAR_VVP", vvp)
    run = tmp_path / "run"
    run.mkdir()
    harness.place(run, source / "header.spice", source / "cells.spice", logic=True)
    assert (run / "header.spice").read_text() == "* header\n"
    assert (run / "cells.spice").read_text() == "* cells\n"
    assert (run / "bunting_sar.vvp").resolve() == vvp.resolve()

    print("placing again where the files already are")
    harness.place(source, source / "header.spice", source / "cells.spice")
    assert not (source / "header.spice").is_symlink()


def test_place_needs_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(harness, "SAR_VVP", tmp_path / "missing.vvp")
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(SimulationError, match="make cosim"):
        harness.place(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", logic=True)


def test_write_code(tmp_path):
    harness.write_code(tmp_path, 29, 1)
    assert ".param sar_code=29 sar_half=1" in (tmp_path / "code.spice").read_text()
    for code, half in ((32, 0), (-1, 0), (16, 2)):
        with pytest.raises(SimulationError, match="no such code"):
            harness.write_code(tmp_path, code, half)


def test_ibias_scale_matches_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    assert harness.ibias_scale({"ibias_scale": 1.0}) == 1.0
    monkeypatch.setenv("SIGNOFF_IBIAS", "0.9")
    assert harness.ibias_scale({"ibias_scale": 0.9}) == 0.9
    with pytest.raises(SimulationError, match="not 0.9"):
        harness.ibias_scale({"ibias_scale": 1.0})
    with pytest.raises(SimulationError, match="ibias_scale"):
        harness.ibias_scale({})


def test_forced_code_reads_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "29")
    monkeypatch.delenv("SIGNOFF_HALF", raising=False)
    assert forced_code.forced() == [29, 0]
    monkeypatch.setenv("SIGNOFF_HALF", "1")
    assert forced_code.forced() == [29, 1]
    for text in ("16.5", "sixteen", ""):
        monkeypatch.setenv("SIGNOFF_CODE", text)
        with pytest.raises(SimulationError, match="SIGNOFF_CODE"):
            forced_code.forced()
    monkeypatch.delenv("SIGNOFF_CODE")
    with pytest.raises(SimulationError, match="unset"):
        forced_code.forced()


# Decks
def test_every_deck_found():
    names = {deck.name for deck in DECKS}
    assert {"biquad_cal.sp", "biquad_ac.sp", "biquad_noise.sp", "biquad_thd.sp", "biquad_startup.sp"} <= names


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_deck_reads_signoff_files_in_order(deck):
    lines = [line.split() for line in deck.read_text().splitlines()[1:] if line.strip()]
    order = [" ".join(words[:2]) for words in lines if words[0] in (".param", ".include")]
    print(f"{deck.name}: {order}")
    assert order[:2] == [".param ibias=1", ".include header.spice"]
    assert order.index(".include cells.spice") < order.index(".include spice/bunting_biquad.spice")
    assert order.index(".include spice/bunting_biquad.spice") < order.index(".include benches/biquad_tb.spice")
    assert not re.search(r"(?m)(^|[\s\"'=\[])/\w", deck.read_text()), "absolute path in a committed deck"


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_logic_runs_only_a_transient(deck):
    commands = control_lines(deck)
    analyses = [command for command in commands if command in ANALYSES]
    holds_logic = ".include benches/biquad_sar.spice" in deck.read_text()
    holds_code = ".include benches/biquad_hold.spice" in deck.read_text()
    print(f"{deck.name}: analyses {analyses}")
    assert holds_logic != holds_code
    if holds_logic:
        assert analyses == ["tran"]
    else:
        assert "tran" not in analyses and ".include code.spice" in deck.read_text()


def test_bridge_follows_the_logics_vector():
    print("comparing the d_cosim vector with bunting_sar_cosim's")
    text = (ROOT / "benches" / "biquad_sar.spice").read_text()
    inputs, outputs = bridge_lists(text, "asar")
    assert inputs == ["d_clk", "d_rst_n", "d_cmp"]
    names = logic_outputs()
    assert len(names) == 24
    renamed = [name.replace("code_a", "a").replace("code_b", "b") for name in names]
    assert outputs == [f"d_{name}" for name in renamed]
    digital, analog = bridge_lists(text, "abridge_out")
    assert digital == outputs
    assert len(analog) == len(digital)


def test_hold_drives_every_sar_pin():
    print("checking that the hold drives every pin that the logic drives into the IP")
    bridge = (ROOT / "benches" / "biquad_sar.spice").read_text()
    _, analog = bridge_lists(bridge, "abridge_out")
    pins = [name for name in analog if name.startswith("sar_")]
    hold = (ROOT / "benches" / "biquad_hold.spice").read_text()
    held = re.findall(r"(?m)^vhold_\w+ (\w+) 0 ", hold)
    assert sorted(held) == sorted(pins)
    assert set(harness.FINISHED) | set(harness.CODE_PINS) | {"sar_half"} == set(pins)
    tb = re.sub(r"\n\+", " ", (ROOT / "benches" / "biquad_tb.spice").read_text())
    instance = re.search(r"(?m)^xip (.*) bunting_biquad$", tb).group(1).split()
    assert set(pins) <= set(instance)


def test_hold_applies_the_code(tmp_path):
    print("holding code 22 with half on the SAR pins in ngspice")
    probes = [f"sar_code{bit}" for bit in range(5)] + ["sar_half", "sar_done", "sar_chop"]
    loads = "\n".join(f"r{index} {name} 0 1meg" for index, name in enumerate(probes))
    deck = tmp_path / "hold.sp"
    deck.write_text(f"""hold check
.param vdd=1.8 sar_code=22 sar_half=1
.include {ROOT / 'benches' / 'biquad_hold.spice'}
{loads}
.control
op
{chr(10).join(f'echo RESULT {name} $&v({name})' for name in probes)}
.endc
.end
""")
    values = harness.results(ngspice.run_deck(deck, tmp_path, "hold"))
    assert [values[f"sar_code{bit}"] for bit in range(5)] == [0, 1.8, 1.8, 0, 1.8]
    assert values["sar_half"] == 1.8
    assert values["sar_done"] == 1.8
    assert values["sar_chop"] == 0


def test_run_deck_fails_on_missing_include(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\n.include no_such_file.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        ngspice.run_deck(deck, tmp_path, "broken")
    with pytest.raises(SimulationError, match="missing deck"):
        ngspice.run_deck(tmp_path / "none.sp", tmp_path, "none")


# Noise breakdown and figures
def test_noise_contributors_sorted():
    terms = noise.contributors(CASES / "noise_contributors.txt", count=3)
    assert [name for name, _ in terms] == [
        "m.xip.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xip.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
        "r.xip.xr1.x0.rbody",
    ]


def test_noise_contributors_missing():
    with pytest.raises(SimulationError, match="no noise contributors"):
        noise.contributors(CASES / "noise_no_contributors.txt")


def test_figure_refuses_unmeasured(capsys):
    figure("f0_khz", 99.5)
    assert capsys.readouterr().out == "f0_khz = 99.5\n"
    with pytest.raises(SimulationError):
        figure("q", float("nan"))


# Q and noise margins
@pytest.mark.parametrize("q, margin", [
    (0.55, 10.0),
    (0.50 * 1.05, 5.0),
    (0.95 / 1.05, 5.0),
    (0.8636, 100 * (0.95 / 0.8636 - 1)),
    (0.60, 20.0),
])
def test_q_margin_known(q, margin):
    print(f"checking Q's margin at {q:.4f}")
    assert cal_ac.q_margin_pct(q) == pytest.approx(margin, abs=1e-6)


def test_q_margin_takes_the_nearer_limit():
    print("checking that the nearer limit sets Q's margin from either side")
    low_side = cal_ac.q_margin_pct(0.52)
    high_side = cal_ac.q_margin_pct(0.92)
    assert low_side == pytest.approx(4.0)
    assert high_side == pytest.approx(100 * (0.95 / 0.92 - 1))
    assert cal_ac.q_margin_pct(0.60, limits=(0.40, 0.80)) == pytest.approx(100 * (0.80 / 0.60 - 1))
    assert cal_ac.q_margin_pct(0.40) < 0 and cal_ac.q_margin_pct(1.0) < 0


def write_ac_table(path, biquad, freq):
    """Write an AC table as biquad_ac.sp does: BP, LPO and HP, each beside its frequency."""
    hp, bp, _, lpo = biquad.responses(freq)
    columns = []
    for response in (bp, lpo, hp):
        columns += [freq, response.real, freq, response.imag]
    np.savetxt(path, np.column_stack(columns))


def test_pole_pair_reads_q_of_the_slow_pair(tmp_path):
    print("checking f0 from the BP fit and Q from the slow pole pair of a lagging core")
    c = 5e-12
    gm = 2 * np.pi * 100e3 * c
    biquad = Biquad(gm1=gm, gm2=gm, c1=c, c2=c, c3=c, r1=0.4886 / gm, r2=2e6, buffer_hz=0.6e6, lag_hz=1.5e6)
    freq = np.logspace(2, np.log10(2e6), 173)
    write_ac_table(tmp_path / "ac.txt", biquad, freq)
    pair = cal_ac.pole_pair(tmp_path / "ac.txt")
    poles = biquad.poles()
    slow = poles[np.argsort(np.abs(poles))[:2]]
    w0 = np.sqrt(abs(slow[0] * slow[1]))
    assert pair.q == pytest.approx(w0 / -slow.sum().real, rel=0.002)
    assert pair.f0_pair == pytest.approx(w0 / (2 * np.pi), rel=0.001)
    assert pair.f0 < 0.99 * pair.f0_pair
    assert pair.output == pytest.approx(biquad.responses(freq)[3])


def test_pole_pair_refuses_a_table_without_hp(tmp_path):
    print("checking that an AC table of BP and LPO alone fails")
    freq = np.logspace(2, np.log10(2e6), 173)
    write_ac_table(tmp_path / "ac.txt", Biquad(), freq)
    table = np.loadtxt(tmp_path / "ac.txt")
    np.savetxt(tmp_path / "short.txt", table[:, :8])
    with pytest.raises(SimulationError, match="12 columns"):
        cal_ac.pole_pair(tmp_path / "short.txt")
    with pytest.raises(SimulationError, match="missing"):
        cal_ac.pole_pair(tmp_path / "absent.txt")


@pytest.mark.parametrize("q", [float("nan"), float("inf"), 0.0, -0.7])
def test_q_margin_refuses_garbled(q):
    print(f"checking that Q of {q} fails")
    with pytest.raises(MeasurementError):
        cal_ac.q_margin_pct(q)


@pytest.mark.parametrize("noise_uvrms, margin", [(200, 25.0), (250, 0.0), (238.4, 100 * (250 / 238.4 - 1)),
                                                 (312.5, -20.0)])
def test_noise_margin_known(noise_uvrms, margin):
    print(f"checking the noise margin at {noise_uvrms} uVrms")
    assert noise.margin_pct(noise_uvrms) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("noise_uvrms", [float("nan"), 0.0, -238.4])
def test_noise_margin_refuses_garbled(noise_uvrms):
    print(f"checking that noise of {noise_uvrms} fails")
    with pytest.raises(MeasurementError):
        noise.margin_pct(noise_uvrms)
