#!/usr/bin/env python3
"""Plots the lock transient of a loop bench run: vctrl and the phase error (ck8 against the
next ck0) against input cycles. Usage: plot_lock.py RUN_FOLDER OUT.png

RUN_FOLDER is the --out folder of `signoff sim ... loop`; the plot is made from the loop.raw
and phase_error.csv that benches/loop.py left in the run's own folder under it.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from khutap import raw  # noqa: E402


def main(folder, out):
    found = sorted(Path(folder).glob("**/loop.raw"))
    if len(found) != 1:
        raise SystemExit(f"plot_lock: expected one loop.raw under {folder}, found {len(found)}")
    run = found[0].parent
    plot = raw.last(found[0])
    errors = np.loadtxt(run / "phase_error.csv")
    if errors.ndim != 2 or len(errors) < 2:
        raise SystemExit(f"plot_lock: {run / 'phase_error.csv'} holds no phase errors")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    period = np.median(np.diff(errors[:, 0]))
    top.plot(plot.time / period, plot["v(vctrl)"], lw=1)
    top.set_ylabel("vctrl (V)")
    bottom.plot(errors[:, 0] / period, errors[:, 1] * 1e12, ".", ms=2)
    bottom.axhspan(-25, 25, color="0.9", zorder=0)
    bottom.set_ylabel("ck8 - ck0 (ps)")
    bottom.set_xlabel("input cycles")
    figure.suptitle(f"khutap lock transient, transistor schematic, loop bench run {run.name}\n"
                    "(benches/loop.py through signoff sim, plotted by benches/plot_lock.py as `make lock` does)", fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out} from {run}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
