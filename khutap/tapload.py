"""The taps' loads without what lies behind them: a block cut to the stages a tap drives.

The sampler's second rank and window arbiters, and the pfd's flops, sit two or more gain stages
from any tap; a deck that needs the taps' timing, not the blocks' outputs, keeps the stages the
taps drive and drops the rest (doc/notes/interp-bench-load-cut.md).
"""

from khutap.deck import SimError, subckt

# instances left out, by block: what the taps see stays (first stages, their next gates, wires)
CUTS = {
    # rank 2, window arbiters and holders; kept: clock buffer, rank 1, the window's buffers and drivers
    "tapsamp": ("xr1", "xr2", "xr3", "xr4", "xr5", "xr6", "xr7", "xr8", "xae", "xal", "xhe", "xhl"),
    # flops, reset and arming, held cleared in these decks; kept: the two input buffers
    "pfd": ("xfu", "xfd", "xrst", "xarm", "xarf", "xdbl"),
}


def cut(text, cell, name=None):
    """.subckt NAME (cell_load) from cell's .subckt in text, its ports unchanged, without the
    instances in CUTS[cell]. Returns (subckt text, True), or (None, False) where the block has
    none of those instances (drawn and extracted: it is then kept whole)."""
    name = name or f"{cell}_load"
    ports, body = subckt(text, cell, "netlist")
    drop = set(CUTS[cell])
    found = {line.split()[0].lower() for line in body} & drop
    if not found:
        return None, False
    if found != drop:
        raise SimError(f"{cell}: instances {sorted(drop - found)} not found for the load cut")
    kept = [line for line in body if line.split()[0].lower() not in drop]
    # wire caps stay where a kept device meets them; one on a dropped net alone would float
    nets = {w for line in kept if line[0].lower() != "c" for w in line.split()[1:]}
    kept = [line for line in kept if line[0].lower() != "c" or line.split()[1] in nets]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *kept, f".ends {name}", ""]), True
