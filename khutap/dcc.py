"""Duty corrector measurements: high time, s against code, largest step, extra edges, and the
SAR trim's record, as the dcc bench reads them.

Times are seconds. A measurement that cannot be made raises MeasureError, never returns zero.
"""

import re

import numpy as np

from khutap.wave import MeasureError, edges, window

CODES = 256


def high_time(time, volts, level, start, stop):
    """Mean high time and mean period of a clock over the whole cycles in [start, stop]."""
    rises = window(edges(time, volts, level), start, stop)
    falls = window(edges(time, volts, level, rising=False), start, stop)
    if len(rises) < 2:
        raise MeasureError(f"high time needs two rising edges in the window, found {len(rises)}")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        after = falls[(falls > first) & (falls < second)]
        if len(after) != 1:
            raise MeasureError(f"cycle at {first:.4g} s has {len(after)} falling edges, not one")
        highs.append(after[0] - first)
    return float(np.mean(highs)), float((rises[-1] - rises[0]) / (len(rises) - 1))


def slimming(widths, pol):
    """s(code) from the output high time at each code: the widening (pol 1) or the slimming
    (pol 0) against code 0. widths maps code to high time; code 0 must be there."""
    if pol not in (0, 1):
        raise MeasureError(f"pol is 0 or 1, not {pol!r}")
    if 0 not in widths:
        raise MeasureError("s needs the high time at code 0")
    sign = 1.0 if pol else -1.0
    base = widths[0]
    out = {}
    for code, width in sorted(widths.items()):
        if not 0 <= code < CODES or not np.isfinite(width):
            raise MeasureError(f"code {code} with high time {width!r}")
        out[code] = sign * (width - base)
    return out


def largest_step(s):
    """Largest one-code step of s over the codes measured side by side, and whether every
    measured step (side by side or not) goes up. s maps code to seconds."""
    codes = sorted(s)
    if len(codes) < 2:
        raise MeasureError("a step needs two codes")
    steps, rising = [], True
    for low, high in zip(codes[:-1], codes[1:]):
        step = s[high] - s[low]
        if not np.isfinite(step):
            raise MeasureError(f"s is not finite between codes {low} and {high}")
        rising &= step > 0
        if high == low + 1:
            steps.append(step)
    if not steps:
        raise MeasureError("no two codes side by side were measured")
    return float(max(steps)), bool(rising)


def extra_edges(rises, falls, period):
    """Edges beyond one rise and one fall a period between the first and last of each: a runt
    adds one rise and one fall; a clock that only moves adds none."""
    count = 0
    for times in (np.asarray(rises, float), np.asarray(falls, float)):
        if len(times) < 2:
            raise MeasureError("extra edges need two rises and two falls")
        if not period > 0:
            raise MeasureError(f"period {period!r}")
        count += len(times) - (int(round((times[-1] - times[0]) / period)) + 1)
    return count


STEP = re.compile(r"^sar (\d) code (\d+) pol ([01]) ddec ([01]) swing ([01])\s*$")


def sar_record(text):
    """The SAR's steps from the trim deck's log: lines 'sar K code C pol P ddec D swing W', K = 0
    for the pol read at code 0, then 1..8 for bits t7..t0 (C the trial code). Garbled, missing
    or out-of-order steps raise."""
    steps = []
    for line in text.splitlines():
        if line.startswith("sar "):
            match = STEP.match(line)
            if not match:
                raise MeasureError(f"garbled SAR line: {line!r}")
            steps.append(tuple(int(x) for x in match.groups()))
    if [k for k, *_ in steps] != list(range(9)):
        raise MeasureError(f"the SAR record has steps {[k for k, *_ in steps]}, not 0..8")
    return steps


def sar_replay(steps):
    """The code and pol the architecture's SAR ends on, from its readings: pol from ddec at
    code 0, then each bit kept while ddec stays on the starting side and the clock still
    swings (a trial after which the pulse vanished reads as an overshoot)."""
    k, code, pol, start, swing = steps[0]
    if k != 0 or code != 0:
        raise MeasureError("the SAR's first read is at code 0")
    pol = 1 - start
    kept = 0
    for k, trial, step_pol, ddec, swing in steps[1:]:
        bit = 1 << (8 - k)
        if trial != kept | bit or step_pol != pol:
            raise MeasureError(f"step {k} tried code {trial} pol {step_pol}, not {kept | bit} pol {pol}")
        if ddec == start and swing:
            kept |= bit
    return kept, pol


def trial_of(steps, code, pol):
    """The last SAR step that ran the trimmed code at the trimmed pol, or None (code 0 at pol 1
    is never a trial: step 0 runs code 0 at pol 0)."""
    if not steps:
        raise MeasureError("no SAR steps")
    found = None
    for k, trial, step_pol, _, _ in steps:
        if trial == code and step_pol == pol:
            found = k
    return found


def until_lost(codes, points):
    """The curve up to the first code whose output no longer toggles (point None): returns
    (codes, points, the first lost code or None). Code 0 must toggle."""
    codes, points = list(codes), list(points)
    if len(codes) != len(points) or not codes:
        raise MeasureError(f"{len(codes)} codes against {len(points)} points")
    if points[0] is None:
        raise MeasureError(f"no pulse at the first code, {codes[0]}")
    for index, point in enumerate(points):
        if point is None:
            return codes[:index], points[:index], codes[index]
    return codes, points, None
