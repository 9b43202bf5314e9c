# line: the drawn line's row could not be judged with schematic loads on its taps

**What failed.** signoff/vcdl.toml's line bench held the pfd, tapsamp, interp and dcc_ref
schematics beside the drawn vcdl, as the loop has them. signoff judges a drawn row only where
every cell of its bench is drawn: drawn_line_min_delay failed as "pfd, tapsamp, interp, dcc_ref
has no layout yet" whatever the line read (CI 4cdbfb5).

**Fix.** The row is the line "alone with its loads". `benches/line.py --alone` (vcdl.toml's bench)
keeps the loop's level above, with each block on the taps replaced by its input gates as kit
devices (benches/line_loads.spice: the pfd's two buffers, the sampler's clock buffer, window
buffers and data gates, the interpolator's tap inverters; each with its next gate as a
capacitor), and the references from the ladder's own devices: blocks/dcc_ref.spice's four
res_high_po lengths as an ideal string (one device, one width; the heads left out).

**Check.** ss_hot, the schematic of the re-sized line (working tree of efd3e5e):
`signoff sim signoff/khutap.toml line --corner ss_hot --samples 0` against the same line through
the --alone bench (signoff/vcdl.toml's bench on a scratch configuration without vcdl's layout key).

| figure | loop's loads | --alone |
|---|---|---|
| vtest, V | 1.1014 | 1.1041 |
| td_vtest_b0_ps | 1060.9 | 1060.1 |
| td_vstart_b0_ps | 1033.3 | 1033.5 |
| min_delay_ps | 1004.7 | 1007.4 |
| max_delay_ps | 5948.5 | 5944.3 |
| overlap_pct | 22.2 | 22.9 |
| kdl_b3_ns_per_v | 3.117 | 3.117 |

The two read within 0.3 %; the ladder by lengths reads vtest 2.7 mV high (its heads).
