import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOG = """
Circuit: cotar ac

dc_gain_db          =  9.093945e+01
unity_hz            =  1.403515e+08
rout_n_mohm = 3.9488871053e+01
"""


# NGSPICE OUTPUT
def test_figures_read_meas_and_print_lines():
    values = bench.figures("ac", LOG, 0, ["dc_gain_db", "unity_hz"])
    assert values == {"dc_gain_db": 90.93945, "unity_hz": 1.403515e8}


@pytest.mark.parametrize(
    "log, code, message",
    [
        (LOG, 1, "exited with 1"),
        (LOG.replace("unity_hz ", "unity "), 0, "no unity_hz"),
        (LOG + " meas ac unity_hz when gain_db=0 failed!\n", 0, "failed!"),
        (LOG + "Error: measure  unity_hz  when(WHEN) : out of interval\n", 0, "out of interval"),
        (LOG + "doAnalyses: TRAN:  Timestep too small\n", 0, "too small"),
        (LOG.replace("9.093945e+01", "nan"), 0, "not finite"),
        (LOG.replace("9.093945e+01", "9.09e+0x"), 0, "not a number"),
        (LOG + "dc_gain_db = 45\n", 0, "printed as"),
        ("", 0, "no dc_gain_db"),
    ],
)
def test_figures_reject_failed_runs(log, code, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.figures("ac", log, code, ["dc_gain_db", "unity_hz"])


# DECKS
def test_slew_edits_apply_once_each():
    text = (ROOT / "benches" / "step.spice").read_text()
    edited = bench.edit(text, bench.SLEW_EDITS, "step")
    assert "0.0625" not in edited and edited.count("0.1125") == 6
    assert "dc -0.45" in edited and "tran 50p 600n" in edited and "to=600n" in edited


def test_edit_refuses_a_changed_deck():
    with pytest.raises(bench.BenchError, match="appears 0 times"):
        bench.edit("title\ntran 50p 2u\n", bench.SLEW_EDITS, "step")


def test_deck_includes_signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = bench.deck("step").splitlines()
    assert lines[0].startswith("Cotar step settling")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[2:] == [
        f".include {ROOT / 'cells' / 'cotar.spice'}",
        f".include {ROOT / 'benches' / 'stage.spice'}",
    ]


def test_deck_refuses_a_schematic_cell(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "odd.spice").write_text("title\n.include cells/cotar_core.spice\n")
    with pytest.raises(bench.BenchError, match="cotar_core"):
        bench.deck("odd")


# POST LINE
def test_step_rule_is_the_step_bench_own():
    rule = bench.step_rule()
    assert (rule.signal, rule.start, rule.band, rule.direction) == ("outd", 500e-9, (0.1, True), "up")


def write(path, time, value):
    rows = [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]
    path.write_text("time outd\n" + "\n".join(rows) + "\n")


def test_settle_uses_band_of_final(tmp_path):
    tau = 5e-9
    time = [index * 0.05e-9 for index in range(20001)]
    value = [
        -0.25 if t <= 500e-9 else 0.25 - 0.5 * math.exp(-(t - 500e-9) / tau) for t in time
    ]
    write(tmp_path / "step.txt", time, value)
    expected = tau * math.log(0.5 / (0.001 * 0.25)) * 1e9
    assert bench.settle_ns(tmp_path / "step.txt", bench.step_rule()) == pytest.approx(
        expected, rel=1e-3
    )


def test_settle_rejects_wrong_sign(tmp_path):
    time = [index * 1e-9 for index in range(1001)]
    value = [0.25 if t <= 500e-9 else -0.25 for t in time]
    write(tmp_path / "step.txt", time, value)
    with pytest.raises(bench.SettleError, match="rising"):
        bench.settle_ns(tmp_path / "step.txt", bench.step_rule())


# MODEL IN ICARUS
# A single pole with no slew limit settles in tau ln(2000) to 0.1% of a 0.5 V step, and a
# slew-limited step takes 0.5 V over the slew rate.
@pytest.mark.parametrize(
    "parameters, expected_ns",
    [
        ({"gain_db": 60.0, "pole_hz": 1e9 / (2 * math.pi * 4.0 * (1 + 1000 / 3)), "slew_v_per_us": 1e6},
         4.0 * math.log(2000)),
        ({"gain_db": 60.0, "pole_hz": 1e9 / (2 * math.pi * 0.2 * (1 + 1000 / 3)), "slew_v_per_us": 10.0},
         50.0),
    ],
)
def test_model_step(tmp_path, parameters, expected_ns):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    parameters = {"wake_ns": 300.0, "supply_ua": 500.0, "sleep_ua": 0.5, "cin_pf": 0.0, **parameters}
    path = bench.model_step(tmp_path, parameters)
    assert bench.settle_ns(path, bench.step_rule()) == pytest.approx(expected_ns, rel=0.01)


def test_bare_model_runs_on_its_defaults(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    text = (ROOT / "model" / "cotar_model.sv").read_text()
    defaults = {
        name: float(value)
        for name, value in re.findall(r"parameter real (\w+) = ([-+.eE\d]+)", text)
        if name not in ("cs_pf", "cf_pf", "vcmo", "step_ns")
    }
    assert set(defaults) == {
        "gain_db", "pole_hz", "slew_v_per_us", "wake_ns", "supply_ua", "sleep_ua", "cin_pf"
    }
    bare = bench.settle_ns(bench.model_step(tmp_path / "bare"), bench.step_rule())
    passed = bench.settle_ns(bench.model_step(tmp_path / "passed", defaults), bench.step_rule())
    halved = {**defaults, "pole_hz": defaults["pole_hz"] / 2}
    slower = bench.settle_ns(bench.model_step(tmp_path / "halved", halved), bench.step_rule())
    assert bare == pytest.approx(passed, rel=1e-6)
    assert slower > 1.5 * bare
