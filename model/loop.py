"""Loop figures: a = Icp K_DL / C_loop, f_3dB, and the phase-step response."""

import math

import numpy as np
from scipy.optimize import brentq

from model.plant import Plant

START_SHORT = 0.10
START_CYCLE = 16
LOOP_CYCLES = 600       # model bench: long enough for the smallest a
WINDOW = 64


def gain(params, width=None):
    """Settled pump gain, A (C a cycle per second of error): Icp plus its lagging share, the
    largest over the widths measured unless one is given."""
    share = max([params.mem_gain, *params.mem_gain_w]) if width is None else params.mem_at(width)
    return 0.5 * (params.icp_up + params.icp_dn) * (1 + share)


def loop_factor(params, vctrl, band):
    return gain(params) * params.icp_at(vctrl) * params.kdl(vctrl, band) / params.c_at(vctrl)


def f3db_ratio(a):
    """f_3dB / fin of e[k+1] = (1 - a) e[k], H = a / (z - (1 - a))."""
    if not 0 < a < 2:
        return math.inf
    h2 = lambda w: a * a / (1 - 2 * (1 - a) * math.cos(w) + (1 - a) ** 2) - 0.5
    if h2(math.pi) >= 0:
        return 0.5
    return brentq(h2, 1e-9, math.pi) / (2 * math.pi)


def passes(params, fin_hz, duty_pct, vctrl, band):
    """The line carries the clock at this point (no pulse lost)."""
    plant = Plant(params, fin_hz, duty_pct)
    return plant.widths(params.td_at(vctrl, band))[0][8] is not None and math.isfinite(params.td_at(vctrl, band))


def worst_a(params, fin_hz, duty_pct, lo=0.35, hi=None, step=0.025):
    """Largest and smallest a over every band and lo..hi where the line passes the clock."""
    # the loop runs at or below vstart (its preset, the window's top; Icp is measured to it),
    # and 1.35 V is the specification's bound on vstart: above it a is not the loop's
    hi = min(params.vstart, 1.35) if hi is None else hi
    # a fixed step from lo, so a lower hi drops points and moves none; the curve's knees too,
    # where a peaks (0.5 V at ff_cold)
    volts = sorted({*(lo + step * np.arange(round((hi - lo) / step) + 1)), hi, *(v for v in params.vgrid if lo <= v <= hi)})
    volts = [v for v in volts if v <= hi + 1e-9]
    found = []
    for band in range(4):
        for v in volts:
            if passes(params, fin_hz, duty_pct, v, band):
                found.append((loop_factor(params, v, band), band, float(v)))
    if not found:
        raise ValueError(f"the line passes the clock nowhere in {lo:.2f}..{hi:.2f} V")
    return max(found), min(found)


def vctrl_for(params, band, td):
    """vctrl at which Td(vctrl, band) = td, or None outside the band."""
    f = lambda v: params.td_at(v, band) - td
    lo, hi = 0.0, params.vdd
    if not f(lo) >= 0 >= f(hi):
        return None
    return brentq(f, lo, hi)


def step_response(params, fin_hz, duty_pct, band, seed=1, cycles=LOOP_CYCLES):
    """The loop bench's case: preset 0.1 T short, start after 16 cycles, cycles in all. Returns
    the per-cycle errors after start, s."""
    period = 1 / fin_hz
    v0 = vctrl_for(params, band, (1 - START_SHORT) * period)
    if v0 is None:
        # as the loop bench: the shortest point the band was measured at, still short of T
        v0 = max(v for v, td in zip(params.vgrid, params.td[band]) if np.isfinite(td))
    return start_response(params, fin_hz, duty_pct, band, v0, seed, cycles), v0


def start_response(params, fin_hz, duty_pct, band, v0, seed=1, cycles=LOOP_CYCLES):
    """vctrl and the line's bias at v0, start after START_CYCLE cycles: the per-cycle errors
    after start, s."""
    plant = Plant(params, fin_hz, duty_pct, seed)
    plant.vctrl = plant.vbias = v0
    plant.drive(band=band, preset=0, start=0)
    errors = []
    for cycle in range(cycles):
        if cycle == START_CYCLE:
            plant.drive(start=1)
        obs = plant.step(1)
        if cycle > START_CYCLE:
            errors.append(obs["err_s"])
    return np.array(errors)


def inside_from(errors, early, late):
    """First cycle from which the error stays within the fine window (-early, +late), or None."""
    errors = np.asarray(errors)
    outside = np.nonzero((errors <= -early) | (errors >= late))[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1) if len(outside) else 0


def settle_cycles(errors, window=WINDOW, fraction=0.10):
    """Cycles until the error, less its settled mean, stays within fraction of the step."""
    final = float(np.mean(errors[-window:]))
    bound = fraction * abs(errors[0] - final)
    outside = np.nonzero(np.abs(errors - final) > bound)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1) if len(outside) else 0
