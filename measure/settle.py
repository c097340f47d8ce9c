import bisect
import math

RISE, FALL, ANY = 1, -1, 0
TAIL = 0.1  # fraction of the window that must be settled


class SettleError(ValueError):
    pass


def value_at(time, value, instant):
    index = bisect.bisect_right(time, instant)
    if time[index - 1] == instant or index == len(time):
        return value[index - 1]
    fraction = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + fraction * (value[index] - value[index - 1])


def check_samples(time, value):
    if len(time) != len(value):
        raise SettleError(f"{len(time)} time points but {len(value)} values")
    if len(time) < 2:
        raise SettleError("at least 2 samples are needed")
    if any(time[index] <= time[index - 1] for index in range(1, len(time))):
        raise SettleError("time does not increase strictly")


def settle_time(time, value, start, band, direction=RISE, final=None):
    check_samples(time, value)
    if direction not in (RISE, FALL, ANY):
        raise SettleError(f"direction {direction!r} is not +1, -1 or 0")
    if not band > 0 or not math.isfinite(band):
        raise SettleError(f"band of {band:g} V is not a positive number")
    if not time[0] <= start < time[-1]:
        raise SettleError(
            f"start {start:g} s is outside the window {time[0]:g} s to {time[-1]:g} s"
        )
    if final is None:
        final = value[-1]
    elif not math.isfinite(final):
        raise SettleError(f"final value {final:g} V is not finite")

    # STEP DIRECTION
    initial = value_at(time, value, start)
    step = final - initial
    if direction != ANY:
        expected = "rising" if direction == RISE else "falling"
        if step * direction <= 0:
            raise SettleError(
                f"expected a {expected} step, but the signal goes from "
                f"{initial:.6g} V at {start:g} s to {final:.6g} V"
            )
        if abs(step) <= band:
            raise SettleError(
                f"step of {step:.3g} V is no larger than the band of {band:.3g} V"
            )

    # LAST SAMPLE OUTSIDE THE BAND
    first = bisect.bisect_right(time, start)
    points = [(start, initial)] + list(zip(time[first:], value[first:]))
    outside = None
    for index in range(len(points) - 1, -1, -1):
        if abs(points[index][1] - final) > band:
            outside = index
            break
    if outside is None:
        return 0.0
    if outside == len(points) - 1:
        raise SettleError(
            f"never settled, the last sample is outside {final:.6g} V +/- {band:.3g} V"
        )

    # ENTRY INSTANT
    (time_out, value_out), (time_in, value_in) = points[outside], points[outside + 1]
    edge = final + math.copysign(band, value_out - final)
    entry = time_out + (time_in - time_out) * (value_out - edge) / (value_out - value_in)
    limit = time[-1] - TAIL * (time[-1] - start)
    if entry > limit:
        raise SettleError(
            f"never settled, still outside {final:.6g} V +/- {band:.3g} V at "
            f"{entry:.6g} s, within the last {TAIL:.0%} of the window"
        )
    return entry - start


def latest(times):
    if not times:
        raise SettleError("no settling times to compare")
    for name, seconds in times.items():
        if not math.isfinite(seconds):
            raise SettleError(f"{name}: settling time {seconds} is not finite")
    name = min(times, key=lambda signal: (-times[signal], signal))
    return name, times[name]
