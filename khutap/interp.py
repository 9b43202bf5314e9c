"""Phase interpolator figures from a code sweep: each code's output edge against ck0."""

import numpy as np

from khutap.wave import MeasureError, edges


def code_phases(ck0, out, starts, period):
    """The phase of out's rising edge after ck0, mod period, one a code.

    starts: the time from which each code's output is settled; the code's edge is the first
    rise of out at or after it. ck0 is the reference: the last ck0 rise before that edge.
    """
    ck0, out, starts = (np.asarray(one, float) for one in (ck0, out, starts))
    if not np.all(np.isfinite(ck0)) or not np.all(np.isfinite(out)) or not np.all(np.isfinite(starts)):
        raise MeasureError("edge times are not all finite")
    phases = []
    for code, start in enumerate(starts):
        after = out[out >= start]
        if not len(after) or after[0] > start + 1.5 * period:
            raise MeasureError(f"code {code}: no output edge within 1.5 periods of {start:.4g} s")
        before = ck0[ck0 <= after[0]]
        if not len(before) or after[0] - before[-1] > 2 * period:
            raise MeasureError(f"code {code}: no ck0 edge before the output edge at {after[0]:.4g} s")
        phases.append((after[0] - before[-1]) % period)
    return np.array(phases)


def steps(phases, period):
    """Code-to-code steps around the circle, 63 -> 0 last, each wrapped into (-T/2, T/2]."""
    phases = np.asarray(phases, float)
    if len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError(f"steps need two finite phases or more, got {len(phases)}")
    step = np.diff(np.append(phases, phases[0]))
    return step - period * np.ceil(step / period - 0.5)


def linearity(phases, period):
    """(dnl, inl, monotonic, worst) with the LSB T/len(phases).

    dnl: the largest |step / LSB - 1|; worst: the code whose step it is (to the next code).
    inl: the largest |phase error| against the ideal line, its mean removed, in LSB.
    monotonic: every step positive and the steps go once round the circle.
    """
    phases = np.asarray(phases, float)
    lsb = period / len(phases)
    step = steps(phases, period)
    error = step / lsb - 1
    worst = int(np.argmax(np.abs(error)))
    once = abs(np.sum(step) - period) < lsb / 2
    monotonic = bool(np.all(step > 0) and once)
    ideal = phases[0] + lsb * np.arange(len(phases))
    drift = (phases - ideal + period / 2) % period - period / 2
    drift -= np.mean(drift)
    return float(np.abs(error[worst])), float(np.max(np.abs(drift)) / lsb), monotonic, worst


def duties(out_rises, out_falls, starts, period):
    """Output duty in percent, one a code: the first high pulse from each start."""
    rises, falls, starts = (np.asarray(one, float) for one in (out_rises, out_falls, starts))
    values = []
    for code, start in enumerate(starts):
        rise = rises[rises >= start]
        if not len(rise):
            raise MeasureError(f"code {code}: no output rise after {start:.4g} s")
        fall = falls[falls > rise[0]]
        nxt = rises[rises > rise[0]]
        if not len(fall) or not len(nxt) or fall[0] >= nxt[0]:
            raise MeasureError(f"code {code}: no falling edge between two rises")
        values.append(100 * (fall[0] - rise[0]) / period)
    return np.array(values)


def spread(values):
    values = np.asarray(values, float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("spread needs finite values")
    return float(np.max(values) - np.min(values))


def transitions(time, volts, low, high, rising=True):
    """Durations of full swings from low to high (rising) or high to low; a swing that turns
    back before reaching the far level does not count."""
    start = edges(time, volts, low if rising else high, rising)
    end = edges(time, volts, high if rising else low, rising)
    back = edges(time, volts, low if rising else high, not rising)
    out = []
    for one in start:
        done = end[end > one]
        turned = back[back > one]
        if len(done) and (not len(turned) or done[0] < turned[0]):
            out.append(done[0] - one)
    return np.array(out)


def next_vctrl(points, target, low, high, slope):
    """The next vctrl to try for Td = target on one band, on log Td against vctrl: the secant
    through the two points nearest the target, kept inside the bracket where the points have
    one (else the secant of the bracket's ends); from one point, slope (d ln Td / dV,
    negative). Clamped to [low, high]. points: (vctrl, Td), Td falling with vctrl."""
    good = sorted((float(v), float(td)) for v, td in points)
    if not good or not all(np.isfinite(td) and td > 0 for _, td in good) or not target > 0:
        raise MeasureError(f"next_vctrl needs finite points and a target, got {points!r}, {target!r}")
    if not slope < 0:
        raise MeasureError(f"Td falls with vctrl: slope {slope!r} must be negative")
    aim = np.log(target)

    def secant(one, two):
        (v1, t1), (v2, t2) = one, two
        step = (np.log(t2) - np.log(t1)) / (v2 - v1) if v2 != v1 else slope
        return v1 + (aim - np.log(t1)) / (step if step < 0 else slope)

    nearest = sorted(good, key=lambda p: abs(np.log(p[1]) - aim))
    guess = secant(*nearest[:2]) if len(nearest) >= 2 else secant(nearest[0], nearest[0])
    longer = [p for p in good if p[1] >= target]
    shorter = [p for p in good if p[1] < target]
    if longer and shorter:
        lo, hi = max(longer), min(shorter)
        if not lo[0] < guess < hi[0]:
            guess = secant(lo, hi)
    return float(np.clip(guess, low, high))


def code_schedule(first, period, phase, cycles, align=0.7, early=0.3):
    """When each code starts and from when its edge is read, with every change placed align of
    a period after out's rise, so a high pulse shorter than align ends before the next change.

    first: time from which code 0 is settled; phase: out's rise after the grid's edges (k T)
    at code 0, moving T/64 a code; cycles: one count a code. Returns (starts, reads, end):
    starts[0] is code 0's window (code 0 is set from time 0), reads the time from which each
    code's last rise in its window is the first, end the close of the last window."""
    cycles = np.asarray(cycles)
    if not period > 0 or not np.all(cycles >= 1) or not 0 < align < 1 or not 0 < early < 1:
        raise MeasureError(f"schedule: period {period!r}, cycles {cycles!r}, align {align!r}, early {early!r}")
    step = period / len(cycles)
    grid = np.ceil(first / period) * period
    start = grid + (phase + align * period) % period
    starts = start + np.concatenate([[0], np.cumsum(cycles[:-1])]) * period + step * np.arange(len(cycles))
    reads = starts + (cycles - align - early) * period
    end = starts[-1] + cycles[-1] * period + step
    return starts, reads, end
