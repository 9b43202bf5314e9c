"""Clock measurements on simulated waveforms: edges, duty, tap spacing, phase error, lock.

Every function takes times in seconds and returns seconds or percent, and
raises MeasureError where the waveform cannot answer (too few edges, a window
outside the run): a measurement that cannot be made is never a zero.
"""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def edges(time, volts, level, rising=True):
    """Times at which volts crosses level, going up (rising) or down, by linear interpolation.

    A crossing counts where one sample lies below the level and the next at or above it
    (the reverse for falling edges), so a sample exactly on the level is counted once.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("edges need two equal one-dimensional arrays of two samples or more")
    below = volts < level
    if rising:
        at = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        at = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = volts[at], volts[at + 1]
    return time[at] + (level - v0) / (v1 - v0) * (time[at + 1] - time[at])


def window(times, start, stop):
    """The edge times within [start, stop]."""
    times = np.asarray(times, float)
    return times[(times >= start) & (times <= stop)]


def duty(rises, falls, start=None, stop=None):
    """Mean high time over mean period, in percent, over whole cycles (rise to next rise) in the window.

    Each cycle is one rising edge, the first falling edge after it and the next rising edge;
    a fall that does not lie between them is an error (a swapped or missing edge).
    """
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if start is not None or stop is not None:
        lo = -np.inf if start is None else start
        hi = np.inf if stop is None else stop
        rises, falls = window(rises, lo, hi), window(falls, lo, hi)
    if len(rises) < 2:
        raise MeasureError(f"duty needs two rising edges in the window, found {len(rises)}")
    highs, periods = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        after = falls[(falls > first) & (falls < second)]
        if len(after) != 1:
            raise MeasureError(f"cycle at {first:.4g} s has {len(after)} falling edges, not one")
        highs.append(after[0] - first)
        periods.append(second - first)
    return 100.0 * float(np.sum(highs)) / float(np.sum(periods))


def period(rises):
    """Mean period of a clock from its rising edges."""
    rises = np.asarray(rises, float)
    if len(rises) < 2:
        raise MeasureError("a period needs two rising edges")
    return float((rises[-1] - rises[0]) / (len(rises) - 1))


def follow(reference, later):
    """For each edge of reference, the first edge of later at or after it (NaN where none)."""
    reference, later = np.asarray(reference, float), np.asarray(later, float)
    index = np.searchsorted(later, reference, side="left")
    found = np.full(len(reference), np.nan)
    ok = index < len(later)
    found[ok] = later[index[ok]]
    return found


def down_the_line(taps):
    """Each ck0 edge followed down the line: tap k's edge is the first at or after tap k-1's.

    taps is a list of rising-edge arrays, ck0 first. Returns one array a tap, each as long as
    ck0's, NaN where the edge has not reached that tap within the run.
    """
    chain = [np.asarray(taps[0], float)]
    for tap in taps[1:]:
        chain.append(follow(chain[-1], tap))
    return chain


def tap_spacing_error(taps, period_s):
    """Worst |t_k - t_(k-1) - T/8| over k = 1..8, each spacing averaged over the cycles given.

    taps is a list of nine arrays of rising-edge times, ck0 .. ck8. Returns seconds, and the
    list of the eight mean spacings.
    """
    if len(taps) != 9:
        raise MeasureError(f"tap spacing needs ck0..ck8, got {len(taps)} taps")
    chain = down_the_line(taps)
    whole = ~np.isnan(chain[-1])
    if whole.sum() < 1:
        raise MeasureError("no edge of ck0 reaches ck8 in the window")
    spacings = [float(np.mean(chain[k][whole] - chain[k - 1][whole])) for k in range(1, 9)]
    ideal = period_s / 8
    return max(abs(s - ideal) for s in spacings), spacings


def stage_delays(taps, start, stop):
    """Mean delay of each stage (tap k-1 to tap k) for the edges of tap k-1 in [start, stop].

    Unlike following one ck0 edge down the whole line, this reads every stage inside a short
    window, so a line longer than the window still gives its delay as the sum of its stages.
    """
    delays = []
    for before, after in zip(taps[:-1], taps[1:]):
        launched = window(before, start, stop)
        arrived = follow(launched, after)
        ok = ~np.isnan(arrived)
        if not ok.any():
            raise MeasureError(f"no edge crossed a stage between {start:.4g} and {stop:.4g} s")
        delays.append(float(np.mean(arrived[ok] - launched[ok])))
    return delays


def phase_errors(ck0, ck8):
    """e = t(ck8) - t(nearest ck0 edge) for each ck8 edge that has ck0 edges on both sides.

    In a DLL edge k of ck8 is compared with edge k+1 of ck0; while |e| < T/2 that is the
    nearest ck0 edge. Returns (times of the ck8 edges, errors), seconds.
    """
    ck0, ck8 = np.asarray(ck0, float), np.asarray(ck8, float)
    if len(ck0) < 2:
        raise MeasureError("phase error needs ck0 edges")
    keep = (ck8 > ck0[0]) & (ck8 < ck0[-1])
    ck8 = ck8[keep]
    index = np.searchsorted(ck0, ck8)
    before, after = ck0[index - 1], ck0[index]
    nearest = np.where(ck8 - before < after - ck8, before, after)
    return ck8, ck8 - nearest


def lock(errors, cycles=64, bound=25e-12, drift=2e-12):
    """The lock decision on the last `cycles` phase errors.

    Locked when every error in the window is within +-bound and the means of the window's two
    halves differ by less than drift. Returns (locked, spe, moved): spe is the mean of |e| over
    the window, moved the difference of the halves' means, both seconds.
    """
    errors = np.asarray(errors, float)
    if len(errors) < cycles or cycles < 2:
        raise MeasureError(f"lock needs {cycles} cycles of phase error, found {len(errors)}")
    last = errors[-cycles:]
    half = cycles // 2
    moved = float(np.mean(last[half:]) - np.mean(last[:half]))
    spe = float(np.mean(np.abs(last)))
    locked = bool(np.all(np.abs(last) <= bound) and abs(moved) < drift)
    return locked, spe, moved


def settle_cycles(errors, final, fraction=0.10):
    """Cycles until the error stays within fraction of the step of its final value.

    The step is errors[0] - final; final is the settled error (the static phase error, taken
    by the caller over the lock window). Raises where the error is still outside at the end.
    """
    errors = np.asarray(errors, float)
    if len(errors) < 2:
        raise MeasureError("settling needs two cycles or more")
    bound = fraction * abs(errors[0] - final)
    outside = np.nonzero(np.abs(errors - final) > bound)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        raise MeasureError("the error never settled within the run")
    return int(outside[-1] + 1) if len(outside) else 0
