# pfd: the first cut of the ref-edge arm cost 46 uW and moved the pump offset

**What failed.** The first cut of the new arm (pfd-start-arm-late.md) paired every gap, but
cost power and moved the pump's offset the wrong way at ss_hot. pfdcp runs are
`signoff sim signoff/khutap.toml pfdcp --corner C --out build/runs_pfd/NAME`, working tree of
d290451, schematic; old = NAME pfdcp_C_before, first cut = pfdcp_C.

| figure | old arm | first cut |
|---|---|---|
| pfd power, tt, 800 MHz, zero phase, 10 fF on each output (dev deck pwr.py) | 378 uW | 424 uW |
| offset_ps, ss_hot / tt / ff_cold | 8.08 / 6.21 / 8.24 | 8.25 / 6.06 / 8.10 |

**Cause.** Power: the first cut was two NAND latches behind an inverter on ck, as a plain
flop is drawn. The inverter and both set gates toggled every cycle in lock, in both copies (ref
and its twin on fb). Offset: the old arm's input sat on dnb; taking it off made dnb faster and
moved every offset ~+0.15 ps. ss_hot's worst end is positive (+8.08 ps at 0.35 V) and
ff_cold's negative (-8.24 ps at vstart): one corner gains what the other loses.

**Fix.**
- Each set gate is blocked by the latch it sets: s1 = NOR3(ck, stb, m), s2b = NAND3(ck, m,
  armb). Once armed nothing inside toggles. No inverter on ck.
- A minimum inverter (pfd_inv) on dnb stands for the old arm's input.

| figure (NAME pfdcp_C_B) | old arm | fixed |
|---|---|---|
| pfd power, tt (as above) | 378 uW | 388 uW |
| offset_ps, ss_hot / tt / ff_cold | 8.08 / 6.21 / 8.24 | 7.93 / 6.10 / 8.13 |
| mismatch_pct, ss_hot / tt / ff_cold | 0.416 / 0.123 / 0.280 | the same |
| reset_pulse_ps, ss_hot / tt / ff_cold | 230.21 / 181.51 / 141.33 | 230.14 / 181.53 / 141.45 |

**Open: 10 uW left.** In the whole deck's reference run at ff_cold the pfd reads 0.3596 mW
against 0.3436 before and 0.35 budgeted (loop_ff). What is left is the ck gates of both arm
copies and the inverter's output on dnb. Not yet built: the master's set needs only ck's
PMOS and the slave's only its NMOS (s1 and s2b then float for at most one phase between start
and arm), and dnb's load as gate capacitors with no output. In the dev deck that is 381 / 409
uW at tt / ff_cold against 378 / 406 old and 388 / 417 now; its pairing, pfdcp rows and loop
are not run.

**Power, read at tt.** The architecture's block budgets are stated at tt. There the pfd with its arm
takes 0.329 mW against 0.35 (`signoff sim signoff/khutap.toml loop --corner tt`, reference run, on
b0e08b0); 0.359 at ff_cold and 0.314 at ss_hot in the same bench's runs.
