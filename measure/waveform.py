import math
import re

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class WaveformError(ValueError):
    pass


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def parse(field, where):
    if not NUMBER.fullmatch(field):
        if NON_FINITE.fullmatch(field):
            raise WaveformError(f"{where}: value '{field}' is not finite")
        raise WaveformError(f"{where}: value '{field}' is not a number")
    value = float(field)
    if not math.isfinite(value):
        raise WaveformError(f"{where}: value '{field}' is not finite")
    return value


def read(path, scale="time", ordered=True):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), 1)
        if line.strip()
    ]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # HEADER
    header_number, names = lines[0]
    where = f"{path}:{header_number}"
    if all(NUMBER.fullmatch(name) or NON_FINITE.fullmatch(name) for name in names):
        raise WaveformError(f"{where}: no header line (wrdata needs 'set wr_vecnames')")
    if names[0] != scale:
        raise WaveformError(f"{where}: first column is '{names[0]}', expected '{scale}'")
    seen = set()
    for name in names:
        if name in seen:
            raise WaveformError(f"{where}: column '{name}' appears twice")
        seen.add(name)

    # ROWS
    columns = {name: [] for name in names}
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise WaveformError(f"{where}: {count(len(fields), 'field')}, header has {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(parse(field, where))

    # SCALE
    axis = columns[scale]
    if len(axis) < 2:
        raise WaveformError(f"{path}: {count(len(axis), 'data row')}, at least 2 are needed")
    for index in range(1, len(axis) if ordered else 1):
        if axis[index] <= axis[index - 1]:
            number = lines[index + 1][0]
            raise WaveformError(
                f"{path}:{number}: {scale} {axis[index]:.8g} does not increase "
                f"from {axis[index - 1]:.8g}"
            )
    return columns
