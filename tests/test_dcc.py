"""Known-answer tests of the duty corrector's measurements in khutap/dcc.py."""

import numpy as np
import pytest

from khutap import dcc
from khutap.wave import MeasureError, edges
from rawfile import clock

T = 1.25e-9
TIME = np.arange(0, 20 * T, 1e-12)


def test_high_time_known():
    high, period = dcc.high_time(TIME, clock(TIME, T, 0.4, delay=0.1e-9), 0.9, 2 * T, 18 * T)
    assert high == pytest.approx(0.4 * T, abs=0.05e-12)
    assert period == pytest.approx(T, abs=0.05e-12)


def test_high_time_catches_double():
    high, _ = dcc.high_time(TIME, clock(TIME, T, 0.2), 0.9, 2 * T, 18 * T)
    assert high == pytest.approx(0.25e-9, abs=0.05e-12)
    assert abs(high - 0.5e-9) > 0.2e-9


def test_high_time_fails_without_cycles():
    with pytest.raises(MeasureError):
        dcc.high_time(TIME, np.zeros_like(TIME), 0.9, 2 * T, 18 * T)


def test_slimming_sign_follows_pol():
    widths = {0: 500e-12, 128: 650e-12, 255: 800e-12}
    widen = dcc.slimming(widths, 1)
    slim = dcc.slimming(widths, 0)
    assert widen[255] == pytest.approx(300e-12)
    assert slim[255] == pytest.approx(-300e-12)
    assert widen[0] == 0


def test_slimming_rejects_garbled():
    with pytest.raises(MeasureError):
        dcc.slimming({8: 500e-12}, 1)
    with pytest.raises(MeasureError):
        dcc.slimming({0: 500e-12, 8: np.nan}, 1)
    with pytest.raises(MeasureError):
        dcc.slimming({0: 500e-12}, 2)


@pytest.mark.parametrize("steps", [[1, 3, 2], [3, 1, 2], [2, 1, 3]])
def test_largest_step_in_any_order(steps):
    s = {0: 0.0}
    for code, step in enumerate(steps, start=1):
        s[code] = s[code - 1] + step * 1e-12
    largest, rising = dcc.largest_step(s)
    assert largest == pytest.approx(3e-12)
    assert rising


def test_largest_step_counts_only_neighbours_and_flags_a_dip():
    s = {0: 0.0, 8: 20e-12, 9: 22e-12, 10: 21e-12, 16: 40e-12}
    largest, rising = dcc.largest_step(s)
    assert largest == pytest.approx(2e-12)
    assert not rising


def test_largest_step_fails_on_garbled():
    with pytest.raises(MeasureError):
        dcc.largest_step({0: 0.0, 8: 1e-12})
    with pytest.raises(MeasureError):
        dcc.largest_step({0: 0.0, 1: np.nan})


def test_extra_edges_clean_and_runt():
    volts = clock(TIME, T, 0.5)
    rises, falls = edges(TIME, volts, 0.9), edges(TIME, volts, 0.9, rising=False)
    assert dcc.extra_edges(rises, falls, T) == 0
    runt = volts.copy()
    runt[(TIME > 5.2 * T) & (TIME < 5.3 * T)] = 0   # a low runt inside one high phase
    rises, falls = edges(TIME, runt, 0.9), edges(TIME, runt, 0.9, rising=False)
    assert dcc.extra_edges(rises, falls, T) == 2


def test_extra_edges_fails_without_edges():
    with pytest.raises(MeasureError):
        dcc.extra_edges([1e-9], [1.5e-9], T)


RECORD = """noise line
sar 0 code 0 pol 0 ddec 0 swing 1
sar 1 code 128 pol 1 ddec 1 swing 1
sar 2 code 64 pol 1 ddec 0 swing 1
sar 3 code 96 pol 1 ddec 0 swing 0
sar 4 code 80 pol 1 ddec 0 swing 1
sar 5 code 88 pol 1 ddec 1 swing 1
sar 6 code 84 pol 1 ddec 0 swing 1
sar 7 code 86 pol 1 ddec 1 swing 1
sar 8 code 85 pol 1 ddec 0 swing 1
"""


def test_sar_replay_known():
    steps = dcc.sar_record(RECORD)
    assert dcc.sar_replay(steps) == (85, 1)


def test_sar_replay_above_half_picks_pol0():
    text = RECORD.replace("sar 0 code 0 pol 0 ddec 0", "sar 0 code 0 pol 0 ddec 1").replace("pol 1", "pol 0")
    flipped = text.replace("ddec 0 swing", "ddec x swing").replace("ddec 1 swing", "ddec 0 swing").replace("ddec x", "ddec 1")
    flipped = flipped.replace("sar 0 code 0 pol 0 ddec 0", "sar 0 code 0 pol 0 ddec 1")
    assert dcc.sar_replay(dcc.sar_record(flipped)) == (85, 0)


def test_sar_record_fails_on_garbled_or_missing():
    with pytest.raises(MeasureError):
        dcc.sar_record(RECORD.replace("sar 4 code 80", "sar 4 code eighty"))
    with pytest.raises(MeasureError):
        dcc.sar_record(RECORD.replace("sar 8 code 85 pol 1 ddec 0 swing 1\n", ""))


def test_sar_replay_catches_a_wrong_trial():
    with pytest.raises(MeasureError):
        dcc.sar_replay(dcc.sar_record(RECORD.replace("sar 3 code 96", "sar 3 code 32")))


def test_trial_of_finds_the_trimmed_run():
    steps = dcc.sar_record(RECORD)
    assert dcc.trial_of(steps, 85, 1) == 8
    assert dcc.trial_of(steps, 84, 1) == 6
    assert dcc.trial_of(steps, 0, 0) == 0
    assert dcc.trial_of(steps, 0, 1) is None
    assert dcc.trial_of(steps, 85, 0) is None
    with pytest.raises(MeasureError):
        dcc.trial_of([], 85, 1)


def test_until_lost_cuts_at_the_first_lost_code():
    codes, points, lost = dcc.until_lost([0, 8, 16, 24], [(1, 1), (2, 1), None, (3, 1)])
    assert codes == [0, 8] and points == [(1, 1), (2, 1)] and lost == 16
    codes, points, lost = dcc.until_lost([0, 8], [(1, 1), (2, 1)])
    assert codes == [0, 8] and lost is None


def test_until_lost_fails_without_code0_or_on_garbled():
    with pytest.raises(MeasureError):
        dcc.until_lost([0, 8], [None, (2, 1)])
    with pytest.raises(MeasureError):
        dcc.until_lost([0, 8, 16], [(1, 1), (2, 1)])

