#!/usr/bin/env python3
"""The main job: the transistor loop at one corner, rate and input duty, through signoff sim.

Usage: lock_job.py --corner tt --fin-mhz 800 --duty-in 40 --out build/lock/tt_800_40
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def follow(job, folder):
    """Print the bench's own lines as its command.log grows, until signoff ends."""
    seen, log = 0, None
    while True:
        done = job.poll() is not None
        if log is None:
            found = sorted(folder.glob("spec/loop/*/command.log"))
            log = found[0] if found else None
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin-mhz", default="800")
    parser.add_argument("--duty-in", default="40")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args()
    out = Path(args.out)
    shutil.rmtree(out, ignore_errors=True)
    started = time.monotonic()
    command = ["signoff", "sim", "signoff/khutap.toml", "loop", "--corner", args.corner,
               "--at", f"fin_mhz={args.fin_mhz}", "--at", f"duty_in={args.duty_in}", "--out", str(out)]
    print("make lock: " + " ".join(command), flush=True)
    print(f"make lock: the line measurement, the trim calibration and the loop run take about "
          f"25..35 minutes on one core; the bench's lines follow as it writes them", flush=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    verdict = out.parent / f"{out.name}.signoff.log"
    with open(verdict, "w") as log:
        job = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        bench_log = follow(job, out)
    print(verdict.read_text(errors="replace").rstrip())
    minutes = (time.monotonic() - started) / 60
    figures = {}
    if bench_log is not None:
        for line in bench_log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    if bench_log is None or "locked" not in figures:
        print(f"lock {args.corner} {args.fin_mhz} MHz {args.duty_in} %: the bench did not run "
              f"(signoff exit {job.returncode}); see {out}", flush=True)
        return 1
    subprocess.run([sys.executable, str(ROOT / "benches" / "plot_lock.py"), str(out), args.plot,
                    f"{args.corner}, {args.fin_mhz} MHz, {args.duty_in} % input duty"], cwd=ROOT)

    def show(name, form):
        return form.format(figures[name]) if name in figures else "not measured"

    print(f"lock {args.corner} {args.fin_mhz} MHz {args.duty_in} % (transistor schematic): "
          f"locked {show('locked', '{:.0f}')}, SPE {show('spe_ps', '{:.2f} ps')}, "
          f"vctrl {show('vctrl_v', '{:.3f} V')}, duty {show('duty_pct', '{:.2f} %')}, "
          f"power {show('power_mw', '{:.2f} mW')}, {minutes:.1f} minutes; plot {args.plot}", flush=True)
    return job.returncode


if __name__ == "__main__":
    sys.exit(main())
