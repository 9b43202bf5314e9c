#!/usr/bin/env python3
"""Lock transient of a loop bench run. Usage: plot_lock.py RUN_FOLDER OUT.png CONDITIONS

RUN_FOLDER is the --out folder of `signoff sim ... loop`; the plot reads the loop.raw and
phase_error.csv that benches/loop.py --whole left under it, or else the settling run's
settle.raw and phase_error_settle.csv of its two-run form.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from khutap import raw  # noqa: E402
from khutap import wave  # noqa: E402
from loop import WINDOW  # noqa: E402


def main(folder, out, conditions):
    found = sorted(Path(folder).glob("**/loop.raw"))
    whole = len(found) == 1
    if not whole:
        found = sorted(Path(folder).glob("**/settle.raw"))
    if len(found) != 1:
        raise SystemExit(f"plot_lock: expected one loop.raw or settle.raw under {folder}, found {len(found)}")
    run = found[0].parent
    plot = raw.last(found[0])
    errors = np.loadtxt(run / ("phase_error.csv" if whole else "phase_error_settle.csv"))
    if errors.ndim != 2 or len(errors) < 2:
        raise SystemExit(f"plot_lock: {run / 'phase_error.csv'} holds no phase errors")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    period = np.median(np.diff(errors[:, 0]))
    cycles = errors[:, 0] / period
    vdd = float(np.max(plot["v(start)"]))
    released = wave.edges(plot.time, plot["v(start)"], vdd / 2)[0] / period
    window = (cycles[-WINDOW], cycles[-1])
    top.plot(plot.time / period, plot["v(vctrl)"], lw=1)
    top.set_ylabel("vctrl (V)")
    bottom.plot(cycles, errors[:, 1] * 1e12, ".", ms=2)
    bottom.axhspan(-25, 25, color="0.9", zorder=0, label="limit: static phase error 25 ps")
    for axis in (top, bottom):
        axis.axvline(released, color="tab:green", lw=0.8)
        axis.axvspan(*window, color="tab:orange", alpha=0.15, lw=0)
    top.text(released, top.get_ylim()[1], " start released", va="top", fontsize=7, color="tab:green")
    bottom.text(window[0], bottom.get_ylim()[1], f" lock window ({WINDOW} cycles)", va="top", fontsize=7, color="tab:orange")
    bottom.legend(loc="lower right", fontsize=7)
    bottom.set_ylabel("ck8 - ck0 (ps)")
    bottom.set_xlabel("input cycles")
    kind = "whole transistor schematic" if whole else "settling run: vcdl and div8 behavioural, fitted"
    command = "benches/loop.py --whole; make lock" if whole else "benches/loop.py, CI's two-run form"
    figure.suptitle(f"khutap lock transient, {kind}: {conditions}\n"
                    f"loop bench run {run.name} ({command})", fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out} from {run}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3])
