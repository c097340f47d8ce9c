import argparse
import sys

from .waveform import WaveformError, read


def curve(text):
    parts = text.split(":")
    if len(parts) not in (2, 3):
        raise argparse.ArgumentTypeError(f"curve '{text}' is not FILE:COLUMN[:LABEL]")
    return parts[0], parts[1], parts[2] if len(parts) == 3 else parts[1]


def points(path, column, options):
    data = read(path, scale=options.x, ordered=options.x == "time")
    if column not in data:
        raise WaveformError(f"{path} has no column {column}")
    pairs = sorted(zip(data[options.x], data[column]))
    if options.x == "time":
        pairs = [
            ((x - options.start) * 1e9, y)
            for x, y in pairs
            if (options.first is None or x >= options.first) and (options.stop is None or x <= options.stop)
        ]
    return [x for x, _ in pairs], [y for _, y in pairs]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot")
    parser.add_argument("output")
    parser.add_argument("curves", nargs="+", type=curve, metavar="FILE:COLUMN[:LABEL]")
    parser.add_argument("--title", default="")
    parser.add_argument("--ylabel", default="V")
    parser.add_argument("--x", default="time", help="first column of the files; time is shown in ns")
    parser.add_argument("--xlabel", default=None)
    parser.add_argument("--log", action="store_true", help="logarithmic x axis")
    parser.add_argument("--right", type=curve, action="append", default=[], metavar="FILE:COLUMN[:LABEL]",
                        help="curve on a second y axis")
    parser.add_argument("--rlabel", default="")
    parser.add_argument("--start", type=float, default=0.0, help="seconds, shown as 0 ns")
    parser.add_argument("--first", type=float, default=None, help="seconds, first time shown")
    parser.add_argument("--stop", type=float, default=None, help="seconds, last time shown")
    options = parser.parse_args(arguments)

    # Imported here so that the settling measure never needs matplotlib
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    sets = [(axes, options.curves, "-")]
    if options.right:
        other = axes.twinx()
        other.set_ylabel(options.rlabel)
        sets.append((other, options.right, "--"))
    for target, curves, style in sets:
        for path, column, label in curves:
            try:
                x, y = points(path, column, options)
            except WaveformError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            target.plot(x, y, style, label=label, linewidth=1)

    if options.log:
        axes.set_xscale("log")
    axes.set_xlabel(options.xlabel or ("ns" if options.x == "time" else options.x))
    axes.set_ylabel(options.ylabel)
    axes.set_title(options.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    handles, labels = [], []
    for target, _, _ in sets:
        more = target.get_legend_handles_labels()
        handles += more[0]
        labels += more[1]
    axes.legend(handles, labels, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
