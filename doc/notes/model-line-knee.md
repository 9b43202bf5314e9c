# model: three line points a band gave the model a third of the loop's gain

**What failed.** The first model bench read Td at 0.35, 0.8 and 1.35 V in each band and
interpolated the line's speed (1/Td) linearly between them. At tt, 800 MHz it put lock at
0.41 V in band 1 with a = 0.037, and the step response settled in N_model = 49..52 cycles;
the transistor loop settles in 22 (README, loop bench at tt). Run: `signoff sim
build/work/model/model.toml model --corner tt --at fin_mhz=800`, first grid.

**Cause.** The line's speed is not linear in vctrl. Band 1 at tt, 50 % clock, read in the
same deck: 1291 / 1338 / 1228 / 1105 / 977 / 870 / 820 ps at 0.35 / 0.5 / 0.6 / 0.7 / 0.85 /
1.1 / 1.35 V. There is a knee near 0.6 V, where 800 MHz locks at tt. Above it, K_DL is about
1.5 ns/V. Between 0.8 and 1.35 V it is about 0.4 ns/V. The chord from 0.35 to 0.8 V averaged
over the knee and gave about 0.6 ns/V at lock.

**Fix.** Band 1 is read at seven points around the knee. The other bands are read at 0.6 and
1.35 V and carried as their ratio to band 1, since the band caps scale the load. After the
fix, at tt and 800 MHz: lock at 0.58 V, a = 0.067, N_model = 26 against 22 on transistors.

**Seen on the way.** In that run Td was not monotonic below the knee: 1291 ps at 0.35 V against
1338 ps at 0.5 V. Below about 0.45 V the loop's gain changed sign (a_min = -0.03). The line
has changed since then. The next tt run reads 1965 / 1925 ps, which is monotonic. The model
takes the sign of K_DL as measured, so the case shows up again if it comes back.
