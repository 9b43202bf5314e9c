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


def test_fingers_merge_with_their_areas_kept(tmp_path, monkeypatch):
    text = "\n".join([
        ".subckt vcdl a b vdd vss",
        "X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=3 ps=8 w=13.5 l=0.35",
        "X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=6 as=1 ps=4 w=13.5 l=0.35",
        "X2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1.5k ps=8 w=6 l=0.35",
        "X3 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2.1 l=0.15",
        "X4 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=2 m=1",
        "X5 t vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8",
        "Cw0 a b 4.3e-16",
        ".ends vcdl"])
    merged = deck.merge_fingers(text).split("\n")
    fets = [line.split() for line in merged if "fet" in line]
    assert len(fets) == 4  # X0 and X1 are one device; X2 another size; X4 as written
    pair = [w for w in fets if "m=2" in w][0]
    values = dict(word.split("=") for word in pair[6:])
    # X1 is X0 turned round (drain vdd): its ad goes with X0's as
    assert sorted(pair[1:4:2]) == ["a", "vdd"]
    assert float(values["ad"]) + float(values["as"]) == pytest.approx((1 + 3 + 2 + 1) / 2)
    assert float(values["pd"]) + float(values["ps"]) == pytest.approx((4 + 8 + 6 + 4) / 2)
    assert any("as=1500" in line for line in merged)
    assert "X4 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=2 m=1" in merged
    assert "X5 t vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8" in merged and "Cw0 a b 4.3e-16" in merged
    # a mismatch run keeps every finger; a corner run gets the merged copy beside the netlist
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    header.write_text(".param MC_MM_SWITCH=1\n")
    assert deck.env("SIGNOFF_NETLIST") == str(netlist)
    header.write_text(".param MC_MM_SWITCH=0\n")
    assert deck.env("SIGNOFF_NETLIST") == str(tmp_path / "cells_merged.spice")
    # a netlist with nothing to merge is given as it is, with no copy beside it
    netlist.write_text(".subckt rx a y vdd vss\nX4 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1\n.ends rx")
    (tmp_path / "cells_merged.spice").unlink()
    assert deck.env("SIGNOFF_NETLIST") == str(netlist)
    assert not (tmp_path / "cells_merged.spice").exists()
    with pytest.raises(deck.SimError):
        deck.spice_number("1.2x")
