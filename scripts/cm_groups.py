import fnmatch
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from crossings import commit

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/groups")
RECORD = Path("runs/cm_groups.txt")
CELLS = ["cotar_bias", "cotar_core", "cotar_auxn", "cotar_auxp", "cotar_cmfb", "cotar_enable"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}
FIGURE = "cm_error_high_mv"
SAMPLES = int(os.environ.get("SAMPLES", "30"))
CORNERS = os.environ.get("CORNERS", "tt,slow_cold").split(",")
JOBS = os.environ.get("JOBS", "8")

# GROUPS
# Each group keeps the mismatch of the devices that it names (cell.instance, with wildcards),
# and every other kit device, the bench's among them, gets mm_ok=0. The group "rest" holds
# every device that no other group names.
GROUPS = {
    "DDA half loads and their mirrors": [
        "cotar_cmfb.xlo*", "cotar_cmfb.xmo*", "cotar_cmfb.xlr*", "cotar_cmfb.xmr*",
        "cotar_cmfb.xro", "cotar_cmfb.xrr", "cotar_cmfb.xrmo", "cotar_cmfb.xrmr",
        "cotar_cmfb.xf[or]", "cotar_cmfb.xi[or]",
    ],
    "vb_src master and its copy": ["cotar_bias.xp0*", "cotar_bias.xrp*", "cotar_bias.xm1*"],
    "tail line": ["cotar_bias.xdt*", "cotar_bias.xm2*"],
    "flip mirror and vcmfb diode": ["cotar_cmfb.xnf*", "cotar_cmfb.xnm*", "cotar_cmfb.xdd*"],
    "standing current": ["cotar_cmfb.xsa*", "cotar_cmfb.xsb*", "cotar_bias.xm5*", "cotar_bias.xdc*"],
    "cotar_core": ["cotar_core.*"],
    "cotar_auxn": ["cotar_auxn.*"],
    "cotar_auxp": ["cotar_auxp.*"],
    "pair devices and source resistors": ["cotar_cmfb.xd[1-4]", "cotar_cmfb.xr[1-4]"],
}

DEVICE = re.compile(r"^(x\S+)\s+([^=;]*?)\s*(\w+=.*)?$", re.IGNORECASE)


class GroupError(Exception):
    pass


def kit_device(line):
    """The instance name of a kit device line, or None."""
    body = line.split(";")[0].rstrip()
    match = DEVICE.match(body)
    if not match or not match[2]:
        return None
    return match[1].lower() if match[2].split()[-1] in KIT_DEVICES else None


def quiet(line):
    body, _, comment = line.partition(";")
    return body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")


def keeps(patterns, cell, instance):
    return any(fnmatch.fnmatchcase(f"{cell}.{instance}", pattern) for pattern in patterns)


def named():
    return [pattern for patterns in GROUPS.values() for pattern in patterns]


def rewrite(text, cell, group):
    """The netlist with mm_ok=0 on every kit device that the group does not keep."""
    lines, kept = [], 0
    for line in text.splitlines():
        instance = kit_device(line)
        if instance is None:
            lines.append(line)
            continue
        if group == "all":
            keep = True
        elif group == "rest":
            keep = not keeps(named(), cell, instance)
        else:
            keep = keeps(GROUPS[group], cell, instance)
        kept += keep
        lines.append(line if keep else quiet(line))
    return "\n".join(lines) + "\n", kept


def slug(group):
    return re.sub(r"\W+", "_", group).strip("_").lower()


def configuration(folder):
    options = tomllib.loads((ROOT / "signoff/cotar.toml").read_text())["spice"]["options"]
    cells = '", "'.join(f"{folder}/cells/{cell}.spice" for cell in ("cotar_core", "cotar_auxn", "cotar_auxp"))
    return f'''include = "signoff/cotar.limits.toml"
name = "groups"

[library]
cells = ["cotar_bias", "cotar_core", "cotar_cmfb", "cotar_enable"]
schematic = "{folder}/cells/{{cell}}.spice"
layout = ""

[[cell]]
name = "cotar_core"
schematic = ["{cells}"]
layout = ""

[spice]
options = "{options}"

[[bench]]
name = "swing"
deck = "{folder}/benches/swing.spice"
'''


def prepare(group):
    folder = WORK / slug(group)
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    (ROOT / folder / "cells").mkdir(parents=True)
    (ROOT / folder / "benches").mkdir(parents=True)
    kept = 0
    for cell in CELLS:
        text, count = rewrite((ROOT / "cells" / f"{cell}.spice").read_text(), cell, group)
        (ROOT / folder / "cells" / f"{cell}.spice").write_text(text)
        kept += count
    if kept == 0 and group not in ("rest", "all"):
        raise GroupError(f"group '{group}' names no kit device in cells/")
    bench, _ = rewrite((ROOT / "benches/stage.spice").read_text(), "bench", group)
    (ROOT / folder / "benches/stage.spice").write_text(bench)
    deck, _ = rewrite((ROOT / "benches/swing.spice").read_text(), "bench", group)
    deck = deck.replace(".include benches/stage.spice", f".include {folder}/benches/stage.spice")
    (ROOT / folder / "benches/swing.spice").write_text(deck)
    (ROOT / folder / "groups.toml").write_text(configuration(folder))
    return folder


def sample_values(out, corner):
    values = []
    for index in range(1, SAMPLES + 1):
        log = ROOT / out / "spec/swing" / f"{corner}_vdd_1.08_sample_{index}" / "run.log"
        found = re.findall(rf"^{FIGURE} = (\S+)$", log.read_text(), re.MULTILINE) if log.exists() else []
        if len(found) != 1:
            raise GroupError(f"{log}: no single {FIGURE} line")
        values.append(float(found[0]))
    return values


def measure(group):
    folder = prepare(group)
    out = folder / "out"
    command = [
        "signoff", "sim", str(folder / "groups.toml"), "swing", "--corner", ",".join(CORNERS),
        "--at", "vdd=1.08", "--samples", str(SAMPLES), "--schematic", "-j", JOBS, "--out", str(out),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise GroupError(f"signoff sim failed for '{group}': {(result.stdout + result.stderr).strip()[-400:]}")
    return {corner: statistics.stdev(sample_values(out, corner)) for corner in CORNERS}


def main(names):
    groups = names or [*GROUPS, "rest", "all"]
    record = [
        f"# Written by make groups (python3 scripts/cm_groups.py) at commit {commit()}, every block schematic.",
        f"# Sample standard deviation of {FIGURE} over {SAMPLES} fixed-seed samples at 1.08 V, with",
        "# mismatch on one group alone (mm_ok=0 on every other kit device, the bench's too), in mV.",
        "group".ljust(36) + "".join(corner.rjust(11) for corner in CORNERS),
    ]
    for group in groups:
        if group not in GROUPS and group not in ("rest", "all"):
            raise GroupError(f"no group '{group}'")
        print(f"group {group}", file=sys.stderr, flush=True)
        sigma = measure(group)
        record.append(group.ljust(36) + "".join(f"{sigma[corner]:11.2f}" for corner in CORNERS))
    (ROOT / RECORD).write_text("\n".join(record) + "\n")
    print("\n".join(record))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (GroupError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
