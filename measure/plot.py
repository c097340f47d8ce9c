import argparse
import sys

from .waveform import WaveformError, read


def curve(text):
    parts = text.split(":")
    if len(parts) not in (2, 3):
        raise argparse.ArgumentTypeError(f"curve '{text}' is not FILE:COLUMN[:LABEL]")
    return parts[0], parts[1], parts[2] if len(parts) == 3 else parts[1]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot")
    parser.add_argument("output")
    parser.add_argument("curves", nargs="+", type=curve, metavar="FILE:COLUMN[:LABEL]")
    parser.add_argument("--title", default="")
    parser.add_argument("--ylabel", default="V")
    parser.add_argument("--start", type=float, default=0.0, help="seconds, shown as 0 ns")
    parser.add_argument("--stop", type=float, default=None, help="seconds, last time shown")
    options = parser.parse_args(arguments)

    # Imported here so that the settling measure never needs matplotlib
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for path, column, label in options.curves:
        try:
            data = read(path)
        except WaveformError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        if column not in data:
            print(f"error: {path} has no column {column}", file=sys.stderr)
            return 1
        points = [(t, v) for t, v in zip(data["time"], data[column]) if options.stop is None or t <= options.stop]
        axes.plot([(t - options.start) * 1e9 for t, _ in points], [v for _, v in points], label=label, linewidth=1)

    axes.set_xlabel("ns")
    axes.set_ylabel(options.ylabel)
    axes.set_title(options.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
