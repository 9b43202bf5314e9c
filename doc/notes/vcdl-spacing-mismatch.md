# vcdl: tap spacing with mismatch over 12 ps

What failed: `signoff sim signoff/khutap.toml line -j 2` (schematic, 800 MHz, line at Td = T):
without mismatch the worst spacing error was 1.2..2.2 ps, but the eight mismatch samples read
7.9..22.0 ps at ss_hot, 5.7..16.8 ps at tt and 5.6..15.2 ps at ff_cold (11 of 24 over 12 ps).

Cause: the tap buffer's input N (nfet_01v8 W 0.75 L 0.15). The kit scales a small nfet_01v8's
Vt mismatch by its length and width terms as well: 3.4 mV um / sqrt(WL) x 2.7 = 27 mV sigma at
W 0.75 L 0.15. That N discharged 9 um of second-stage gate, so m fell over ~150 ps, on the
rounded top of the B ramp, where a few mV move the edge by ps. Separated by switching off the
mismatch of all but one device group (kit `mult` = 1e6 on the others, 4 seeds, ss_hot, Td ~1.22 ns,
exploration decks in build/work/vcdl2/x): tap input N 9.2 ps sigma a gap; next stage's N 1.8 ps;
starve P, switch P, tap output stage, bias each under 0.7 ps. The starve P was not the cause.

Fix: tap input stage P 1.5 -> 1 um, N 0.75 -> 2 um (11 mV sigma, trips on the ramp's steep
part, m falls in ~40 ps); the A-node dummy follows. The extra 1 um on every node cost ~6 % of
speed, bought back with the starve P 22 -> 30 um (mirror 6:1) and the floor resistor 68 -> 94 um,
so the 0.35 V current stays. Exploration deck, all mismatch on, 8 seeds, ss_hot: gap sigma
9.1 -> 2.9 ps, worst 25.9 -> 6.6 ps.
Bench: `signoff sim signoff/khutap.toml line --corner C --samples 8`, runs build/work/vcdl2/y_ss, y_tt, y_ff, schematic.

| corner | before, 8 samples | after, 8 samples | after, nominal |
|---|---|---|---|
| ss_hot | 7.9..22.0 ps | 3.97..8.18 ps | 1.52 ps |
| tt | 5.7..16.8 ps | 3.56..8.20 ps | 3.35 ps |
| ff_cold | 5.6..15.2 ps | 3.51..7.96 ps | 2.61 ps |

Side effect: the taps' duty for a 40 % input rose from ~37 % to ~46 % at ss_hot (the tap's first
stage now falls fast and rises slowly). Left: the next stage's N (W 2 L 0.15, ~2 ps sigma); a
longer N (L 0.25) halves its mismatch but cost 35 % of speed.
