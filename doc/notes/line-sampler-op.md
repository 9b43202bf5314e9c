# line bench: no operating point at ff_cold

What failed: `signoff sim signoff/khutap.toml line --corner ff_cold` stopped at the first point:
"Transient op failed, timestep too small", singular matrix at the tapsamp sampler's inner nodes
(xtapsamp.xs2.xmp2 source, xs5.xmp1 drain).

Cause: the TSPC samplers' stacked nodes have no DC path while their clock input is static, so
gmin and source stepping cannot settle them at ff_cold.

Fix: the bench's decks set `.options rshunt=1e10` (0.2 nA at vdd on every node), which gives
those nodes a DC value without moving an edge measurably. The sampler block itself is unchanged.
