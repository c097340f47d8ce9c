#!/usr/bin/env python3
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import SettleError, WaveformError, read, slew_rate  # noqa: E402
from measure.__main__ import UsageError, measure, parser, step_signal  # noqa: E402

CONFIG = ROOT / "signoff" / "cotar.toml"
ENVIRONMENT = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
TYPICAL = "tt"  # the corner whose column the model's defaults hold
JOBS = 3  # ngspice runs at once
SLEW_WINDOW = 1e-9
NGSPICE_MINUTES = 30
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.MULTILINE)
FAILURE = re.compile(
    r"failed!|^\s*error\b|timestep too small|aborted|interrupted", re.IGNORECASE | re.MULTILINE
)

# The large step moves the output from -0.45 to +0.45 V and stops 100 ns after the edge,
# which is long enough for the slew and saves half the run.
SLEW_EDITS = [
    ("{vcmi+0.0625}", "{vcmi+0.1125}", 3),
    ("{vcmi-0.0625}", "{vcmi-0.1125}", 3),
    ("vtarget outd err dc -0.25", "vtarget outd err dc -0.45", 1),
    ("tran 50p 1u 0 50p", "tran 50p 600n 0 50p", 1),
    ("from=500n to=1u", "from=500n to=600n", 1),
]


class BenchError(Exception):
    pass


# DECKS
def edit(text, edits, source):
    for old, new, count in edits:
        found = text.count(old)
        if found != count:
            raise BenchError(f"{source}: '{old}' appears {found} times, expected {count}")
        text = text.replace(old, new)
    return text


def deck(bench, edits=()):
    source = f"benches/{bench}.spice"
    text = edit((ROOT / source).read_text(), edits, source)
    title, body = text.split("\n", 1)

    # Every .include of the project's files is made absolute, since the deck runs in its own
    # folder. cells/cotar.spice is the top level, which holds wiring only and is not among
    # the cells that signoff writes into the netlist. Any other cell would be the schematic.
    def absolute(match):
        path = match.group(1)
        if path.startswith("cells/") and path != "cells/cotar.spice":
            raise BenchError(f"{source} includes {path}, which must come from the netlist")
        return f".include {ROOT / path}"

    body = re.sub(r"^\.include\s+((?:cells|benches)/\S+)", absolute, body, flags=re.MULTILINE)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(name, text, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=NGSPICE_MINUTES * 60,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {NGSPICE_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return figures(name, log, result.returncode, names)


def figures(name, log, code, names):
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}")
    failure = FAILURE.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1 :].split("\n", 1)[0].strip()
        raise BenchError(f"{name}: ngspice reported '{line}'")
    values = {}
    for figure, text in FIGURE.findall(log):
        if figure not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name}: {figure} = {text} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {figure} = {text} is not finite")
        # meas prints a figure once and print once more, so a second value must agree.
        if figure in values and not math.isclose(values[figure], value, rel_tol=1e-6):
            raise BenchError(f"{name}: {figure} printed as {values[figure]:g} and {value:g}")
        values[figure] = value
    missing = [figure for figure in names if figure not in values]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the ngspice output")
    return values


# POST LINES
def post(bench):
    with open(CONFIG, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    lines = [entry.get("post") for entry in benches if entry["name"] == bench]
    if len(lines) != 1 or not lines[0]:
        raise BenchError(f"{CONFIG.name}: no single post line for bench '{bench}'")
    return lines[0]


def wake_ns(folder):
    result = subprocess.run(
        ["bash", "-e", "-o", "pipefail", "-c", post("wake")],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"wake: the post line failed, {result.stderr.strip()}")
    return figures("wake post line", result.stdout, 0, ["wake_ns"])["wake_ns"]


def step_rule():
    words = shlex.split(post("step"))
    if words[:4] != ["python3", "-m", "measure", "step"]:
        raise BenchError(f"the step bench's post line is not 'python3 -m measure step': {words}")
    try:
        return parser().parse_args(words[3:])
    except UsageError as error:
        raise BenchError(f"the step bench's post line: {error}") from None


def settle_ns(path, rule):
    return measure(read(path), path, step_signal(rule), rule.start) * 1e9


# MODEL
def model_step(folder, parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    overrides = []
    if parameters:
        values = ", ".join(f".{name}({value!r})" for name, value in parameters.items())
        overrides = [f"-DMODEL_PARAMETERS={values}"]
    sources = [str(ROOT / "model" / "cotar_model.sv"), str(ROOT / "model" / "cotar_model_step_tb.sv")]
    commands = [
        ["iverilog", "-g2012", *overrides, "-o", "step.vvp", *sources],
        ["vvp", "-n", "step.vvp"],
    ]
    with open(folder / "run.log", "w") as log:
        for command in commands:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            log.write(shlex.join(command) + "\n" + result.stdout + result.stderr)
            if result.returncode != 0 or re.search(r"error", result.stdout + result.stderr, re.I):
                raise BenchError(f"model: {command[0]} failed, see {folder / 'run.log'}")
    return folder / "model_step.txt"


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, run this through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    rule = step_rule()

    # TRANSISTOR RUNS
    runs = {
        "wake": (deck("wake"), []),
        "step": (deck("step"), ["input_cm_v"]),
        "slew": (deck("step", SLEW_EDITS), ["input_cm_v"]),
        "supply": (deck("supply"), ["idd_ua", "ipd_ua"]),
        "ac": (deck("ac"), ["dc_gain_db", "unity_hz", "cin_pf"]),
    }
    pool = ThreadPoolExecutor(JOBS)
    futures = {
        name: pool.submit(simulate, name, text, work / name, names)
        for name, (text, names) in runs.items()
    }
    try:
        results = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    # MODEL PARAMETERS
    gain_db = results["ac"]["dc_gain_db"]
    slew = read(work / "slew" / "step.txt")
    parameters = {
        "gain_db": gain_db,
        "pole_hz": results["ac"]["unity_hz"] / 10 ** (gain_db / 20),
        "cin_pf": results["ac"]["cin_pf"],
        "slew_v_per_us": slew_rate(slew["time"], slew["outd"], rule.start, SLEW_WINDOW) * 1e-6,
        "wake_ns": wake_ns(work / "wake"),
        "supply_ua": results["supply"]["idd_ua"],
        "sleep_ua": results["supply"]["ipd_ua"],
    }

    # SETTLING
    transistor = settle_ns(work / "step" / "step.txt", rule)
    model = settle_ns(model_step(work / "model", parameters), rule)
    error = 100 * abs(model - transistor) / transistor
    printed = [
        *parameters.items(),
        ("transistor_settle_ns", transistor),
        ("model_settle_ns", model),
        ("settle_error_pct", error),
    ]

    # DEFAULTS
    # A chip-level simulation that overrides no parameter gets the typical amplifier, so the
    # bare model is held to the transistors at the typical corner alone.
    if os.environ["SIGNOFF_CORNER"] == TYPICAL:
        bare = settle_ns(model_step(work / "model_defaults"), rule)
        printed += [
            ("default_settle_ns", bare),
            ("default_settle_error_pct", 100 * abs(bare - transistor) / transistor),
        ]

    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SettleError, UsageError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
