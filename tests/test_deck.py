"""ngspice's log as khutap/deck.py judges it."""

import subprocess

import pytest

from khutap import deck


def test_time_reversal_alone_is_not_a_failure(tmp_path, monkeypatch):
    ok = (" Reference value :  1.8e-07Error: time reversal (1.83921e-07->1.839123039e-07) in Icarus Shim VPI!\n"
          "Error: time reversal (2.10001e-07->2.1e-07) in Icarus Shim VPI!\n")
    done = "Note: Simulation executed from .control section\n"
    assert deck.failures(ok + done, 25e-12) == []
    # without the shim's tolerance, a larger step back, another error, a run cut short: failures
    assert deck.failures(ok + done)
    assert deck.failures(ok + done, 5e-12)
    assert deck.failures(ok + "Error: singular matrix\n" + done, 25e-12)
    assert deck.failures(ok, 25e-12)
    # run(): a non-zero exit or no raw file fails whatever the log says
    sp = tmp_path / "loop.sp"
    sp.write_text("* deck\n")

    def fake(text, code):
        def ngspice(command, cwd, stdout, stderr):
            stdout.write(text)
            return subprocess.CompletedProcess(command, code)
        monkeypatch.setattr(deck.subprocess, "run", ngspice)
    (tmp_path / "loop.raw").write_bytes(b"x")
    fake(ok + done, 0)
    deck.run(sp, tmp_path / "loop.log", tmp_path / "loop.raw", shim_step=25e-12)
    with pytest.raises(deck.SimError):
        deck.run(sp, tmp_path / "loop.log", tmp_path / "none.raw", shim_step=25e-12)
    fake(ok + done, 1)
    with pytest.raises(deck.SimError):
        deck.run(sp, tmp_path / "loop.log", tmp_path / "loop.raw", shim_step=25e-12)
