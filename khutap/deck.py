"""Pieces of ngspice decks that khutap's bench scripts share: stimulus, control drivers, the
level above with one ammeter a block, and running ngspice.

Stimulus follows the specification: the input clock comes from a 50 ohm source with 80 ps
edges (10-90 %, so a 100 ps full ramp), control pins from PWL sources with 100 ps edges
through 1 kohm, as the logic's drivers would.
"""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "khutap.spice"
EDGE = 100e-12  # full ramp of an 80 ps (10-90 %) edge
CONTROL_EDGE = 100e-12
CONTROL_R = "1k"


class SimError(RuntimeError):
    """ngspice failed, or its log shows an error."""


def clock(name, node, fin_hz, duty_pct, delay=0.0):
    """An ideal pulse behind 50 ohm: the bench's signal generator. Its 50 % crossings are
    duty_pct of the period apart."""
    period = 1.0 / fin_hz
    width = duty_pct / 100 * period - EDGE
    return [f"v{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})",
            f"r{name} {node}_src {node} 50"]


def control(node, steps):
    """A control pin driven through 1 kohm from a PWL with 100 ps edges.

    steps: a list of (time_s, level) with level 0 or 1, the first at time 0.
    """
    points = []
    for index, (at, level) in enumerate(steps):
        volts = "{vdd}" if level else "0"
        if index:
            points.append(f"{at:.6e} {points[-1].split()[1]}")
            at += CONTROL_EDGE
        points.append(f"{at:.6e} {volts}")
    return [f"vc_{node} {node}_drv 0 pwl({' '.join(points)})", f"rc_{node} {node}_drv {node} {CONTROL_R}"]


def thermometer(band):
    """The band code 0..3 as bt2, bt1, bt0 (000, 001, 011, 111)."""
    if band not in range(4):
        raise ValueError(f"band {band} is not 0..3")
    return {"bt2": int(band >= 3), "bt1": int(band >= 2), "bt0": int(band >= 1)}


def top_text():
    return TOP.read_text()


def metered_top(drop=(), name="khutap_metered"):
    """The level above with each block on its own supply pin vdd_<instance>, for one ammeter
    a block in the deck, and with the instances in drop left out. Returns (text, instances)."""
    text = top_text()
    match = re.search(r"(?ims)^\.subckt\s+khutap_analog\b(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise SimError(f"{TOP}: no .subckt khutap_analog")
    body = match[1].replace("\n+", " ")
    lines = body.split("\n")
    head, rest = lines[0].split(), lines[1:]
    instances, kept = [], []
    for line in rest:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() in drop:
            continue
        if words[0][0].lower() == "x":
            if words[-3] != "vdd":
                raise SimError(f"{TOP}: instance {words[0]} does not end in 'vdd vss CELL'")
            words[-3] = f"vdd_{words[0]}"
            instances.append(words[0])
        kept.append(" ".join(words))
    ports = head + [f"vdd_{one}" for one in instances]
    return "\n".join([f".subckt {name} " + " ".join(ports), *kept, f".ends {name}", ""]), instances


def ports_of_top():
    text = top_text().replace("\n+", " ")
    match = re.search(r"(?im)^\.subckt\s+khutap_analog\s+(.*)$", text)
    return match[1].split()


def run(deck_path, log_path, raw_path=None, timeout_s=None):
    """Run ngspice in batch mode on a deck; raise SimError where it fails. Returns minutes."""
    started = time.monotonic()
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimError(f"ngspice ran past {timeout_s} s on {deck_path.name}; see {log_path}") from None
    text = Path(log_path).read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|no such command|"
        r"Too (few|many) parameters|could not find a valid modelname", line)]
    if done.returncode or bad:
        raise SimError(f"ngspice failed on {deck_path.name} (exit {done.returncode}): {bad[:3]}; see {log_path}")
    if raw_path is not None and not Path(raw_path).is_file():
        raise SimError(f"ngspice wrote no {raw_path}")
    return (time.monotonic() - started) / 60


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SimError(f"${name} is not set: run this bench through signoff (see README)")
    return value
