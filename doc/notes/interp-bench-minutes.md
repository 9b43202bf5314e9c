# interp bench: minutes at ff_cold, 400 MHz (open)

**What failed.** The plan gives the interp bench 5 minutes a run; CI's run of 75609e5 took 12.8
at ff_cold, 400 MHz (op 4.11, sweep 8.69). The aim here was 6.

**Where the minutes go.** `signoff sim signoff/khutap.toml interp --corner ff_cold --at
fin_mhz=400 --out build/runs_interp/base -j 1` (dcc9850, schematic, load 8..10): op 4.17, sweep
12.8. Each deck's wall time, from its deck to its log:

| deck | what it runs | seconds |
|---|---|---|
| search | 4 bands at vtest, 8 cycles each, each behind alterparam and reset | 104 |
| coarse3_0..3 | one point of 8 cycles each, a deck each | 21..24 |
| refine | 2 points of 12 cycles, each behind a reset | 55 |
| sweep | 8 + 64 x 4 + 1 cycles | 768 |

- Loading a deck, or a reset, costs ~13 s (the same deck with no analysis: 13.3 s of CPU);
  ten of them are ~2 of the op's 4 minutes.
- The first operating point is not the cost here. At ff_cold the plain op fails, then dynamic
  and true gmin stepping, then source stepping, and the transient op converges; all of it takes
  ~0.7 s of CPU (14.0 s with the load, 13.3 without). With `.options gminsteps=0`
  (deck.op_options' answer) it took 15.7 s: source stepping fails as well. No probe is added:
  a probe is one more load, ~13 s.
- The coarse search takes 4 points at ff_cold 400 and 6 at tt and ss_hot 400: the first guess
  from vtest (slope -0.35/V) lands below the line's knee (0.35, 0.531, 0.452 V) and the secant on
  log Td swings across it.

**Changes.**
- Sweep: `.save` of the vectors it writes. A 50 ps design deck read the same edges to the last
  digit with and without it, in 68.6 s of CPU against 84.2.
- Sweep: largest step min(T/50, 25 ps) for a true reading (interp-dnl-ff-cold-400.md). At 400
  MHz this costs ~1.5x the transient's CPU (design deck: 82 s against 54 s after the load), so
  the sweep is about where it was.

**Runs.** Before: the base run above. After: `signoff sim signoff/khutap.toml interp --corner
tt,ss_hot,ff_cold --out build/runs_interp/six -j 2` (working tree on dcc9850, schematic, load
8..10, two cases at once).

| case | before op + sweep | after op + sweep | before dnl / spread / vctrl | after |
|---|---|---|---|---|
| ff_cold 400 | 4.17 + 12.80 = 17.0 | 5.00 + 9.95 = 15.0 | 0.5852 / 4.2097 / 0.5466 | 0.2939 / 3.4841 / 0.5466 |
| ff_cold 800 | | 3.20 + 7.22 = 10.4 | | 0.3464 / 3.2395 / 0.7979 |
| tt 400 | | 3.09 + 9.35 = 12.4 | | 0.1810 / 2.2466 / 0.7503 |
| tt 800 | CI: dnl 0.1845 | 1.97 + 6.02 = 8.0 | | 0.1845 / 3.5290 / 0.8017 |
| ss_hot 400 | | 1.92 + 8.03 = 9.9 | | 0.2072 / 1.9726 / 0.6627 |
| ss_hot 800 | | 1.37 + 4.71 = 6.1 | | 0.1815 / 3.8946 / 0.7250 |

monotonic 1 in all six. At ff_cold 400 the line points read as before to the printed 0.1 ps
(same band, same coarse and settled points, same vctrl); its op minutes moved with the load
(refine 55 -> 84 s). At 800 MHz the sweep's reading is unchanged (T/50 is 25 ps): tt 800 reads
CI's 0.1845. Power at ff_cold 400: 0.6957 -> 0.6953 mW.

**Tried, not kept.** `alter` on vctrl and the band pins in place of alterparam and reset (as the
model's line deck does) should save ~12 s a point after the first. Here it moved the coarse reads:
search 674.5 / 823.1 / 1047.7 / 1425.8 ps -> 676.0 / 822.3 / 1044.8 / 1431.4 ps (ff_cold 400,
`python3 build/runs_interp/tools/oponly.py` on the six run's header, build/runs_interp/alter). Each
op then starts from the point before's state, and the 8-cycle reads at T/50 carry that start.
The settled points ended 1.0 mV lower (vctrl 0.5456 against 0.5466 V), and the op took 5.76
minutes at a load of 7..9, so the bench keeps the reset.

**Left.** Not met: 15.0 minutes at ff_cold 400 against 6 (load 8..10; CI's load gave 12.8 for
the old bench). The sweep is 265 cycles of the line, the interpolator, obuf and the taps'
loads at 25 ps steps; it cannot shrink without fewer cycles or coarser steps. Next: a search that brackets the knee in fewer
coarse points (one deck for the first bracket), checked to leave vctrl within 1 mV at all six
cases; and the line points in one loaded deck once `alter` is shown to read the same.
