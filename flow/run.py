#!/usr/bin/env python3
"""khutap_ctl through the kit's stock OpenROAD flow; prints the flow's own figures."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RUN = ("sky130hd", "khutap_ctl", "base")
CORNERS = ("slow", "fast")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TT_LIB = "sky130_fd_sc_hd__tt_025C_1v80"
TT_LIB_FILE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"{TT_LIB}.lib"
# data inputs, changes a clk_ctl cycle: ddec and vdec answer a strobe (one in SP = 20
# cycles), q, qe, ql hold in lock, the bus writes at training only; rst_n is still.
# OpenSTA's default is 0.1 at duty 0.5 on every input, rst_n and wen too.
ACTIVITY = 0.02
# tt report_power cases: the flow's default, the set activity, every data input still
TT_CASES = ("default", "set", "still")
FORMAT = {"setup_slack_ns": ".4f", "hold_slack_ns": ".4f", "violations": "d", "power_mw": ".3f",
          "power_tt_default_mw": ".3f", "power_tt_still_mw": ".3f", "power_slow_mw": ".3f",
          "power_fast_mw": ".3f", "instances": "d", "area_um2": ".1f"}
GROUPS = ("Sequential", "Combinational", "Clock")
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ReportError(f"{path}: {err.strerror}") from None
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def read_metrics(path):
    try:
        data = json.loads(read_text(path))
    except ValueError as err:
        raise ReportError(f"{path}: not JSON ({err})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a metrics object")
    return data


def metric(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no number for {key}")
    return value


def total_w(table, where, path):
    row = re.search(r"^Total((?:[ \t]+\S+){4})", table, re.M)
    try:
        total = float(row.group(1).split()[3])
    except (AttributeError, ValueError):
        raise ReportError(f"{path}: no Total row {where}") from None
    if not math.isfinite(total) or total <= 0:
        raise ReportError(f"{path}: Total power {total} {where}")
    return total


def power_w(text, corner, path):
    # finish report_power: one table a corner, its Total row's fourth column
    part = text.split("finish report_power", 1)
    if len(part) != 2:
        raise ReportError(f"{path}: no finish report_power")
    block = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |^=====|\Z)", part[1], re.M | re.S)
    if not block:
        raise ReportError(f"{path}: no power table at corner {corner}")
    return total_w(block.group(1), f"at corner {corner}", path)


def tt_power(text, path):
    # one report_power a case after its "case NAME" line; W by group and Total
    if f"liberty {TT_LIB}\n" not in text:
        raise ReportError(f"{path}: {TT_LIB} not read")
    cells = re.search(r"^cells (\d+)$", text, re.M)
    bare = re.search(r"^Found (\d+) unannotated drivers", text, re.M)
    if not (cells and bare and re.search(r"^Found 0 partially unannotated drivers", text, re.M)
            and int(bare.group(1)) <= 0.05 * int(cells.group(1))):
        raise ReportError(f"{path}: parasitics not read")
    out = {}
    for case in TT_CASES:
        block = re.search(rf"^case {case}\n(.*?)(?=^case |^instances |\Z)", text, re.M | re.S)
        if not block:
            raise ReportError(f"{path}: no tt power table for case {case}")
        where = f"at tt, case {case}"
        groups = {"Total": total_w(block.group(1), where, path)}
        for name in GROUPS:
            row = re.search(rf"^{name}((?:[ \t]+\S+){{4}})", block.group(1), re.M)
            try:
                groups[name] = float(row.group(1).split()[3])
            except (AttributeError, ValueError):
                raise ReportError(f"{path}: no {name} row {where}") from None
        out[case] = groups
    return out


def read_figures(logs, reports, results):
    logs, reports, results = Path(logs), Path(reports), Path(results)
    # the final timing ran on both corners with the derate
    report_log = read_text(logs / "6_report.log")
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in report_log:
            raise ReportError(f"{logs / '6_report.log'}: corner {corner} not read")
    sdc = read_text(results / "6_final.sdc")
    for line in DERATE:
        if line not in sdc:
            raise ReportError(f"{results / '6_final.sdc'}: no '{line}'")

    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    fig = {
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", logs / "6_report.json"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", logs / "6_report.json"),
    }
    drc = metric(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    ant = metric(route, "detailedroute__antenna__violating__nets", logs / "5_2_route.json")
    if drc < 0 or ant < 0:
        raise ReportError(f"{logs / '5_2_route.json'}: negative count")
    fig["violations"] = int(drc) + int(ant)
    tt_rpt = reports / "6_power_tt.rpt"
    tt = tt_power(read_text(tt_rpt), tt_rpt)
    fig["power_mw"] = 1e3 * tt["set"]["Total"]
    fig["power_tt_default_mw"] = 1e3 * tt["default"]["Total"]
    fig["power_tt_still_mw"] = 1e3 * tt["still"]["Total"]
    rpt = reports / "6_finish.rpt"
    finish = read_text(rpt)
    fig["power_slow_mw"] = 1e3 * power_w(finish, "slow", rpt)
    fig["power_fast_mw"] = 1e3 * power_w(finish, "fast", rpt)
    fig["instances"] = int(metric(final, "finish__design__instance__count", logs / "6_report.json"))
    fig["area_um2"] = metric(final, "finish__design__instance__area", logs / "6_report.json")
    fig["tt_groups"] = {name: 1e3 * tt["set"][name] for name in GROUPS}
    return fig


TT_TCL = """\
read_liberty {lib}
puts "liberty [get_name [lindex [get_libs *] 0]]"
read_verilog {results}/6_final.v
link_design khutap_ctl
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
puts "cells [llength [get_cells *]]"
# unannotated drivers: dangling outputs only (tie, half adders); without the SPEF, all
report_parasitic_annotation
puts "case default"
report_power -digits 4
set_power_activity -input -activity {activity}
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
# wen one-cycle pulses; at duty 0.5 the registers would load wdata every other cycle
set_power_activity -input_ports [get_ports wen] -activity {activity} -duty {wen_duty}
puts "case set"
report_power -digits 4
puts "instances set"
report_power -digits 4 -instances [get_cells *]
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports wen] -activity 0 -duty 0
puts "case still"
report_power -digits 4
puts "instances still"
report_power -digits 4 -instances [get_cells *]
"""


def run_tt_power(work, activity):
    # OpenSTA on the routed netlist and its extracted SPEF, tt Liberty
    results = work.joinpath("results", *RUN)
    rpt = work.joinpath("reports", *RUN, "6_power_tt.rpt")
    tcl = work.joinpath("logs", *RUN, "6_power_tt.tcl")
    rpt.unlink(missing_ok=True)
    if not TT_LIB_FILE.is_file():
        sys.exit(f"flow: no tt Liberty {TT_LIB_FILE}")
    sta = shutil.which("sta")
    if not sta:
        sys.exit("flow: no sta on PATH")
    tcl.parent.mkdir(parents=True, exist_ok=True)
    rpt.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(TT_TCL.format(lib=TT_LIB_FILE, results=results, activity=activity,
                                  wen_duty=activity / 2))
    with open(rpt, "w") as out:
        rc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], stdout=out,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        print("\n".join(rpt.read_text().splitlines()[-10:]))
        sys.exit(f"flow: sta exited {rc} on the tt power (report {rpt})")


def run_flow(work, flow_home, cores):
    work = work.resolve()
    if work.is_relative_to(flow_home.resolve()):
        sys.exit(f"flow: {work} is under FLOW_HOME")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        sys.exit(f"flow: {work} is in the repository outside build/")
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work.joinpath(kind, *RUN), ignore_errors=True)  # never read a stale report
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(work), NUM_CORES=str(cores),
               TMPDIR="/tmp")  # yosys-abc hangs on a long TMPDIR
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}", "finish"]
    t0 = time.monotonic()
    with open(work / "flow.log", "w") as log:
        log.write(" ".join(cmd) + "\n")
        log.flush()
        rc = subprocess.run(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    minutes = (time.monotonic() - t0) / 60
    if rc != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        print("\n".join(tail))
        sys.exit(f"flow: make exited {rc} after {minutes:.1f} minutes (log {work / 'flow.log'})")
    return minutes


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--work", type=Path,
                    default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_work")) / "orfs")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "2")))
    ap.add_argument("--read-only", action="store_true",
                    help="an earlier run's routed result: only the tt power is rerun")
    ap.add_argument("--activity", type=float, default=ACTIVITY)
    args = ap.parse_args()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"flow: no ORFS Makefile under {flow_home}")

    minutes = None if args.read_only else run_flow(args.work, flow_home, args.cores)
    work = args.work.resolve()
    run_tt_power(work, args.activity)
    try:
        fig = read_figures(work.joinpath("logs", *RUN), work.joinpath("reports", *RUN),
                           work.joinpath("results", *RUN))
    except ReportError as err:
        sys.exit(f"flow: {err}")
    groups = fig.pop("tt_groups")
    for name, value in fig.items():
        print(f"{name} = {value:{FORMAT[name]}}")
    print(f"note: power_mw is OpenSTA's report_power at tt ({TT_LIB}) on the routed netlist and "
          f"its SPEF, inputs {args.activity:g} a clk_ctl cycle (wen at duty "
          f"{args.activity / 2:g}), rst_n still; "
          "power_tt_default_mw at the default 0.1; power_tt_still_mw with every data input still")
    print("note: power_mw by group: " + ", ".join(f"{k} {v:.3f}" for k, v in groups.items())
          + " mW")
    print("note: power_slow_mw, power_fast_mw are the flow's report_power, default activity")
    if minutes is not None:
        print(f"note: flow took {minutes:.1f} minutes on {args.cores} cores")


if __name__ == "__main__":
    main()
