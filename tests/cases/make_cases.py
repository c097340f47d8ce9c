# Generates every waveform file in this folder. Run it again after changing a case.
import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
STEP = 1e-9
EDGE = 10e-9  # step or wake instant in every generated case


def table(names, rows):
    lines = ["".join(f"{name:<16}" for name in names).rstrip()]
    for row in rows:
        lines.append("".join(f"{value: .8e}  " for value in row).rstrip())
    return "\n".join(lines) + "\n"


def rc(time, low, high, tau):
    if time <= EDGE:
        return low
    return high + (low - high) * math.exp(-(time - EDGE) / tau)


def dip(time, level, depth, slow, fast):
    if time <= EDGE:
        return level
    elapsed = time - EDGE
    return level - depth * (math.exp(-elapsed / slow) - math.exp(-elapsed / fast))


def grid(stop):
    return [index * STEP for index in range(round(stop / STEP) + 1)]


def cases():
    files = {}

    # GOOD WAVEFORMS
    files["step.txt"] = table(
        ["time", "v(outp)", "v(outn)"],
        [(t, rc(t, -0.25, 0.25, 10e-9), rc(t, 0.25, -0.25, 4e-9)) for t in grid(260e-9)],
    )
    files["wake.txt"] = table(
        ["time", "v(xdut.vb_src)", "v(xdut.vcm)"],
        [
            (t, dip(t, 0.6, 0.05, 20e-9, 2e-9), rc(t, 0.0, 0.6, 15e-9))
            for t in grid(310e-9)
        ],
    )
    files["slow.txt"] = table(
        ["time", "v(outd)"],
        [(t, rc(t, -0.25, 0.25, 100e-9)) for t in grid(210e-9)],
    )

    # BROKEN FILES
    header = "time            v(outd)\n"
    rows = " 0.00000000e+00  -2.50000000e-01\n 1.00000000e-09  2.50000000e-01\n"
    files["empty.txt"] = ""
    files["header_only.txt"] = header
    files["no_header.txt"] = rows
    files["no_time.txt"] = "v(outd)         v(outn)\n" + rows
    files["duplicate.txt"] = "time            v(outd)         v(outd)\n" + rows
    files["text_field.txt"] = header + rows + " 2.00000000e-09  high\n"
    files["ragged.txt"] = header + rows + " 2.00000000e-09\n"
    files["nan.txt"] = header + rows + " 2.00000000e-09  nan\n"
    files["one_row.txt"] = header + " 0.00000000e+00  -2.50000000e-01\n"
    files["backwards.txt"] = header + rows + " 1.00000000e-09  2.50000000e-01\n"
    return files


def main():
    for name, text in cases().items():
        (FOLDER / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
