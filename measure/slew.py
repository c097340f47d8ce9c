import math

from .settle import FALL, RISE, SettleError, check_samples, value_at


def slew_rate(time, value, start, window, direction=RISE):
    check_samples(time, value)
    if direction not in (RISE, FALL):
        raise SettleError(f"direction {direction!r} is not +1 or -1")
    if not window > 0 or not math.isfinite(window):
        raise SettleError(f"window of {window:g} s is not a positive number")
    if not time[0] <= start < time[-1] - window:
        raise SettleError(
            f"start {start:g} s and window {window:g} s do not fit in "
            f"{time[0]:g} s to {time[-1]:g} s"
        )

    # STEEPEST WINDOW
    # Windows start once the signal has passed its level at the start, which skips the
    # feedthrough glitch at the edge and its recovery.
    initial = value_at(time, value, start)
    steepest = 0.0
    moved = False
    for instant, level in zip(time, value):
        if instant < start:
            continue
        moved = moved or direction * (level - initial) > 0
        if not moved:
            continue
        if instant + window > time[-1]:
            break
        rise = value_at(time, value, instant + window) - level
        steepest = max(steepest, direction * rise / window)
    if steepest == 0.0:
        expected = "rising" if direction == RISE else "falling"
        raise SettleError(f"no {expected} edge after {start:g} s")
    return steepest
