import importlib.util
import math
import sys
from pathlib import Path

import pytest

import command
from command import failed, figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    ANY,
    FALL,
    RISE,
    SettleError,
    WaveformError,
    latest,
    read,
    settle_time,
    slew_rate,
)

EDGE = 10e-9
RISE_NS = 10 * math.log(0.5 / 0.25e-3)  # tau 10 ns, 0.5 V step, 0.25 mV band
FALL_NS = 4 * math.log(0.5 / 0.25e-3)  # tau 4 ns
DIP_NS = 20 * math.log(0.05 / 0.1e-3)  # slow tau 20 ns, 50 mV dip, 0.1 mV band
VCM_NS = 15 * math.log(1 / 0.01)  # tau 15 ns, 1 % band

BROKEN = {
    "empty.txt": "empty file",
    "header_only.txt": "0 data rows",
    "no_header.txt": "no header",
    "no_time.txt": "expected 'time'",
    "duplicate.txt": "appears twice",
    "text_field.txt": "not a number",
    "ragged.txt": "1 field, header has 2",
    "nan.txt": "not finite",
    "one_row.txt": "1 data row,",
    "backwards.txt": "does not increase",
}


def run(*arguments):
    return command.run([sys.executable, "-m", "measure"], *arguments)


def signal(case, name):
    waveform = read(CASES / case)
    return waveform["time"], waveform[name]


# CASE FILES
def test_cases_match_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.cases().items():
        assert (CASES / name).read_text() == text, name


# READER
def test_read_keeps_column_order():
    waveform = read(CASES / "wake.txt")
    assert list(waveform) == ["time", "v(xdut.vb_src)", "v(xdut.vcm)"]
    assert len(waveform["time"]) == 311
    assert waveform["time"][1] == pytest.approx(1e-9)
    assert waveform["v(xdut.vb_src)"][0] == 0.6


@pytest.mark.parametrize("case", BROKEN)
def test_read_rejects_broken_file(case):
    with pytest.raises(WaveformError, match=BROKEN[case]):
        read(CASES / case)


def test_read_takes_other_scale_in_any_order(tmp_path):
    path = tmp_path / "swing_curve.txt"
    path.write_text("level_v gain_db\n0.02 88.7\n0.04 88.6\n-0.02 88.5\n")
    curve = read(path, scale="level_v", ordered=False)
    assert curve["level_v"] == [0.02, 0.04, -0.02]
    assert curve["gain_db"][2] == 88.5
    with pytest.raises(WaveformError, match="does not increase"):
        read(path, scale="level_v")
    with pytest.raises(WaveformError, match="expected 'frequency'"):
        read(path, scale="frequency", ordered=False)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read(tmp_path / "absent.txt")


# SETTLING TIME
@pytest.mark.parametrize(
    "file, name, band, direction, expected",
    [
        ("step.txt", "v(outp)", 0.25e-3, RISE, RISE_NS),
        ("step.txt", "v(outn)", 0.25e-3, FALL, FALL_NS),
        ("wake.txt", "v(xdut.vb_src)", 0.1e-3, ANY, DIP_NS),
    ],
)
def test_known_settling(file, name, band, direction, expected):
    time, value = signal(file, name)
    seconds = settle_time(time, value, EDGE, band, direction)
    assert seconds * 1e9 == pytest.approx(expected, rel=0.01)


def test_already_settled_either_direction():
    time, value = signal("step.txt", "v(outp)")
    assert settle_time(time, value, 200e-9, 0.25e-3, ANY) == 0.0


def test_band_about_given_final():
    time, value = signal("step.txt", "v(outp)")
    seconds = settle_time(time, value, EDGE, 0.25e-3, RISE, final=0.2499)
    assert seconds * 1e9 == pytest.approx(10 * math.log(0.5 / 0.35e-3), rel=0.01)


@pytest.mark.parametrize(
    "case, name, direction",
    [
        ("step.txt", "v(outp)", FALL),
        ("step.txt", "v(outn)", RISE),
        ("wake.txt", "v(xdut.vb_src)", RISE),
    ],
)
def test_wrong_sign_step(case, name, direction):
    time, value = signal(case, name)
    with pytest.raises(SettleError, match="expected a"):
        settle_time(time, value, EDGE, 0.25e-3, direction)


def test_step_inside_band():
    time, value = signal("step.txt", "v(outp)")
    with pytest.raises(SettleError, match="no larger than the band"):
        settle_time(time, value, 200e-9, 0.25e-3, RISE)


def test_never_settles():
    time, value = signal("slow.txt", "v(outd)")
    with pytest.raises(SettleError, match="never settled"):
        settle_time(time, value, EDGE, 0.25e-3, RISE)
    with pytest.raises(SettleError, match="never settled"):
        settle_time(time, value, EDGE, 0.25e-3, RISE, final=0.25)


@pytest.mark.parametrize("band", [0.0, -1e-3, math.nan])
def test_band_must_be_positive(band):
    time, value = signal("step.txt", "v(outp)")
    with pytest.raises(SettleError, match="band"):
        settle_time(time, value, EDGE, band)


@pytest.mark.parametrize("start", [-1e-9, 260e-9, 1e-6])
def test_start_outside_window(start):
    time, value = signal("step.txt", "v(outp)")
    with pytest.raises(SettleError, match="outside the window"):
        settle_time(time, value, start, 0.25e-3)


# WORST CASE
def test_latest_ignores_order():
    forward = {"v(xdut.vb_src)": 124e-9, "v(xdut.vcm)": 69e-9}
    backward = dict(reversed(forward.items()))
    assert latest(forward) == latest(backward) == ("v(xdut.vb_src)", 124e-9)


def test_latest_tie_goes_by_name():
    assert latest({"b": 5e-9, "a": 5e-9, "c": 1e-9}) == ("a", 5e-9)
    assert latest({"c": 1e-9, "a": 5e-9, "b": 5e-9}) == ("a", 5e-9)


def test_latest_needs_input():
    with pytest.raises(SettleError):
        latest({})


# STEP COMMAND
def test_cli_step_rise():
    result = run(
        "step", CASES / "step.txt", "--signal", "v(outp)", "--start", EDGE, "--band", 2.5e-4
    )
    assert figures(result)["settle_ns"] == pytest.approx(RISE_NS, rel=0.01)


def test_cli_step_fall_named_figure():
    result = run(
        "step", CASES / "step.txt", "--signal", "v(outn)", "--start", EDGE, "--band", 0.25e-3,
        "--direction", "down", "--figure", "fall_ns",
    )
    assert list(figures(result)) == ["fall_ns"]
    assert figures(result)["fall_ns"] == pytest.approx(FALL_NS, rel=0.01)


def test_cli_step_relative_band_and_final():
    result = run(
        "step", CASES / "step.txt", "--signal", "v(outp)", "--start", EDGE, "--band", "0.1%",
        "--final", 0.25,
    )
    assert figures(result)["settle_ns"] == pytest.approx(RISE_NS, rel=0.01)


def test_cli_step_wrong_sign():
    result = run(
        "step", CASES / "step.txt", "--signal", "v(outn)", "--start", EDGE, "--band", 1e-3
    )
    assert "expected a rising step" in failed(result)


def test_cli_step_never_settles():
    result = run(
        "step", CASES / "slow.txt", "--signal", "v(outd)", "--start", EDGE, "--band", 1e-3
    )
    assert "never settled" in failed(result)


@pytest.mark.parametrize("case", [*BROKEN, "absent.txt"])
def test_cli_step_broken_file(case):
    result = run("step", CASES / case, "--signal", "v(outd)", "--start", 0, "--band", 1e-3)
    assert BROKEN.get(case, "cannot read") in failed(result)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--signal", "v(outd)", "--start", EDGE, "--band", 0.25e-3], "no column 'v(outd)'"),
        (["--signal", "v(outp)", "--start", EDGE, "--band", "x%"], "neither volts"),
        (["--signal", "v(outp)", "--start", "nan", "--band", 0.25e-3], "not finite"),
        (["--signal", "v(outp)", "--start", EDGE], "--band"),
        (["--signal", "v(outp)", "--start", EDGE, "--band", 1e-3, "--figure", "Settle"], "figure"),
    ],
)
def test_cli_step_bad_arguments(arguments, message):
    result = run("step", CASES / "step.txt", *arguments)
    assert message in failed(result)


# WAKE COMMAND
WAKE_SIGNALS = ["v(xdut.vb_src):0.0001:any", "v(xdut.vcm):1%"]


@pytest.mark.parametrize("order", [WAKE_SIGNALS, WAKE_SIGNALS[::-1]])
def test_cli_wake_either_order(order):
    arguments = [item for text in order for item in ("--signal", text)]
    result = run("wake", CASES / "wake.txt", "--start", EDGE, *arguments)
    values = figures(result)
    assert values["settle_xdut_vb_src_ns"] == pytest.approx(DIP_NS, rel=0.01)
    assert values["settle_xdut_vcm_ns"] == pytest.approx(VCM_NS, rel=0.01)
    assert values["wake_ns"] == values["settle_xdut_vb_src_ns"]
    assert list(values)[-1] == "wake_ns"
    assert "v(xdut.vb_src)" in result.stderr


def test_cli_wake_one_failure_prints_nothing():
    result = run(
        "wake", CASES / "wake.txt", "--start", EDGE,
        "--signal", "v(xdut.vcm):1%", "--signal", "v(xdut.vb_src):0.0001:up",
    )
    assert "v(xdut.vb_src)" in failed(result)


@pytest.mark.parametrize("case", [*BROKEN, "absent.txt"])
def test_cli_wake_broken_file(case):
    result = run("wake", CASES / case, "--start", 0, "--signal", "v(outd):1%")
    assert BROKEN.get(case, "cannot read") in failed(result)


@pytest.mark.parametrize(
    "signals, message",
    [
        (["v(xdut.vcm)"], "NAME:BAND"),
        (["v(xdut.vcm):1%:sideways"], "direction 'sideways'"),
        (["v(xdut.vcm):1%", "v(xdut.vcm):2%"], "given twice"),
        (["v(xdut.vcm):1%:up:0"], "band"),
    ],
)
def test_cli_wake_bad_signals(signals, message):
    arguments = [item for text in signals for item in ("--signal", text)]
    result = run("wake", CASES / "wake.txt", "--start", EDGE, *arguments)
    assert message in failed(result)


# SLEW RATE
RAMP = 0.1e9  # V/s, 0.5 V in 5 ns


def ramp(stop=60e-9, step=0.05e-9, direction=RISE):
    time = [index * step for index in range(round(stop / step) + 1)]
    value = [
        direction * (-0.25 + RAMP * min(max(instant - EDGE, 0.0), 5e-9)) for instant in time
    ]
    return time, value


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_slew_of_ramp(direction):
    time, value = ramp(direction=direction)
    assert slew_rate(time, value, EDGE, 1e-9, direction) == pytest.approx(RAMP, rel=1e-6)


def test_slew_of_exponential_is_first_window():
    time, value = signal("step.txt", "v(outp)")
    # The first window starts at the first sample past the edge, 1 ns after it (tau 10 ns).
    expected = 0.5 * math.exp(-0.1) * (1 - math.exp(-0.1)) / 1e-9
    assert slew_rate(time, value, EDGE, 1e-9) == pytest.approx(expected, rel=1e-6)


def test_slew_skips_glitch_and_its_recovery():
    time, value = ramp()
    glitch = [v - (0.5 if EDGE <= t < EDGE + 0.2e-9 else 0.0) for t, v in zip(time, value)]
    assert slew_rate(time, glitch, EDGE - 1e-9, 1e-9) == pytest.approx(RAMP, rel=1e-6)


def test_slew_wrong_sign():
    time, value = ramp(direction=FALL)
    with pytest.raises(SettleError, match="no rising edge"):
        slew_rate(time, value, EDGE, 1e-9, RISE)


@pytest.mark.parametrize(
    "start, window, direction, message",
    [
        (EDGE, 0.0, RISE, "window"),
        (EDGE, math.nan, RISE, "window"),
        (59.5e-9, 1e-9, RISE, "do not fit"),
        (-1e-9, 1e-9, RISE, "do not fit"),
        (EDGE, 1e-9, ANY, "direction"),
    ],
)
def test_slew_bad_arguments(start, window, direction, message):
    time, value = ramp()
    with pytest.raises(SettleError, match=message):
        slew_rate(time, value, start, window, direction)


def test_slew_broken_samples():
    time, value = ramp()
    with pytest.raises(SettleError, match="values"):
        slew_rate(time, value[:-1], EDGE, 1e-9)
    with pytest.raises(SettleError, match="increase"):
        slew_rate(time[::-1], value, EDGE, 1e-9)
