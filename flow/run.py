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
POWER_CORNER = "fast"  # no tt in CORNERS; the higher of the two
FORMAT = {"setup_slack_ns": ".4f", "hold_slack_ns": ".4f", "violations": "d", "power_mw": ".3f",
          "instances": "d", "area_um2": ".1f"}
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


def power_w(text, corner, path):
    # finish report_power: one table a corner, its Total row's fourth column
    part = text.split("finish report_power", 1)
    if len(part) != 2:
        raise ReportError(f"{path}: no finish report_power")
    block = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |^=====|\Z)", part[1], re.M | re.S)
    if not block:
        raise ReportError(f"{path}: no power table at corner {corner}")
    row = re.search(r"^Total((?:\s+\S+){4})", block.group(1), re.M)
    try:
        total = float(row.group(1).split()[3])
    except (AttributeError, ValueError):
        raise ReportError(f"{path}: no Total row at corner {corner}") from None
    if not math.isfinite(total) or total <= 0:
        raise ReportError(f"{path}: Total power {total} at corner {corner}")
    return total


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
    rpt = reports / "6_finish.rpt"
    fig["power_mw"] = 1e3 * power_w(read_text(rpt), POWER_CORNER, rpt)
    fig["instances"] = int(metric(final, "finish__design__instance__count", logs / "6_report.json"))
    fig["area_um2"] = metric(final, "finish__design__instance__area", logs / "6_report.json")
    return fig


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
    ap.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    args = ap.parse_args()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"flow: no ORFS Makefile under {flow_home}")

    minutes = None if args.read_only else run_flow(args.work, flow_home, args.cores)
    work = args.work.resolve()
    try:
        fig = read_figures(work.joinpath("logs", *RUN), work.joinpath("reports", *RUN),
                           work.joinpath("results", *RUN))
    except ReportError as err:
        sys.exit(f"flow: {err}")
    for name, value in fig.items():
        print(f"{name} = {value:{FORMAT[name]}}")
    print(f"note: power_mw is the flow's report_power at {POWER_CORNER} (ff_n40C_1v95), "
          "default activity; tt is not among the flow's corners")
    if minutes is not None:
        print(f"note: flow took {minutes:.1f} minutes on {args.cores} cores")


if __name__ == "__main__":
    main()
