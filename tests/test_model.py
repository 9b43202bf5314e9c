import math

import numpy as np
import pytest

import model
from model import loop
from model.params import Params
from model.plant import Plant
from model.sequence import Sequence, one_run, shorter

FIN = 800e6
T = 1 / FIN


def plain(**change):
    """A first-order loop: no pump lag, offset, reset overlap or bias pole; Td linear in vctrl
    near T (1 ns/V), 100 uA into 2 pF, so a = 0.05."""
    p = Params.nominal()
    vgrid = list(np.linspace(0.0, 1.8, 181))
    p.vgrid = vgrid
    p.td = [[T * f + 1e-9 * (0.8 - v) for v in vgrid] for f in (0.6, 1.0, 1.3, 1.6)]
    p.mem_gain, p.q_off, p.t_rst, p.jitter, p.bias_tau = 0.0, 0.0, 0.0, 0.0, 1e-15
    p.line_dw = p.out_dw = p.dcc_dw = 0.0
    p.c_loop = 2e-12
    for key, value in change.items():
        setattr(p, key, value)
    return p


def test_first_order_settles_in_ln10_over_a():
    p = plain()
    a = loop.loop_factor(p, 0.8, 1)
    assert a == pytest.approx(0.05, rel=0.01)
    errors, _ = loop.step_response(p, FIN, 50.0, band=1)
    assert errors[0] == pytest.approx(-0.1 * T * 0.95, rel=0.02)
    assert abs(loop.settle_cycles(errors) - math.log(10) / a) <= 1


def test_loop_node_capacitance_slows_the_loop():
    # vctrl's measured capacitance replaces the pump's own where given
    p = plain(c_vgrid=[0.5, 1.1], c_v=[2.5e-12, 2.5e-12])
    assert loop.loop_factor(p, 0.8, 1) == pytest.approx(0.05 * 2 / 2.5, rel=0.01)
    errors, _ = loop.step_response(p, FIN, 50.0, band=1)
    assert abs(loop.settle_cycles(errors) - math.log(10) / 0.04) <= 1


def test_f3db_of_a():
    assert loop.f3db_ratio(0.27) == pytest.approx(0.05, abs=0.001)
    assert loop.f3db_ratio(0.0075) < loop.f3db_ratio(0.15) < 0.05


def test_sar_reaches_known_code():
    # 1.7 ps a code widening a 40 % clock: 50 % needs 125 ps, 73.5 codes
    p = plain(codes=[0, 255], s_pol0=[0.0, 255 * 1.7e-12], s_pol1=[0.0, 255 * 1.7e-12], det_offset=0.0)
    seq = Sequence(Plant(p, FIN, 40.0))
    seq.reset()
    seq.band = 1
    seq.trim()
    assert (seq.pol, seq.code) == (1, 73)
    seq = Sequence(Plant(p, FIN, 60.0))
    seq.reset()
    seq.band = 1
    seq.trim()
    assert (seq.pol, seq.code) == (0, 73)


def test_band_search_keeps_known_band():
    p = plain()
    p.td = [[T * f] * len(p.vgrid) for f in (0.5, 0.8, 1.3, 1.8)]
    seq = Sequence(Plant(p, FIN, 50.0))
    seq.reset()
    seq.band_search()
    assert (seq.band, seq.no_band) == (1, 0)
    p.td = [[T * f] * len(p.vgrid) for f in (1.2, 1.5, 1.8, 2.1)]
    seq = Sequence(Plant(p, FIN, 50.0))
    seq.reset()
    seq.band_search()
    assert (seq.band, seq.no_band) == (0, 1)


def test_locks_from_reset_and_swapped_pump_does_not():
    p = plain()
    assert Sequence(Plant(p, FIN, 40.0)).run() < 8000
    swapped = plain(icp_up=-100e-6, icp_dn=-100e-6)
    assert Sequence(Plant(swapped, FIN, 40.0)).run() is None
    errors, _ = loop.step_response(swapped, FIN, 50.0, band=1)
    assert abs(errors[-1]) > 0.1 * T


def test_late_arm_pumps_a_whole_cycle_at_start():
    # the line 20 ps short: the first ref edge comes before the arm opens, dn runs to the next
    moved = {}
    for t_arm in (0.0, 300e-12):
        p = plain(t_arm=t_arm)
        plant = Plant(p, FIN, 50.0)
        plant.drive(band=1, preset=0, start=0)
        plant.vctrl = plant.vbias = 0.8 + 0.02      # 1 ns/V: Td = T - 20 ps
        plant.step(4)
        plant.drive(start=1)
        plant.step(3)
        moved[t_arm] = 0.82 - plant.vctrl
    icp_per_ps = 100e-6 * 1e-12 / 2e-12
    assert 0 < moved[0.0] < 3 * 20 * icp_per_ps                            # pulses of 20 ps at most
    assert moved[300e-12] == pytest.approx(T * 1e12 * icp_per_ps, rel=0.1)
    # 400 ps short, past t_arm: the first comparison is the plain one
    far = {}
    for t_arm in (0.0, 300e-12):
        plant = Plant(plain(t_arm=t_arm), FIN, 50.0)
        plant.drive(band=1, preset=0, start=0)
        plant.vctrl = plant.vbias = 0.8 + 0.4
        plant.step(4)
        plant.drive(start=1)
        plant.step(3)
        far[t_arm] = plant.vctrl
    assert far[0.0] == far[300e-12] < 1.2 - 2 * 300 * icp_per_ps


def test_tap_pattern_in_lock():
    for duty in (40.0, 55.0, 70.0):
        plant = Plant(plain(), FIN, duty)
        plant.drive(band=1, preset=0, start=0)
        plant.vctrl = plant.vbias = 0.8 - 2e-3       # 2 ps long, loop open
        obs = plant.step(8)
        assert obs["q"] == [int(k > 8 * (1 - duty / 100)) for k in range(1, 9)]
        assert (obs["qe"], obs["ql"], obs["locked_true"]) == (0, 1, 1)


def test_long_start_false_locks_on_two_periods():
    p = plain()
    p.td = [[T * 1.4 - 1e-9 * (v - 0.8) for v in p.vgrid]] * 4
    plant = Plant(p, FIN, 50.0)
    plant.drive(band=0, preset=0, start=1)
    plant.vctrl = plant.vbias = 0.8
    for _ in range(100):
        obs = plant.step(8)
    assert obs["td_s"] == pytest.approx(2 * T, abs=5e-12)
    assert not one_run(obs["q"]) and (obs["qe"], obs["ql"]) == (0, 1)


def test_stopped_clock_rails_vctrl_and_line_toggles_again():
    plant = Plant(Params.nominal(), FIN, 50.0)
    plant.drive(band=0, preset=0, start=1)
    plant.step(200)
    plant.set_clock(running=False)
    assert plant.step(100)["vctrl"] < 0.05
    plant.set_clock(running=True)
    before = plant.step(8)["q"]
    plant.vctrl = plant.vbias = 1.0
    assert any(plant.step(8)["q"]) or any(before)


def test_vanished_pulse_reads_no_edge():
    plant = Plant(Params.nominal(), FIN, 40.0)
    plant.drive(band=1, pol=0, trim=255, preset=1, psel=1)
    obs = plant.step(64)
    assert len(set(obs["q"])) == 1 and obs["duty_out_pct"] in (0.0, 100.0)


def test_band_rule():
    assert shorter([0] * 8) and shorter([0, 0, 0, 0, 0, 1, 1, 1])
    assert not shorter([0, 0, 0, 1, 1, 0, 0, 0]) and not shorter([1, 1, 0, 0, 0, 0, 1, 1])


def test_figures_nominal():
    out = model.figures(Params.nominal(), FIN, 40.0)
    assert out["lock_cycles"] < 8000
    assert 0 < out["a_min"] <= out["a"] <= out["a_max"]
    assert 48 < out["duty_out_pct"] < 52


# ---- the model bench's own measurements ----

from benches import model_blocks  # noqa: E402
from khutap import wave  # noqa: E402


def test_filter_poles_of_a_known_rise():
    t = np.arange(0, 160e-9, T / 50)
    t1, t2 = 15e-9, 7e-9
    y = 0.9 * (1 - (t1 * np.exp(-t / t1) - t2 * np.exp(-t / t2)) / (t1 - t2))
    slow, fast = model_blocks.poles(t, y, T)
    assert slow == pytest.approx(t1, rel=0.05) and fast == pytest.approx(t2, rel=0.1)


def test_fill_scales_bands_and_fails_without_points():
    ref = {v: 1e-9 / (0.5 + v) for v in model_blocks.REF_V}
    measured = {(1, v): t for v, t in ref.items()}
    for band, k in ((0, 0.7), (2, 1.5), (3, 2.2)):
        measured |= {(band, v): k * ref[v] for v in model_blocks.BAND_V}
    measured[(3, 0.6)] = math.inf
    vgrid, td, k_loss = model_blocks.fill(measured, FIN, 0.0)
    at = vgrid.index(0.85)
    assert td[2][at] == pytest.approx(1.5 * ref[0.85], rel=1e-6)
    assert td[3][vgrid.index(0.6)] == pytest.approx(2.2 * ref[0.6], rel=1e-6)
    assert k_loss == pytest.approx((T / 2) / (2.2 * ref[0.6] / 8), rel=1e-6)
    with pytest.raises(wave.MeasureError):
        model_blocks.fill({**measured, **{(1, v): math.inf for v in model_blocks.REF_V[1:]}}, FIN, 0.0)


def test_worst_band_either_order():
    p = plain()
    steep = [[2.5e-9 * f + 2e-9 * (0.8 - v) for v in p.vgrid] for f in (0.6, 1.0, 1.3, 1.6)]
    flat = [[2.5e-9 * f + 1e-9 * (0.8 - v) for v in p.vgrid] for f in (0.6, 1.0, 1.3, 1.6)]
    for first, last in ((steep, flat), (flat, steep)):
        p.td = [first[0], flat[1], flat[2], last[3]]
        (a_max, band, _), _ = loop.worst_a(p, 400e6, 50.0)
        assert band == (0 if first is steep else 3)
        assert a_max == pytest.approx(loop.gain(p) * 2e-9 / p.c_loop, rel=0.05)


def test_settle_cycles_known_and_never():
    e = np.array([-100.0 * 0.9 ** k for k in range(200)])
    assert loop.settle_cycles(e) == math.ceil(math.log(0.1) / math.log(0.9))
    assert loop.settle_cycles(np.r_[e[:100], np.full(100, 50.0) * (-1) ** np.arange(100)]) is None


def test_node_cap_flat_and_slow_branch():
    f = np.logspace(4, 8, 17)
    w = 2 * np.pi * f
    c, c_loop, dev = model_blocks.node_cap(f, 1 / (1j * w * 3.9e-12))
    assert c_loop == pytest.approx(3.9e-12, rel=1e-6) and dev < 1e-6
    # R23's first build: 1.11 pF behind 116 k under vctrl's own 3.9 pF
    slow = 1j * w * 3.9e-12 + 1 / (116e3 + 1 / (1j * w * 1.11e-12))
    c, c_loop, dev = model_blocks.node_cap(f, 1 / slow)
    assert c[0] == pytest.approx(5.01e-12, rel=0.01) and c[-1] == pytest.approx(3.9e-12, rel=0.01)
    assert dev > 10
    # a 1 pF error at one point, either side of C_loop
    for sign in (1, -1):
        y = 1j * w * 3.9e-12
        y[5] += sign * 1j * w[5] * 1e-12
        assert model_blocks.node_cap(f, 1 / y)[2] == pytest.approx(100 / 3.9, rel=1e-3)
    # against the pump's own 3.8 pF, either side
    for c_node, dev in ((3.9e-12, 100 * 0.1 / 3.8), (3.7e-12, 100 * 0.1 / 3.8)):
        assert model_blocks.node_cap(f, 1 / (1j * w * c_node), 3.8e-12)[2] == pytest.approx(dev, rel=1e-3)
    with pytest.raises(wave.MeasureError):
        model_blocks.node_cap(f[:2], 1 / (1j * w[:2] * 3.9e-12))
    with pytest.raises(wave.MeasureError):
        model_blocks.node_cap(f, 1 / (1j * w * 3.9e-12), 0.0)
    with pytest.raises(wave.MeasureError):
        model_blocks.node_cap(f, np.full(f.shape, np.nan + 0j))
