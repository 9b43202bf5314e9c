import math

import numpy as np
import pytest

from benches import model_blocks
from khutap import wave

F = np.logspace(5, 10, 51)


def vbp(tau, gain=-0.38, feed=0.0):
    """vbp over vctrl: one pole, and Cgd's feedthrough at the top."""
    s = 2j * np.pi * F
    return gain / (1 + s * tau) + feed * s * tau / (1 + s * tau)


@pytest.mark.parametrize("tau", [2e-9, 6e-9, 20e-9])
def test_bias_pole_of_one_pole(tau):
    assert model_blocks.bias_pole(F, vbp(tau)) == pytest.approx(tau, rel=0.02)


def test_bias_pole_under_feedthrough():
    assert model_blocks.bias_pole(F, vbp(6e-9, feed=0.012)) == pytest.approx(6e-9, rel=0.05)


def test_bias_pole_reads_hz_not_rad():
    # 1 / (2 pi f_3dB): f_3dB 26.5 MHz is 6 ns, not 37.7 ns
    tau = model_blocks.bias_pole(F, vbp(6e-9))
    assert abs(1 / (2 * math.pi * tau) - 26.5e6) < 1e6


def test_bias_pole_fails_on_garbled_runs():
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, np.full(F.shape, np.nan + 0j))
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, vbp(1e-12))          # no drop within the span
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, vbp(1e-4))           # not flat at its low end
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F[:3], vbp(6e-9)[:3])
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, np.zeros(F.shape, complex))


FF_COLD_OP = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""
TT_OP = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def probe_with(monkeypatch, tmp_path, log):
    def run(path, log_path, raw_path=None, shim_step=None):
        assert "\nop\n" in path.read_text()
        log_path.write_text(log)
        return 0.5
    monkeypatch.setattr(model_blocks.deck, "run", run)
    return model_blocks.deck.op_options(tmp_path, "line", ["* deck", "v1 a 0 1"], ["alter v1 dc = 0.35"])


def test_gmin_skipped_where_it_failed(monkeypatch, tmp_path):
    assert probe_with(monkeypatch, tmp_path, FF_COLD_OP) == ([".options gminsteps=0"], 0.5)


def test_op_kept_where_gmin_converged(monkeypatch, tmp_path):
    assert probe_with(monkeypatch, tmp_path, TT_OP) == ([], 0.5)


def test_failed_probe_fails(monkeypatch, tmp_path):
    def run(*_, **__):
        raise model_blocks.deck.SimError("ngspice failed")
    monkeypatch.setattr(model_blocks.deck, "run", run)
    with pytest.raises(model_blocks.deck.SimError):
        model_blocks.deck.op_options(tmp_path, "line", ["* deck"], [])


def test_worst_a_stops_at_vstart():
    from model import loop
    from model.params import Params
    p = Params.nominal()
    # nominal: the smallest a at the range's top, band 0
    assert loop.worst_a(p, 800e6, 50.0)[1][2] == pytest.approx(1.35)
    p.vstart = 1.0
    assert loop.worst_a(p, 800e6, 50.0)[1][2] == pytest.approx(1.0)
    p.vstart = 1.5                         # past the specification's bound: 1.35 V
    assert loop.worst_a(p, 800e6, 50.0)[1][2] == pytest.approx(1.35)
    p.vstart = 1.0
    assert loop.worst_a(p, 800e6, 50.0, hi=1.35) == loop.worst_a(Params.nominal(), 800e6, 50.0)


def first_with(monkeypatch, tmp_path, log):
    def run(path, log_path, raw_path=None, shim_step=None):
        text = path.read_text()
        assert "\nop\n" not in text and "tran 1e-11 5e-09\nwrite line0.raw" in text
        log_path.write_text(log)
        return 0.5
    monkeypatch.setattr(model_blocks.deck, "run", run)
    return model_blocks.first_run(tmp_path, "line", ["* deck", "v1 a 0 1"],
                                  ["alter v1 dc = 0.35", "tran 1e-11 5e-09", "write line0.raw v(a)"], tmp_path / "line0.raw")


def test_first_point_is_the_probe(monkeypatch, tmp_path):
    assert first_with(monkeypatch, tmp_path, FF_COLD_OP) == ([".options gminsteps=0"], 0.5)
    assert first_with(monkeypatch, tmp_path, TT_OP) == ([], 0.5)


def test_trim_top_keeps_the_line_and_its_caps(tmp_path):
    top, instances = model_blocks.held_top(tmp_path, "trim", model_blocks.TRIM_DROP)
    text = top.read_text()
    assert instances == ["xrx", "xdcc", "xref", "xvcdl", "xtapdum"]
    assert "cwckd ckd vss 5f" in text and "xtapdum ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd_xtapdum vss tapdum" in text
    assert "cwint" not in text                      # ckint: no block left on it


def test_line_top_is_the_metered_top(tmp_path):
    top, _ = model_blocks.held_top(tmp_path, "line", model_blocks.LINE_DROP)
    assert top.read_text() == model_blocks.deck.metered_top(drop=model_blocks.LINE_DROP)[0]


@pytest.mark.parametrize("log, failed", [(FF_COLD_OP, "1"), (TT_OP, "0")])
def test_probe_inside_the_run(tmp_path, log, failed):
    import subprocess
    lines = model_blocks.probe_lines(tmp_path, "line")
    assert lines[0] == "set gmin_failed = `sh line_op.sh`" and "option gminsteps=0" in lines
    (tmp_path / "line.log").write_text(log)
    done = subprocess.run(["sh", "line_op.sh"], cwd=tmp_path, capture_output=True, text=True)
    assert done.stdout.strip() == failed
    assert model_blocks.deck.gmin_options("line", tmp_path / "line_first.log") == ([".options gminsteps=0"] if failed == "1" else [])


def test_skips_a_cycle_reads_gaps_not_counts():
    t = 1.25e-9
    every = 0.229e-9 + t * np.arange(8)
    # ck8's next rise 4 ps past the run's end: two rises in the window where ck0 has three
    late = 1.254e-9 + t * np.arange(6)
    assert not model_blocks.skips_a_cycle(late, 5e-9, 8.75e-9, t)
    assert not model_blocks.skips_a_cycle(every, 5e-9, 8.75e-9, t)
    assert model_blocks.skips_a_cycle(every[::2], 5e-9, 8.75e-9, t)       # one rise each 2 T
    # band 3 at 0.6 V, ff_cold 800 MHz, CI e4ac4e0: two rises, then none for 2.16 ns
    assert model_blocks.skips_a_cycle(np.array([5.621e-9, 6.593e-9]), 5e-9, 8.75e-9, t)
    assert model_blocks.skips_a_cycle(np.array([]), 5e-9, 8.75e-9, t)
