"""Known-answer tests of the line figures in khutap/line.py and the line bench's ladder reader."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from khutap import line, raw, wave
from rawfile import clock

ROOT = Path(__file__).resolve().parent.parent

T = 1.25e-9
TIME = np.arange(0, 12 * T, 1e-12)
GAP = 150e-12


def taps(gaps, duty=0.4, first=0.2e-9):
    """Rising and falling edges of nine taps whose ck_k lags ck_(k-1) by gaps[k-1]."""
    at = first + np.concatenate([[0], np.cumsum(gaps)])
    volts = [clock(TIME, T, duty, delay=d) for d in at]
    return ([wave.edges(TIME, v, 0.9) for v in volts], [wave.edges(TIME, v, 0.9, rising=False) for v in volts])


def test_delay_and_spacing_known():
    gaps = [GAP] * 7 + [GAP + 12e-12]
    rises, _ = taps(gaps)
    assert line.delay(rises, 2 * T, 6 * T) == pytest.approx(8 * GAP + 12e-12, abs=0.1e-12)
    assert line.spacings(rises, 2 * T, 6 * T) == pytest.approx(gaps, abs=0.1e-12)


def test_delay_catches_factor_two():
    rises, _ = taps([2 * GAP] * 8)
    assert line.delay(rises, 2 * T, 6 * T) == pytest.approx(16 * GAP, abs=0.1e-12)


def test_delay_reads_rising_edges_only():
    # taps that are inverted (a swapped edge) move every ck_k by half a period: the delay is not 8 gaps
    rises, falls = taps([GAP] * 8)
    swapped = [rises[0]] + falls[1:]
    assert abs(line.delay(swapped, 2 * T, 6 * T) - 8 * GAP) > 0.3 * T


def test_delay_needs_nine_taps():
    rises, _ = taps([GAP] * 8)
    with pytest.raises(wave.MeasureError):
        line.delay(rises[:8], 2 * T, 6 * T)


def test_passes_known_duty_and_lost_pulse():
    rises, falls = taps([GAP] * 8, duty=0.4)
    ok, duties = line.passes(rises, falls, 2 * T, 8 * T, T)
    assert ok and duties == pytest.approx([40.0] * 9, abs=0.05)
    lost = [r.copy() for r in rises]
    lost[5] = np.array([])
    ok, duties = line.passes(lost, falls, 2 * T, 8 * T, T)
    assert not ok and np.isnan(duties[5]) and np.isfinite(duties[4])


def test_passes_rejects_half_rate_tap():
    rises, falls = taps([GAP] * 8)
    rises[3], falls[3] = rises[3][::2], falls[3][::2]
    ok, _ = line.passes(rises, falls, 2 * T, 8 * T, T)
    assert not ok


def test_passes_needs_a_window_and_edges():
    rises, falls = taps([GAP] * 8)
    with pytest.raises(wave.MeasureError):
        line.passes(rises, falls, 2 * T, 3 * T, T)
    with pytest.raises(wave.MeasureError):
        line.passes(rises, falls[:8], 2 * T, 8 * T, T)


def test_spacing_error_worst_in_both_orders():
    gaps = np.full(8, T / 8)
    gaps[2] += 9e-12
    gaps[6] -= 5e-12
    assert line.spacing_error(gaps, T) == pytest.approx((9e-12, 3))
    assert line.spacing_error(gaps[::-1], T) == pytest.approx((9e-12, 6))


def test_spacing_error_catches_half_period():
    assert line.spacing_error(np.full(8, T / 16), T)[0] == pytest.approx(T / 16)


def test_spacing_error_rejects_garbled():
    with pytest.raises(wave.MeasureError):
        line.spacing_error([T / 8] * 7, T)
    with pytest.raises(wave.MeasureError):
        line.spacing_error([T / 8] * 7 + [np.nan], T)


def test_at_delay_interpolates_between_bracketing_points():
    points = [(1.20e-9, [1.0, 10.0]), (1.30e-9, [2.0, 30.0]), (1.0e-9, [0.0, 0.0])]
    assert line.at_delay(points, 1.25e-9) == pytest.approx([1.5, 20.0])
    with pytest.raises(wave.MeasureError):
        line.at_delay(points, 1.4e-9)


def test_overlap_known_and_worst_in_both_orders():
    slow = [1.5e-9, 2.5e-9, 4.0e-9]
    fast = [1.0e-9, 1.4e-9, 2.4e-9]
    worst, pairs = line.overlap(slow, fast)
    # b0-b1: 0.1 ns of a 0.5 ns band; b1-b2: 0.1 ns of a 1.1 ns band
    assert pairs == pytest.approx([20.0, 100 * 0.1 / 1.1])
    assert worst == pytest.approx(100 * 0.1 / 1.1)
    slow2, fast2 = [1.5e-9, 2.4e-9, 4.0e-9], [1.0e-9, 1.2e-9, 2.4e-9]
    assert line.overlap(slow2, fast2)[0] == pytest.approx(0.0)
    assert line.overlap([1.5e-9, 2.5e-9], [1.0e-9, 1.6e-9])[0] == pytest.approx(-20.0)


def test_overlap_rejects_missing_or_inverted_band():
    with pytest.raises(wave.MeasureError):
        line.overlap([1.5e-9, np.nan], [1.0e-9, 1.4e-9])
    with pytest.raises(wave.MeasureError):
        line.overlap([1.5e-9, 1.2e-9], [1.0e-9, 1.4e-9])
    with pytest.raises(wave.MeasureError):
        line.overlap([1.5e-9], [1.0e-9])


def test_drift_known_and_sign_free():
    duties = np.full(9, 40.0)
    duties[8] = 41.5
    assert line.drift(duties) == pytest.approx(1.5)
    duties[8] = 38.5
    assert line.drift(duties) == pytest.approx(1.5)
    with pytest.raises(wave.MeasureError):
        line.drift(duties[:8])


def test_lowest_passing_stops_at_first_failure_from_the_top():
    assert line.lowest_passing({1.35: True, 0.85: True, 0.35: True}) == 0.35
    assert line.lowest_passing({1.35: True, 0.85: False, 0.35: True}) == 1.35
    assert line.lowest_passing({0.35: True, 1.35: False}) is None
    with pytest.raises(wave.MeasureError):
        line.lowest_passing({})


def bench_line():
    spec = importlib.util.spec_from_file_location("bench_line", ROOT / "benches" / "line.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ladder_plot(levels, ramp=None, names=("vlo", "vtest", "vstart", "vctrl")):
    time = np.linspace(0, 20e-9, 201)
    columns = [np.full_like(time, level) for level in levels]
    if ramp is not None:
        columns[ramp] = columns[ramp] + 0.05 * time / time[-1]
    names = ["time"] + [f"v({name})" for name in names]
    return raw.Plot("tran", names, np.column_stack([time, *columns]))


def test_ladder_levels_known():
    refs = bench_line().ladder_volts(ladder_plot([0.380, 1.101, 1.197, 1.101]), 1.71, 12e-9)
    assert refs == pytest.approx({"vlo": 0.380, "vtest": 1.101, "vstart": 1.197, "vctrl": 1.101}, abs=1e-6)


def test_ladder_out_of_order_fails():
    with pytest.raises(wave.MeasureError):
        bench_line().ladder_volts(ladder_plot([0.380, 1.197, 1.101, 1.101]), 1.71, 12e-9)
    with pytest.raises(wave.MeasureError):
        bench_line().ladder_volts(ladder_plot([0.380, 1.101, 1.9, 1.101]), 1.71, 12e-9)


def test_ladder_must_be_steady_and_present():
    line_bench = bench_line()
    with pytest.raises(wave.MeasureError):
        line_bench.ladder_volts(ladder_plot([0.380, 1.101, 1.197, 1.101], ramp=1), 1.71, 0)
    with pytest.raises(wave.MeasureError):
        line_bench.ladder_volts(ladder_plot([0.380, 1.101, 1.101], names=("vlo", "vtest", "vctrl")), 1.71, 12e-9)
    with pytest.raises(wave.MeasureError):
        line_bench.ladder_volts(ladder_plot([0.380, 1.101, 1.197, 1.101]), 1.71, 30e-9)


def test_window_margin_nearer_end_either_side():
    assert line.window_margin(1.032, 0.380, 1.197) == pytest.approx(0.165)
    assert line.window_margin(0.45, 0.380, 1.197) == pytest.approx(0.070)
    assert line.window_margin(1.427, 0.380, 1.197) == pytest.approx(-0.230)
    assert line.window_margin(0.30, 0.380, 1.197) == pytest.approx(-0.080)


def test_window_margin_refuses_a_bad_window():
    with pytest.raises(wave.MeasureError):
        line.window_margin(1.0, 1.197, 0.380)
    with pytest.raises(wave.MeasureError):
        line.window_margin(float("nan"), 0.380, 1.197)


def settling_taps(final, tau_cycles, cycles=14):
    """Rising edges of nine taps whose line delay settles to final as exp(-k / tau) a cycle."""
    rises = [[] for _ in range(9)]
    for k in range(cycles + 1):
        total = final * (1 - 0.03 * np.exp(-k / tau_cycles))
        for tap in range(9):
            rises[tap].append(0.2e-9 + k * T + tap * total / 8)
    return [np.array(one) for one in rises]


def test_held_delay_last_cycle_once_settled():
    rises = settling_taps(1.0e-9, 1.0)
    delays, gaps, move = line.held_delay(rises, rises[8][0], rises[8][0] + 12 * T, T, 1e-12)
    assert len(delays) == 12
    # window k reads launch k + 1: launch 0 reached ck8 at start
    assert delays[-1] == pytest.approx(1.0e-9 * (1 - 0.03 * np.exp(-12)), abs=0.01e-12)
    assert np.sum(gaps) == pytest.approx(delays[-1]) and move < 1e-12


def test_held_delay_refuses_a_delay_still_moving():
    # 30 ps settling with a 4-cycle time constant still moves ~1.5 ps a cycle at cycle 7
    rises = settling_taps(1.0e-9, 4.0)
    with pytest.raises(wave.MeasureError, match="still moves"):
        line.held_delay(rises, rises[8][0], rises[8][0] + 8 * T, T, 1e-12)
    with pytest.raises(wave.MeasureError, match="three whole cycles"):
        line.held_delay(rises, rises[8][0], rises[8][0] + 2.5 * T, T, 1e-12)


def test_held_delay_line_longer_than_a_cycle():
    # a 3 ns line at T = 1.25 ns: from ck8's first edge each window reads one edge a stage
    rises = settling_taps(3.0e-9, 1.0, cycles=16)
    delays, _, _ = line.held_delay(rises, rises[8][0], rises[8][0] + 12 * T, T, 1e-12)
    assert delays[-1] == pytest.approx(3.0e-9, rel=1e-4)


def test_held_delay_skips_a_cycle_with_a_lost_pulse():
    rises = settling_taps(1.0e-9, 1.0)
    start = rises[8][0]
    # tap 4 loses its edge in the first window: that cycle reads NaN, the rest stand
    lost = list(rises)
    lost[4] = rises[4][(rises[4] < start) | (rises[4] >= start + T)]
    delays, _, _ = line.held_delay(lost, start, start + 12 * T, T, 1e-12)
    assert np.isnan(delays[0]) and np.all(np.isfinite(delays[1:]))
    with pytest.raises(wave.MeasureError, match="launched no edge"):
        line.held_delay(lost, start, start + 3 * T, T, 1e-12)
