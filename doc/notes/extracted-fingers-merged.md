# The extracted line's fingers, merged in corner runs

**Cause.** Magic writes every finger of a drawn device as its own transistor: the extracted vcdl
has 265 where the schematic has 165 (the starve P's four fingers, the switch pair's two). Each
kit transistor is a subcircuit of some 4000 lines that ngspice expands instance by instance, and
each is evaluated at every Newton iteration. One held point of the whole deck at ff_cold (the
loop bench's calibration, code 0, 15 ns) took 178 s with the fingers as written.

**Fix.** khutap/deck.py gives the benches a copy of signoff's netlist in which transistors with
the same drain, gate, source, bulk, model, w and l are one device with m=N, with the mean of
their junction areas and perimeters (the junction charge is linear in both, so the sum is kept;
a finger turned round has its drain and source areas swapped first). Devices written with m,
mult or nf stay as they are.

Mismatch runs keep every finger: the kit draws one threshold offset a device instance, with a
sigma from that instance's own w and l, so one device of m=4 would draw one offset for four
fingers, twice the sigma of the four drawn apart.

| run (the point above, ngspice alone on the deck) | seconds | expansion | Newton iterations | ckout duty |
|---|---|---|---|---|
| fingers as written | 178 | 22.6 | 18883 | 47.415 % |
| merged | 144 | 16.4 | 18012 | 47.424 % |

The edges moved by at most 1.8 ps, as from a different time-step sequence.
