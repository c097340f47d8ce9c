import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/cotar.limits.toml", "signoff/cotar.toml"]

# Benches that no corner bears on, whose one run signoff files under tt
NO_CORNERS = {"logic", "flow"}

# Where a figure comes from, when no netlist is simulated
SOURCES = {
    "model": "model against core extracted",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
}


class TableError(ValueError):
    pass


def drawn():
    cells = tomllib.loads((ROOT / CONFIGS[1]).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


def rows():
    chosen = {}
    for name in CONFIGS:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            chosen[row["name"]] = row
    return chosen


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror or error})") from None
    if not records or not {"row", "where", "value", "unit", "netlist"} <= set(records[0]):
        raise TableError(f"{path}: no rows with row, where, value, unit and netlist")
    values = {}
    for record in records:
        try:
            number = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: row {record['row']} has value '{record['value']}'") from None
        values.setdefault(record["row"], []).append((number, record["where"], record["netlist"]))
    return values


def place(row, where):
    return "one run" if row["figure"].split(".")[0] in NO_CORNERS else where


# signoff calls a run "schematic" while any block in it is, but in a signoff run every cell
# with a layout is extracted.
def label(row, netlist):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if netlist == "schematic" and drawn():
        return " and ".join(drawn()) + " extracted"
    return netlist


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, value):
    """How far a value lies inside its bounds; negative outside."""
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


HEADINGS = ["Row", "Limit", "Worst (where)", "Best (where)", "Label", "Status"]


def cells(name, row, kept):
    ordered = sorted(kept, key=lambda item: (margin(row, item[0]), item[0]))
    worst, best = ordered[0], ordered[-1]
    if row.get("statistic") == "sigma":
        worst = best = max(kept, key=lambda item: item[0])
    met = margin(row, worst[0]) >= 0
    status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return [
        name,
        limit(row),
        f"{worst[0]:.4g}{unit} ({place(row, worst[1])})",
        f"{best[0]:.4g}{unit} ({place(row, best[1])})",
        label(row, worst[2]),
        status,
    ]


def table(values, markdown=False):
    body = []
    for name, row in rows().items():
        if not values.get(name):
            raise TableError(f"row {name} has no value in the run")
        body.append(cells(name, row, values[name]))

    if markdown:
        lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
        lines += ["| " + " | ".join(line) + " |" for line in body]
    else:
        lines = [".. list-table::", "   :header-rows: 1", ""]
        for line in [HEADINGS, *body]:
            lines += [f"   * - {line[0]}", *[f"     - {cell}" for cell in line[1:]]]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet_table.py")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--markdown", action="store_true", help="a Markdown table, for the README")
    options = parser.parse_args(arguments)
    try:
        sys.stdout.write(table(read_values(options.values), options.markdown))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
