import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/cotar.limits.toml", "signoff/cotar.toml"]

# Where a figure comes from, when no netlist is simulated
SOURCES = {
    "model": "model against core extracted",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
}


class TableError(ValueError):
    pass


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


def label(row, netlist):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return "core extracted" if netlist == "extracted" else netlist


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def table(values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst (where)",
        "     - Best (where)",
        "     - Label",
        "     - Status",
    ]
    for name, row in rows().items():
        kept = values.get(name)
        if not kept:
            raise TableError(f"row {name} has no value in the run")
        lower = "min" in row
        ordered = sorted(kept, key=lambda item: item[0], reverse=not lower)
        worst, best = ordered[0], ordered[-1]
        if row.get("statistic") == "sigma":
            worst = best = max(kept, key=lambda item: item[0])
        bound = row["min"] if lower else row["max"]
        met = worst[0] >= bound if lower else worst[0] <= bound
        status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines += [
            f"   * - {name}",
            f"     - {limit(row)}",
            f"     - {worst[0]:.4g}{unit} ({worst[1]})",
            f"     - {best[0]:.4g}{unit} ({best[1]})",
            f"     - {label(row, worst[2])}",
            f"     - {status}",
        ]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet_table.py")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    options = parser.parse_args(arguments)
    try:
        sys.stdout.write(table(read_values(options.values)))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
