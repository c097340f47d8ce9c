import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/cotar.limits.toml"
PROJECT = "signoff/cotar.toml"
WORK = Path("build/crossings")
CONFIG = WORK / "crossings.toml"
RECORD = Path("runs/crossings.txt")
BENCHES = ["ac", "boost", "cmfb", "supply", "swing", "wake"]

# CROSSINGS
# name, process, vdd, temp, passives
# The plain crossings take the passives that go with their process in cotar.limits.toml
# (wcs with ss, bcs with ff). sf and fs have no such partner, so their passives stay typical.
CROSSINGS = [
    ("ss_high_cold", "ss", 1.32, -40, "wcs"),
    ("ff_low_hot", "ff", 1.08, 105, "bcs"),
    ("ff_low_cold", "ff", 1.08, -40, "bcs"),
    ("sf_low_cold", "sf", 1.08, -40, None),
    ("sf_low_hot", "sf", 1.08, 105, None),
    ("fs_low_cold", "fs", 1.08, -40, None),
    ("fs_low_hot", "fs", 1.08, 105, None),
    ("ss_bcs_low_hot", "ss", 1.08, 105, "bcs"),
    ("ff_wcs_high_cold", "ff", 1.32, -40, "wcs"),
]

BENCH_LINE = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)")
FIGURES = re.compile(r"\w+=[^,\s]+(, \w+=[^,\s]+)*( and \d+ more)?")
ROW_LINE = re.compile(r"row (\w[\w.+-]*), ([^:]+): (.*)")


class CrossingError(Exception):
    pass


def configuration():
    text = ['include = "signoff/cotar.toml"', 'name = "crossings"']
    for name, process, vdd, temp, passives in CROSSINGS:
        text += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            text += [f'{kind} = "{passives}"' for kind in ("res", "cap", "hbt")]
    return "\n".join(text) + "\n"


def applying_rows():
    """Locked and project rows that judge a crossing: those of these benches with no corner list and no samples."""
    rows = [row for path in (LIMITS, PROJECT) for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    chosen = {}
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        if bench in BENCHES and "corners" not in row and not row.get("samples"):
            chosen[row["name"]] = (bench, row.get("stretch", False))
    return chosen


def describe(name, process, vdd, temp, passives):
    return f"{name} ({process}, {vdd:.2f} V, {temp} C, {passives or 'typical'} passives)"


def simulate(crossing, rows):
    name = crossing[0]
    command = [
        "signoff", "sim", str(CONFIG), *BENCHES, "--corner", name, "--samples", "0",
        "-j", os.environ.get("JOBS", "2"), "--out", str(WORK / name),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr

    # Bench lines and row verdicts
    benches, verdicts = {}, {}
    for line in output.splitlines():
        if match := ROW_LINE.fullmatch(line):
            verdicts[match[1]] = (match[2], match[3])
        elif (match := BENCH_LINE.fullmatch(line)) and match[1] in BENCHES and match[2] == name:
            benches.setdefault(match[1], []).append((match[3].strip(), match[4]))
    last = output.strip().splitlines()[-1:] or ["nothing"]
    lines, good = [], True
    for bench in BENCHES:
        if bench not in benches:
            lines.append(f"{describe(*crossing)} {bench}: failed, no line from signoff sim, which ended with: {last[0]}")
            good = False
            continue
        judged = []
        for row, (source, stretch) in rows.items():
            if source != bench:
                continue
            if row not in verdicts:
                judged.append(f"{row} not judged")
                good = False
                continue
            status, text = verdicts[row]
            judged.append(f"{row}{' (stretch)' * stretch} {status}: {text}")
            good &= stretch or status.startswith("met")
        for conditions, figures in benches[bench]:
            where = f" at {conditions}" if conditions else ""
            verdict = "; ".join(judged) if judged else "no row applies"
            lines.append(f"{describe(*crossing)} {bench}{where}: {figures} | {verdict}")
            if not FIGURES.fullmatch(figures) or "=none" in figures:
                lines[-1] = lines[-1].replace(f"{bench}{where}: ", f"{bench}{where}: failed, ")
                good = False
    return lines, good


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "no commit"
    return head.stdout.strip() + " with uncommitted changes" * bool(dirty.stdout.strip())


def main():
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(configuration())
    check = subprocess.run(["signoff", "validate", str(CONFIG)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode:
        raise CrossingError(f"{CONFIG} is not valid: {(check.stdout + check.stderr).strip()}")
    rows = applying_rows()

    record = [
        f"# Written by make crossings (python3 scripts/crossings.py) from signoff/cotar.toml at commit {commit()}.",
        "# One line for each bench at each crossing: figures, then each locked or project row that applies there.",
    ]
    passed = True
    for crossing in CROSSINGS:
        print(f"crossing {describe(*crossing)}", file=sys.stderr, flush=True)
        lines, good = simulate(crossing, rows)
        record += lines
        passed &= good
    (ROOT / RECORD).write_text("\n".join(record) + "\n")
    print("\n".join(record))
    if not passed:
        print("error: a crossing missed a row or a run failed; see runs/crossings.txt", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
