# layout: first draw of vcdl failed DRC on the MIMs

What failed: `signoff run signoff/vcdl.toml --only drc` on the first draw (bands stacked in one column,
0.5 um apart, out taken to m4 through an m3 island 1.1 um from band 2):

| rule | count | where |
|---|---|---|
| capm.2b, bottom plate to bottom plate 1.2 um | 36 | between the stacked bands |
| capm.2b_a, bottom plate to other m3 1.2 um | 18 | out's m3 island |
| capm.11 (Magic), MiM to unrelated m3 1.34 um | 414 | same, counted per edge |
| m3.6, m3 area 0.24 um2 | 18 (+54 Magic) | the 0.42 x 0.32 island under via3 |
| rpm.3+rpm.6+nsd.5a, precision resistor to N+ 0.525 um | 1 | RV 0.42 um from MV |
| m1.2 | 19 (+148 Magic) | out via next to band 2's source; a 0.025 um notch at the bias diode |

Cause: a MIM wants 1.2 um of clear m3 round its bottom plate and 1.34 um round capm; the kit's
generator draws none of that margin, and the band column had no room for it below the tracks.

Fix: the three bands in one row (turned top plate up), 1.35 um apart; each switch right over its own
plate, drain straight down to a via stack; out reaches m4 from a 0.5 x 0.5 um m3 island 1.3 um above
the plates; RV moved 0.3 um left; the diode's wire drawn as one L. Same command now: zero errors in
the KLayout deck and in Magic's full rules. Cost: the inverter is 10.4 um wide, set by the band row.
