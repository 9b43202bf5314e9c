#!/usr/bin/env python3
"""The main job: the whole transistor loop through signoff sim benches/lock.toml, at one corner
(make lock) or at several side by side into a table (make lock-corners).

Usage: lock_job.py --corner tt --fin-mhz 800 --duty-in 40 --out build/lock/tt_800_40 --plot P.png
       lock_job.py --corners tt ss_hot ff_cold --csv doc/lock_corners.csv --out build/lock
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/lock.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
COLUMNS = ["locked", "spe_ps", "vctrl_v", "duty_pct", "power_mw", "model_err_pct", "loop_cycles"]


def start(corner, fin_mhz, duty_in, out):
    """signoff sim of the whole loop at one corner into out; its verdict into out.signoff.log."""
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "loop", "--corner", corner, "--at", f"fin_mhz={fin_mhz}",
               "--at", f"duty_in={duty_in}", "--out", str(out)]
    print("make lock: " + " ".join(command), flush=True)
    log = open(out.parent / f"{out.name}.signoff.log", "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log


def bench_log(folder):
    found = sorted(folder.glob("spec/loop/*/command.log"))
    return found[0] if found else None


def follow(job, folder):
    """Print the bench's own lines as its command.log grows, until signoff ends."""
    seen, log = 0, None
    while True:
        done = job.poll() is not None
        log = log or bench_log(folder)
        if log is not None:
            text = log.read_text(errors="replace")
            for line in text[seen:].splitlines(keepends=True):
                if not line.endswith("\n") and not done:
                    break
                print(f"  loop | {line.rstrip()}", flush=True)
                seen += len(line)
        if done:
            return log
        time.sleep(5)


def figures_of(log):
    found = {}
    if log is not None:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match[1]] = float(match[2])
    return found


def missed_rows(log):
    """The rows signoff sim printed as missed, by name (a row judged at one corner prints at every corner)."""
    if not log.is_file():
        return []
    return [line.split(",")[0].split()[1] for line in log.read_text(errors="replace").splitlines()
            if line.startswith("row ") and ", missed" in line]


def one(args):
    out = Path(args.out)
    began = time.monotonic()
    print("make lock: the line, the trim's calibration, the model's block runs and the whole loop take "
          "about 30 minutes at tt and ss_hot and 40 at ff_cold on one core; the bench's lines follow", flush=True)
    job, log = start(args.corner, args.fin_mhz, args.duty_in, out)
    figures = figures_of(follow(job, out))
    log.close()
    print((out.parent / f"{out.name}.signoff.log").read_text(errors="replace").rstrip())
    minutes = (time.monotonic() - began) / 60
    if "locked" not in figures:
        print(f"lock {args.corner} {args.fin_mhz} MHz {args.duty_in} %: the bench did not run "
              f"(signoff exit {job.returncode}); see {out}", flush=True)
        return 1
    subprocess.run([sys.executable, str(ROOT / "benches" / "plot_lock.py"), str(out), args.plot,
                    f"{args.corner}, {args.fin_mhz} MHz, {args.duty_in} % input duty"], cwd=ROOT)

    def show(name, form):
        return form.format(figures[name]) if name in figures else "not measured"

    print(f"lock {args.corner} {args.fin_mhz} MHz {args.duty_in} % (whole transistor loop, the line extracted): "
          f"locked {show('locked', '{:.0f}')}, SPE {show('spe_ps', '{:.2f} ps')}, "
          f"vctrl {show('vctrl_v', '{:.3f} V')}, duty {show('duty_pct', '{:.2f} %')}, "
          f"power {show('power_mw', '{:.2f} mW')}, {minutes:.1f} minutes; plot {args.plot}", flush=True)
    return job.returncode


def corners(args):
    """One process a corner, side by side; one row a corner, failures too."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    began = time.monotonic()
    jobs = {}
    for corner in args.corners:
        out = Path(args.out) / f"{corner}_{args.fin_mhz}_{args.duty_in}"
        jobs[corner] = (out, *start(corner, args.fin_mhz, args.duty_in, out))
    ended = {}
    while len(ended) < len(jobs):
        for corner, (_, job, log) in jobs.items():
            if corner not in ended and job.poll() is not None:
                ended[corner] = (time.monotonic() - began) / 60
                log.close()
                print(f"make lock-corners: {corner} ended after {ended[corner]:.1f} minutes (signoff exit {job.returncode})",
                      flush=True)
        time.sleep(10)
    rows = [f"# make lock-corners: benches/lock_job.py --corners, signoff sim {CONFIG} loop (python3 benches/loop.py "
            f"--whole), the whole transistor loop (the line extracted, the other blocks their schematics), {args.fin_mhz} MHz, {args.duty_in} % input",
            "corner,fin_mhz,duty_in," + ",".join(COLUMNS) + ",minutes,commit,status"]
    failed = 0
    for corner, (out, job, _) in jobs.items():
        found = figures_of(bench_log(out))
        values = [f"{found[c]:g}" if c in found else "" for c in COLUMNS]
        if "locked" not in found:
            status = f"failed: no figures (signoff exit {job.returncode})"
        elif found["locked"] != 1:
            status = f"failed: not locked (signoff exit {job.returncode})"
        elif job.returncode:
            missed = missed_rows(out.parent / f"{out.name}.signoff.log")
            status = (f"locked; missed here: {' '.join(missed)}" if missed
                      else f"failed: signoff exit {job.returncode}")
        else:
            status = "ok"
        failed += status.startswith("failed")
        rows.append(f"{corner},{args.fin_mhz},{args.duty_in}," + ",".join(values) +
                    f",{ended[corner]:.1f},{commit}{'+' if dirty else ''},{status}")
    Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    Path(args.csv).write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    return int(failed > 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--fin-mhz", default="800")
    parser.add_argument("--duty-in", default="40")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot")
    parser.add_argument("--csv")
    args = parser.parse_args()
    if args.corners:
        if not args.csv:
            parser.error("--corners needs --csv")
        return corners(args)
    if not args.plot:
        parser.error("one corner needs --plot")
    return one(args)


if __name__ == "__main__":
    sys.exit(main())
