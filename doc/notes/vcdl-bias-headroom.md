# vcdl: bias ran out of headroom above vctrl ~1.0 V

What failed: the first vcdl_bias (pfet_01v8 diode W 1 L 0.3, 4x mirror) gave a starve current that
went flat above vctrl ~1.0 V (118 uA at 1.2 V, 121 uA at 1.6 V, one cell); the top of every band was dead.

Cause: pfet_01v8 at L 0.3 needs |Vgs| ~1.0 V at 5 uA and 1.4 V at 50 uA (measured, tt). vbp fell to
0.34 V, below the V-to-I device's source (vctrl - Vgs ~0.8 V), so MV went into triode.

Fix: low-Vt PMOS (pfet_01v8_lvt, L 0.35) for the bias diode, the mirror and the cells' starve devices
(0.88 V at 50 uA for W 2); MV is a wide nfet_01v8_lvt (W 8 L 0.5). The current now rises
linearly from ~0.5 V to ~1.5 V and only flattens above 1.5 V (tt, DC sweep in the run folder).
