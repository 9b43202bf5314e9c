"""Writes small ngspice-style raw files for the tests: the layout of the header and data that ngspice writes."""

import numpy as np


def write(path, names, columns, binary=True, plotname="Transient Analysis"):
    columns = [np.asarray(column, float) for column in columns]
    points = len(columns[0])
    head = [f"Title: test case", "Date: none", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        data = np.column_stack(columns).astype("<f8").tobytes()
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)
    else:
        rows = []
        for point in range(points):
            rows.append(f" {point}\t{columns[0][point]:.15e}")
            rows += [f"\t{column[point]:.15e}" for column in columns[1:]]
        path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(rows) + "\n")
    return path


def clock(time, period, duty, delay=0.0, edge=20e-12, vdd=1.8):
    """A trapezoid clock whose rising edges cross vdd/2 at delay + n*period, high for duty*period."""
    phase = np.mod(np.asarray(time) - delay + edge / 2, period) - edge / 2
    return vdd * np.clip(np.minimum(phase / edge + 0.5, (duty * period - phase) / edge + 0.5), 0, 1)
