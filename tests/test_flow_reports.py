import importlib.util
import json
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "flow"
_spec = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).parent.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)


def read(d):
    return flow_run.read_figures(d, d, d)


@pytest.fixture
def case(tmp_path):
    d = tmp_path / "run"
    shutil.copytree(CASES / "good", d)
    return d


def test_known_answer():
    fig = read(CASES / "good")
    assert fig["setup_slack_ns"] == pytest.approx(1.2345)
    assert fig["hold_slack_ns"] == pytest.approx(0.0712)
    # final drc 3 plus the last antenna count 2 (not the first, 9)
    assert fig["violations"] == 5
    # tt, set activity; not the default case (1.88) nor the still one (0.91)
    assert fig["power_mw"] == pytest.approx(1.23)
    assert fig["power_tt_default_mw"] == pytest.approx(1.88)
    assert fig["power_tt_still_mw"] == pytest.approx(0.91)
    assert fig["tt_groups"] == pytest.approx({"Sequential": 0.50, "Combinational": 0.23,
                                              "Clock": 0.50})
    # the flow's own Totals, W to mW
    assert fig["power_slow_mw"] == pytest.approx(1.77)
    assert fig["power_fast_mw"] == pytest.approx(2.51)
    assert fig["instances"] == 1432


def test_negative_slack_kept(case):
    f = case / "6_report.json"
    f.write_text(f.read_text().replace('"finish__timing__hold__ws": 0.0712', '"finish__timing__hold__ws": -0.031'))
    assert read(case)["hold_slack_ns"] == pytest.approx(-0.031)


def test_garbled_power_table(case):
    shutil.copy(CASES / "garbled" / "6_finish.rpt", case / "6_finish.rpt")
    with pytest.raises(flow_run.ReportError, match="Total row at corner fast"):
        read(case)


def test_garbled_tt_table(case):
    shutil.copy(CASES / "garbled" / "6_power_tt.rpt", case / "6_power_tt.rpt")
    with pytest.raises(flow_run.ReportError, match="Total row at tt, case set"):
        read(case)


def test_tt_not_read(case):
    f = case / "6_power_tt.rpt"
    f.write_text(f.read_text().replace("tt_025C_1v80", "ff_n40C_1v95"))
    with pytest.raises(flow_run.ReportError, match="tt_025C_1v80 not read"):
        read(case)


def test_tt_case_missing(case):
    f = case / "6_power_tt.rpt"
    f.write_text(f.read_text().split("case still")[0])
    with pytest.raises(flow_run.ReportError, match="case still"):
        read(case)


@pytest.mark.parametrize("old,new", [("Found 3 unannotated", "Found 1176 unannotated"),
                                     ("Found 0 partially", "Found 12 partially"),
                                     ("cells 1180\n", "")])
def test_tt_no_parasitics(case, old, new):
    # without the SPEF nearly every driver is unannotated
    f = case / "6_power_tt.rpt"
    f.write_text(f.read_text().replace(old, new))
    with pytest.raises(flow_run.ReportError, match="parasitics"):
        read(case)


def test_tt_sta_fails(tmp_path):
    # no routed result: sta exits non-zero, and its log reads as no figure
    with pytest.raises(SystemExit) as err:
        flow_run.run_tt_power(tmp_path, 0.02)
    assert err.value.code not in (0, None)
    with pytest.raises(flow_run.ReportError):
        flow_run.tt_power(flow_run.read_text(
            tmp_path.joinpath("reports", *flow_run.RUN, "6_power_tt.rpt")), "x")


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "6_finish.rpt",
                                  "6_report.log", "6_final.sdc", "6_power_tt.rpt"])
def test_missing_report(case, name):
    (case / name).unlink()
    with pytest.raises(flow_run.ReportError):
        read(case)


@pytest.mark.parametrize("name,key", [("6_report.json", "finish__timing__setup__ws"),
                                      ("6_report.json", "finish__timing__hold__ws"),
                                      ("5_2_route.json", "detailedroute__route__drc_errors")])
def test_unparsed_value(case, name, key):
    text = (case / name).read_text()
    (case / name).write_text(text.replace(f'"{key}": ', f'"{key}": "n/a", "x": '))
    with pytest.raises(flow_run.ReportError, match=key):
        read(case)


def test_truncated_json(case):
    text = (case / "6_report.json").read_text()
    (case / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(flow_run.ReportError, match="not JSON"):
        read(case)


def test_one_corner_only(case):
    log = case / "6_report.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if "-corner fast" not in l))
    with pytest.raises(flow_run.ReportError, match="corner fast"):
        read(case)


def test_no_derate(case):
    sdc = case / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(flow_run.ReportError, match="derate -late"):
        read(case)
