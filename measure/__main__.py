import argparse
import math
import re
import sys
from dataclasses import dataclass

from .settle import ANY, FALL, RISE, SettleError, latest, settle_time
from .waveform import WaveformError, read

DIRECTIONS = {"up": RISE, "down": FALL, "any": ANY}
FIGURE = re.compile(r"[a-z_][a-z0-9_]*")


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # Raise instead of printing usage, because a failure must give a single error line
    def error(self, message):
        raise UsageError(message)


@dataclass
class Signal:
    name: str
    band: float
    relative: bool
    direction: int
    final: float | None


# ARGUMENT TYPES
def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def band(text):
    relative = text.endswith("%")
    try:
        value = number(text[:-1] if relative else text)
    except argparse.ArgumentTypeError:
        raise argparse.ArgumentTypeError(
            f"band '{text}' is neither volts nor a percentage"
        ) from None
    return value, relative


def figure(text):
    if not FIGURE.fullmatch(text):
        raise argparse.ArgumentTypeError(f"figure name '{text}' is not [a-z0-9_]")
    return text


def signal(text):
    parts = text.split(":")
    if not 2 <= len(parts) <= 4 or not parts[0]:
        raise argparse.ArgumentTypeError(
            f"signal '{text}' is not NAME:BAND[:DIRECTION[:FINAL]]"
        )
    value, relative = band(parts[1])
    direction = parts[2] if len(parts) > 2 else "up"
    if direction not in DIRECTIONS:
        raise argparse.ArgumentTypeError(
            f"signal '{text}' has direction '{direction}', expected up, down or any"
        )
    final = number(parts[3]) if len(parts) > 3 else None
    return Signal(parts[0], value, relative, DIRECTIONS[direction], final)


def sanitise(name):
    match = re.fullmatch(r"v\((.*)\)", name, re.IGNORECASE)
    if match:
        name = match.group(1)
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


# MEASUREMENT
def band_volts(spec, value):
    if not spec.relative:
        return spec.band
    reference = value[-1] if spec.final is None else spec.final
    return spec.band / 100 * abs(reference)


def measure(waveform, path, spec, start):
    if spec.name == "time" or spec.name not in waveform:
        names = ", ".join(name for name in waveform if name != "time")
        raise UsageError(f"{path}: no column '{spec.name}' (columns: {names})")
    value = waveform[spec.name]
    volts = band_volts(spec, value)
    try:
        return settle_time(waveform["time"], value, start, volts, spec.direction, spec.final)
    except SettleError as error:
        raise SettleError(f"{spec.name}: {error}") from None


def step_signal(arguments):
    value, relative = arguments.band
    return Signal(arguments.signal, value, relative, DIRECTIONS[arguments.direction], arguments.final)


def step(arguments):
    spec = step_signal(arguments)
    waveform = read(arguments.file)
    seconds = measure(waveform, arguments.file, spec, arguments.start)
    return [(arguments.figure, seconds * 1e9)], None


def wake(arguments):
    names = [spec.name for spec in arguments.signal]
    figures = [f"settle_{sanitise(name)}_ns" for name in names]
    for index, name in enumerate(names):
        if not sanitise(name):
            raise UsageError(f"signal '{name}' gives no usable figure name")
        if name in names[:index]:
            raise UsageError(f"signal '{name}' is given twice")
        if figures[index] in figures[:index] or figures[index] == arguments.figure:
            raise UsageError(f"signal '{name}' repeats the figure name '{figures[index]}'")

    waveform = read(arguments.file)
    times = {
        spec.name: measure(waveform, arguments.file, spec, arguments.start)
        for spec in arguments.signal
    }
    worst, seconds = latest(times)
    lines = [(name, times[spec.name] * 1e9) for name, spec in zip(figures, arguments.signal)]
    lines.append((arguments.figure, seconds * 1e9))
    return lines, f"{arguments.figure} is set by {worst}"


# COMMAND LINE
def parser():
    top = Parser(prog="python3 -m measure", description="Settling figures from wrdata files.")
    commands = top.add_subparsers(dest="command", required=True)

    single = commands.add_parser("step", help="settling time of one signal")
    single.add_argument("file")
    single.add_argument("--signal", required=True, help="column name, e.g. v(outd)")
    single.add_argument("--start", required=True, type=number, help="step instant in seconds")
    single.add_argument(
        "--band", required=True, type=band, help="volts, or percent of |final| with a %% suffix"
    )
    single.add_argument("--direction", choices=DIRECTIONS, default="up")
    single.add_argument("--final", type=number, help="final value in volts (default: last sample)")
    single.add_argument("--figure", type=figure, default="settle_ns")
    single.set_defaults(handler=step)

    several = commands.add_parser("wake", help="worst settling time of several signals")
    several.add_argument("file")
    several.add_argument("--start", required=True, type=number, help="wake instant in seconds")
    several.add_argument(
        "--signal",
        required=True,
        action="append",
        type=signal,
        metavar="NAME:BAND[:DIRECTION[:FINAL]]",
        help="BAND in volts or with a %% suffix, DIRECTION up (default), down or any",
    )
    several.add_argument("--figure", type=figure, default="wake_ns")
    several.set_defaults(handler=wake)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        lines, note = arguments.handler(arguments)
    except (UsageError, WaveformError, SettleError) as error:
        message = str(error)
        code = 2 if isinstance(error, UsageError) else 1
    except Exception as error:
        message = f"unexpected {type(error).__name__}: {error}"
        code = 1
    else:
        for name, value in lines:
            print(f"{name} = {value:.6g}")
        if note:
            print(note, file=sys.stderr)
        return 0
    print("error: " + " ".join(message.split()), file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
