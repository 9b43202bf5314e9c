# interp: DNL 0.585 LSB at ff_cold, 400 MHz was the sweep's 50 ps step

**What failed.** CI on 75609e5: interp_dnl 0.5852 LSB (at most 0.5) at ff_cold, 400 MHz, step
39 -> 40 only 0.4148 LSB. Reproduced: `signoff sim signoff/khutap.toml interp --corner ff_cold
--at fin_mhz=400 --out build/runs_interp/base -j 1` (dcc9850, schematic): band 3 at 0.5466 V, td
2523.4 ps, dnl_lsb 0.5852 at code 39, step_min 0.4148, step_max 1.3265, inl 0.4741, monotonic 1.

**The reading, not the circuit.** In that run out's edge moved from cycle to cycle at one code
by up to 15 ps (0.38 LSB): code 39 read 49.5, 55.5, 57.2 ps after ck0 in its last three cycles,
code 40 82.2, 88.3, 73.4. The bench reads one cycle a code, so the step 39 -> 40 read 16 ps.
ck0's own period wandered +-1.7 ps, ea and eb +-8 ps. The taps and the biases were settled
(line vbp flat to 0.1 mV).

Design deck (build/runs_interp/dd, that run's header and netlists, band 3, 0.5466 V; code 38 for
16 cycles, then 39 and 40 for 8 each, changes placed as the bench places them): out's rise over
each code's last five cycles, ps after ck0, against the largest step.

| largest step | points | code 38 | code 39 | code 40 | 38 -> 39, LSB | 39 -> 40, LSB |
|---|---|---|---|---|---|---|
| 50 ps (T/50, the bench) | 3061 | 16.3..23.8 | 47.2..59.4 | 76.1..83.7 | 1.105 | 0.428 |
| 25 ps (T/100) | 3846 | 12.0..12.2 | 46.8 | 76.6 | 0.889 | 0.764 |
| 10 ps (T/250) | 8744 | 7.1..7.3 | 41.7 | 72.0 | 0.884 | 0.775 |

Steps are from the cycle the bench reads. At 50 ps the deck repeats the failure (0.428 LSB);
at 25 and 10 ps every code is steady to 0.2 ps and the steps agree within 0.011 LSB. The 5 ps
offset between 25 and 10 ps is common to all codes and to both edges (duty 0.02 %).

**Cause.** At 400 MHz T/50 is 50 ps: ckout's ~100 ps edges into 250 fF and ckint's ramps behind
the fighting blend get two points an edge, and the step control lands them differently each
cycle. At 800 MHz T/50 is 25 ps, which the table shows steady.

**Fix.** The sweep's largest step is min(T/50, 25 ps): T/100 at 400 MHz, unchanged at 800 MHz.
The sweep also keeps only the vectors it writes (`.save`), which leaves every figure the same
(the 50 ps deck with and without it: identical edges) and saves ~18 % of its CPU time.
No cycle is dropped and the edge read is the same edge; the line points keep T/50 (Td read on
one cycle carries ~1 ps, vctrl ~1 mV).

**Runs.** After: `signoff sim signoff/khutap.toml interp --corner tt,ss_hot,ff_cold --out
build/runs_interp/six -j 2` (working tree on dcc9850, schematic).

| case | band | vctrl, V | dnl_lsb (code) | step min..max, LSB | inl_lsb | monotonic | duty_spread_pct |
|---|---|---|---|---|---|---|---|
| ff_cold 400, before | 3 | 0.5466 | 0.5852 (39) | 0.4148..1.3265 | 0.4741 | 1 | 4.2097 |
| ff_cold 400 | 3 | 0.5466 | 0.2939 (55) | 0.7061..1.2113 | 0.4773 | 1 | 3.4841 |
| ff_cold 800 | 2 | 0.7979 | 0.3464 (47) | 0.6536..1.2990 | 0.8107 | 1 | 3.2395 |
| tt 400 | 3 | 0.7503 | 0.1810 (7) | 0.8450..1.1810 | 0.3169 | 1 | 2.2466 |
| tt 800 | 1 | 0.8017 | 0.1845 (56) | 0.8155..1.1793 | 0.6062 | 1 | 3.5290 |
| ss_hot 400 | 2 | 0.6627 | 0.2072 (15) | 0.8397..1.2072 | 0.3350 | 1 | 1.9726 |
| ss_hot 800 | 0 | 0.7250 | 0.1815 (56) | 0.8185..1.1792 | 0.4191 | 1 | 3.8946 |

In the new ff_cold 400 sweep each code's last three cycles agree within 1.24 ps; step 39 -> 40
reads 0.826 LSB. The worst step is now the tap boundary 55 -> 56 (0.706 LSB), the late edge's
known shape (interp-ff-cold-400.md). The duty spread (pending row) reads 4.21 -> 3.48 % there:
T/50 read ckout's duty wide (bench-timestep-duty.md). Nothing in blocks/interp.spice changed, so
no loop bench needs a rerun for this.
