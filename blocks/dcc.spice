* dcc: pulse-slimming duty corrector: out = MAJ(in, in delayed by s, pol); s set by a 7-bit ladder tap.
.include ../build/xschem/dcc_inv.spice
.include ../build/xschem/dcc_mux8.spice
.include ../build/xschem/dcc_bias.spice
.include ../build/xschem/dcc_stg.spice
.include ../build/xschem/dcc_rst.spice
.include ../build/xschem/dcc_maj.spice
.subckt dcc in out pol t6 t5 t4 t3 t2 t1 t0 vlo vtest vstart vdd vss
* --- ladder: res_high_po string, ~100 kohm, ~18 uA at tt; all taps are fractions of vdd.
* Code taps tp0..tp127 span 0.722..0.489 vdd (1.30..0.88 V at tt), spaced so that
* 1/(tap - Vgs) steps evenly (Vgs ~0.62 V, the follower's): the starve current is (tap - Vgs)/R and the
* delay goes as 1/current, so the steps in s are near equal. Code segments: two W=5.73 strips in parallel;
* a string is monotonic whatever the values. vstart / vtest: 0.75 / 0.694 vdd (a code tap when inside the span).
XR0 vdd vstart vss sky130_fd_pr__res_high_po W=1.41 L=107.39 mult=1 m=1 $ 25000 ohm: vdd to vstart (0.750 vdd)
XR1 vstart tp0 vss sky130_fd_pr__res_high_po W=1.41 L=10.86 mult=1 m=1 $ 2778 ohm: vstart to tp0 (0.722 vdd)
XR2 tp0 tp1 vss sky130_fd_pr__res_high_po W=5.73 L=15.467 mult=2 m=2 $ 474 ohm
XR3 tp1 tp2 vss sky130_fd_pr__res_high_po W=5.73 L=15.051 mult=2 m=2 $ 463 ohm
XR4 tp2 tp3 vss sky130_fd_pr__res_high_po W=5.73 L=14.651 mult=2 m=2 $ 451 ohm
XR5 tp3 tp4 vss sky130_fd_pr__res_high_po W=5.73 L=14.265 mult=2 m=2 $ 440 ohm
XR6 tp4 tp5 vss sky130_fd_pr__res_high_po W=5.73 L=13.893 mult=2 m=2 $ 430 ohm
XR7 tp5 vtest vss sky130_fd_pr__res_high_po W=5.73 L=13.535 mult=2 m=2 $ 420 ohm
XR8 vtest tp7 vss sky130_fd_pr__res_high_po W=5.73 L=13.188 mult=2 m=2 $ 410 ohm
XR9 tp7 tp8 vss sky130_fd_pr__res_high_po W=5.73 L=12.854 mult=2 m=2 $ 400 ohm
XR10 tp8 tp9 vss sky130_fd_pr__res_high_po W=5.73 L=12.532 mult=2 m=2 $ 391 ohm
XR11 tp9 tp10 vss sky130_fd_pr__res_high_po W=5.73 L=12.220 mult=2 m=2 $ 383 ohm
XR12 tp10 tp11 vss sky130_fd_pr__res_high_po W=5.73 L=11.918 mult=2 m=2 $ 374 ohm
XR13 tp11 tp12 vss sky130_fd_pr__res_high_po W=5.73 L=11.627 mult=2 m=2 $ 366 ohm
XR14 tp12 tp13 vss sky130_fd_pr__res_high_po W=5.73 L=11.345 mult=2 m=2 $ 358 ohm
XR15 tp13 tp14 vss sky130_fd_pr__res_high_po W=5.73 L=11.072 mult=2 m=2 $ 350 ohm
XR16 tp14 tp15 vss sky130_fd_pr__res_high_po W=5.73 L=10.808 mult=2 m=2 $ 343 ohm
XR17 tp15 tp16 vss sky130_fd_pr__res_high_po W=5.73 L=10.553 mult=2 m=2 $ 335 ohm
XR18 tp16 tp17 vss sky130_fd_pr__res_high_po W=5.73 L=10.305 mult=2 m=2 $ 328 ohm
XR19 tp17 tp18 vss sky130_fd_pr__res_high_po W=5.73 L=10.065 mult=2 m=2 $ 321 ohm
XR20 tp18 tp19 vss sky130_fd_pr__res_high_po W=5.73 L=9.833 mult=2 m=2 $ 315 ohm
XR21 tp19 tp20 vss sky130_fd_pr__res_high_po W=5.73 L=9.607 mult=2 m=2 $ 309 ohm
XR22 tp20 tp21 vss sky130_fd_pr__res_high_po W=5.73 L=9.389 mult=2 m=2 $ 302 ohm
XR23 tp21 tp22 vss sky130_fd_pr__res_high_po W=5.73 L=9.176 mult=2 m=2 $ 296 ohm
XR24 tp22 tp23 vss sky130_fd_pr__res_high_po W=5.73 L=8.971 mult=2 m=2 $ 290 ohm
XR25 tp23 tp24 vss sky130_fd_pr__res_high_po W=5.73 L=8.771 mult=2 m=2 $ 285 ohm
XR26 tp24 tp25 vss sky130_fd_pr__res_high_po W=5.73 L=8.577 mult=2 m=2 $ 279 ohm
XR27 tp25 tp26 vss sky130_fd_pr__res_high_po W=5.73 L=8.388 mult=2 m=2 $ 274 ohm
XR28 tp26 tp27 vss sky130_fd_pr__res_high_po W=5.73 L=8.205 mult=2 m=2 $ 269 ohm
XR29 tp27 tp28 vss sky130_fd_pr__res_high_po W=5.73 L=8.027 mult=2 m=2 $ 264 ohm
XR30 tp28 tp29 vss sky130_fd_pr__res_high_po W=5.73 L=7.854 mult=2 m=2 $ 259 ohm
XR31 tp29 tp30 vss sky130_fd_pr__res_high_po W=5.73 L=7.686 mult=2 m=2 $ 254 ohm
XR32 tp30 tp31 vss sky130_fd_pr__res_high_po W=5.73 L=7.522 mult=2 m=2 $ 249 ohm
XR33 tp31 tp32 vss sky130_fd_pr__res_high_po W=5.73 L=7.363 mult=2 m=2 $ 245 ohm
XR34 tp32 tp33 vss sky130_fd_pr__res_high_po W=5.73 L=7.208 mult=2 m=2 $ 241 ohm
XR35 tp33 tp34 vss sky130_fd_pr__res_high_po W=5.73 L=7.057 mult=2 m=2 $ 236 ohm
XR36 tp34 tp35 vss sky130_fd_pr__res_high_po W=5.73 L=6.910 mult=2 m=2 $ 232 ohm
XR37 tp35 tp36 vss sky130_fd_pr__res_high_po W=5.73 L=6.767 mult=2 m=2 $ 228 ohm
XR38 tp36 tp37 vss sky130_fd_pr__res_high_po W=5.73 L=6.628 mult=2 m=2 $ 224 ohm
XR39 tp37 tp38 vss sky130_fd_pr__res_high_po W=5.73 L=6.492 mult=2 m=2 $ 220 ohm
XR40 tp38 tp39 vss sky130_fd_pr__res_high_po W=5.73 L=6.360 mult=2 m=2 $ 217 ohm
XR41 tp39 tp40 vss sky130_fd_pr__res_high_po W=5.73 L=6.231 mult=2 m=2 $ 213 ohm
XR42 tp40 tp41 vss sky130_fd_pr__res_high_po W=5.73 L=6.105 mult=2 m=2 $ 209 ohm
XR43 tp41 tp42 vss sky130_fd_pr__res_high_po W=5.73 L=5.983 mult=2 m=2 $ 206 ohm
XR44 tp42 tp43 vss sky130_fd_pr__res_high_po W=5.73 L=5.863 mult=2 m=2 $ 202 ohm
XR45 tp43 tp44 vss sky130_fd_pr__res_high_po W=5.73 L=5.747 mult=2 m=2 $ 199 ohm
XR46 tp44 tp45 vss sky130_fd_pr__res_high_po W=5.73 L=5.633 mult=2 m=2 $ 196 ohm
XR47 tp45 tp46 vss sky130_fd_pr__res_high_po W=5.73 L=5.522 mult=2 m=2 $ 193 ohm
XR48 tp46 tp47 vss sky130_fd_pr__res_high_po W=5.73 L=5.414 mult=2 m=2 $ 190 ohm
XR49 tp47 tp48 vss sky130_fd_pr__res_high_po W=5.73 L=5.308 mult=2 m=2 $ 187 ohm
XR50 tp48 tp49 vss sky130_fd_pr__res_high_po W=5.73 L=5.204 mult=2 m=2 $ 184 ohm
XR51 tp49 tp50 vss sky130_fd_pr__res_high_po W=5.73 L=5.104 mult=2 m=2 $ 181 ohm
XR52 tp50 tp51 vss sky130_fd_pr__res_high_po W=5.73 L=5.005 mult=2 m=2 $ 178 ohm
XR53 tp51 tp52 vss sky130_fd_pr__res_high_po W=5.73 L=4.909 mult=2 m=2 $ 175 ohm
XR54 tp52 tp53 vss sky130_fd_pr__res_high_po W=5.73 L=4.815 mult=2 m=2 $ 173 ohm
XR55 tp53 tp54 vss sky130_fd_pr__res_high_po W=5.73 L=4.723 mult=2 m=2 $ 170 ohm
XR56 tp54 tp55 vss sky130_fd_pr__res_high_po W=5.73 L=4.633 mult=2 m=2 $ 168 ohm
XR57 tp55 tp56 vss sky130_fd_pr__res_high_po W=5.73 L=4.545 mult=2 m=2 $ 165 ohm
XR58 tp56 tp57 vss sky130_fd_pr__res_high_po W=5.73 L=4.459 mult=2 m=2 $ 163 ohm
XR59 tp57 tp58 vss sky130_fd_pr__res_high_po W=5.73 L=4.375 mult=2 m=2 $ 160 ohm
XR60 tp58 tp59 vss sky130_fd_pr__res_high_po W=5.73 L=4.292 mult=2 m=2 $ 158 ohm
XR61 tp59 tp60 vss sky130_fd_pr__res_high_po W=5.73 L=4.212 mult=2 m=2 $ 156 ohm
XR62 tp60 tp61 vss sky130_fd_pr__res_high_po W=5.73 L=4.133 mult=2 m=2 $ 153 ohm
XR63 tp61 tp62 vss sky130_fd_pr__res_high_po W=5.73 L=4.056 mult=2 m=2 $ 151 ohm
XR64 tp62 tp63 vss sky130_fd_pr__res_high_po W=5.73 L=3.981 mult=2 m=2 $ 149 ohm
XR65 tp63 tp64 vss sky130_fd_pr__res_high_po W=5.73 L=3.907 mult=2 m=2 $ 147 ohm
XR66 tp64 tp65 vss sky130_fd_pr__res_high_po W=5.73 L=3.835 mult=2 m=2 $ 145 ohm
XR67 tp65 tp66 vss sky130_fd_pr__res_high_po W=5.73 L=3.764 mult=2 m=2 $ 143 ohm
XR68 tp66 tp67 vss sky130_fd_pr__res_high_po W=5.73 L=3.695 mult=2 m=2 $ 141 ohm
XR69 tp67 tp68 vss sky130_fd_pr__res_high_po W=5.73 L=3.627 mult=2 m=2 $ 139 ohm
XR70 tp68 tp69 vss sky130_fd_pr__res_high_po W=5.73 L=3.560 mult=2 m=2 $ 137 ohm
XR71 tp69 tp70 vss sky130_fd_pr__res_high_po W=5.73 L=3.495 mult=2 m=2 $ 135 ohm
XR72 tp70 tp71 vss sky130_fd_pr__res_high_po W=5.73 L=3.431 mult=2 m=2 $ 134 ohm
XR73 tp71 tp72 vss sky130_fd_pr__res_high_po W=5.73 L=3.368 mult=2 m=2 $ 132 ohm
XR74 tp72 tp73 vss sky130_fd_pr__res_high_po W=5.73 L=3.307 mult=2 m=2 $ 130 ohm
XR75 tp73 tp74 vss sky130_fd_pr__res_high_po W=5.73 L=3.247 mult=2 m=2 $ 128 ohm
XR76 tp74 tp75 vss sky130_fd_pr__res_high_po W=5.73 L=3.188 mult=2 m=2 $ 127 ohm
XR77 tp75 tp76 vss sky130_fd_pr__res_high_po W=5.73 L=3.130 mult=2 m=2 $ 125 ohm
XR78 tp76 tp77 vss sky130_fd_pr__res_high_po W=5.73 L=3.073 mult=2 m=2 $ 123 ohm
XR79 tp77 tp78 vss sky130_fd_pr__res_high_po W=5.73 L=3.018 mult=2 m=2 $ 122 ohm
XR80 tp78 tp79 vss sky130_fd_pr__res_high_po W=5.73 L=2.963 mult=2 m=2 $ 120 ohm
XR81 tp79 tp80 vss sky130_fd_pr__res_high_po W=5.73 L=2.909 mult=2 m=2 $ 119 ohm
XR82 tp80 tp81 vss sky130_fd_pr__res_high_po W=5.73 L=2.857 mult=2 m=2 $ 117 ohm
XR83 tp81 tp82 vss sky130_fd_pr__res_high_po W=5.73 L=2.805 mult=2 m=2 $ 116 ohm
XR84 tp82 tp83 vss sky130_fd_pr__res_high_po W=5.73 L=2.755 mult=2 m=2 $ 114 ohm
XR85 tp83 tp84 vss sky130_fd_pr__res_high_po W=5.73 L=2.705 mult=2 m=2 $ 113 ohm
XR86 tp84 tp85 vss sky130_fd_pr__res_high_po W=5.73 L=2.656 mult=2 m=2 $ 112 ohm
XR87 tp85 tp86 vss sky130_fd_pr__res_high_po W=5.73 L=2.608 mult=2 m=2 $ 110 ohm
XR88 tp86 tp87 vss sky130_fd_pr__res_high_po W=5.73 L=2.561 mult=2 m=2 $ 109 ohm
XR89 tp87 tp88 vss sky130_fd_pr__res_high_po W=5.73 L=2.515 mult=2 m=2 $ 108 ohm
XR90 tp88 tp89 vss sky130_fd_pr__res_high_po W=5.73 L=2.470 mult=2 m=2 $ 106 ohm
XR91 tp89 tp90 vss sky130_fd_pr__res_high_po W=5.73 L=2.425 mult=2 m=2 $ 105 ohm
XR92 tp90 tp91 vss sky130_fd_pr__res_high_po W=5.73 L=2.382 mult=2 m=2 $ 104 ohm
XR93 tp91 tp92 vss sky130_fd_pr__res_high_po W=5.73 L=2.339 mult=2 m=2 $ 103 ohm
XR94 tp92 tp93 vss sky130_fd_pr__res_high_po W=5.73 L=2.296 mult=2 m=2 $ 101 ohm
XR95 tp93 tp94 vss sky130_fd_pr__res_high_po W=5.73 L=2.255 mult=2 m=2 $ 100 ohm
XR96 tp94 tp95 vss sky130_fd_pr__res_high_po W=5.73 L=2.214 mult=2 m=2 $ 99 ohm
XR97 tp95 tp96 vss sky130_fd_pr__res_high_po W=5.73 L=2.174 mult=2 m=2 $ 98 ohm
XR98 tp96 tp97 vss sky130_fd_pr__res_high_po W=5.73 L=2.135 mult=2 m=2 $ 97 ohm
XR99 tp97 tp98 vss sky130_fd_pr__res_high_po W=5.73 L=2.096 mult=2 m=2 $ 96 ohm
XR100 tp98 tp99 vss sky130_fd_pr__res_high_po W=5.73 L=2.058 mult=2 m=2 $ 95 ohm
XR101 tp99 tp100 vss sky130_fd_pr__res_high_po W=5.73 L=2.020 mult=2 m=2 $ 94 ohm
XR102 tp100 tp101 vss sky130_fd_pr__res_high_po W=5.73 L=1.984 mult=2 m=2 $ 93 ohm
XR103 tp101 tp102 vss sky130_fd_pr__res_high_po W=5.73 L=1.947 mult=2 m=2 $ 92 ohm
XR104 tp102 tp103 vss sky130_fd_pr__res_high_po W=5.73 L=1.912 mult=2 m=2 $ 91 ohm
XR105 tp103 tp104 vss sky130_fd_pr__res_high_po W=5.73 L=1.877 mult=2 m=2 $ 90 ohm
XR106 tp104 tp105 vss sky130_fd_pr__res_high_po W=5.73 L=1.842 mult=2 m=2 $ 89 ohm
XR107 tp105 tp106 vss sky130_fd_pr__res_high_po W=5.73 L=1.809 mult=2 m=2 $ 88 ohm
XR108 tp106 tp107 vss sky130_fd_pr__res_high_po W=5.73 L=1.775 mult=2 m=2 $ 87 ohm
XR109 tp107 tp108 vss sky130_fd_pr__res_high_po W=5.73 L=1.742 mult=2 m=2 $ 86 ohm
XR110 tp108 tp109 vss sky130_fd_pr__res_high_po W=5.73 L=1.710 mult=2 m=2 $ 85 ohm
XR111 tp109 tp110 vss sky130_fd_pr__res_high_po W=5.73 L=1.678 mult=2 m=2 $ 84 ohm
XR112 tp110 tp111 vss sky130_fd_pr__res_high_po W=5.73 L=1.647 mult=2 m=2 $ 83 ohm
XR113 tp111 tp112 vss sky130_fd_pr__res_high_po W=5.73 L=1.616 mult=2 m=2 $ 82 ohm
XR114 tp112 tp113 vss sky130_fd_pr__res_high_po W=5.73 L=1.586 mult=2 m=2 $ 81 ohm
XR115 tp113 tp114 vss sky130_fd_pr__res_high_po W=5.73 L=1.556 mult=2 m=2 $ 80 ohm
XR116 tp114 tp115 vss sky130_fd_pr__res_high_po W=5.73 L=1.527 mult=2 m=2 $ 80 ohm
XR117 tp115 tp116 vss sky130_fd_pr__res_high_po W=5.73 L=1.498 mult=2 m=2 $ 79 ohm
XR118 tp116 tp117 vss sky130_fd_pr__res_high_po W=5.73 L=1.470 mult=2 m=2 $ 78 ohm
XR119 tp117 tp118 vss sky130_fd_pr__res_high_po W=5.73 L=1.442 mult=2 m=2 $ 77 ohm
XR120 tp118 tp119 vss sky130_fd_pr__res_high_po W=5.73 L=1.414 mult=2 m=2 $ 76 ohm
XR121 tp119 tp120 vss sky130_fd_pr__res_high_po W=5.73 L=1.387 mult=2 m=2 $ 76 ohm
XR122 tp120 tp121 vss sky130_fd_pr__res_high_po W=5.73 L=1.360 mult=2 m=2 $ 75 ohm
XR123 tp121 tp122 vss sky130_fd_pr__res_high_po W=5.73 L=1.334 mult=2 m=2 $ 74 ohm
XR124 tp122 tp123 vss sky130_fd_pr__res_high_po W=5.73 L=1.308 mult=2 m=2 $ 73 ohm
XR125 tp123 tp124 vss sky130_fd_pr__res_high_po W=5.73 L=1.282 mult=2 m=2 $ 73 ohm
XR126 tp124 tp125 vss sky130_fd_pr__res_high_po W=5.73 L=1.257 mult=2 m=2 $ 72 ohm
XR127 tp125 tp126 vss sky130_fd_pr__res_high_po W=5.73 L=1.232 mult=2 m=2 $ 71 ohm
XR128 tp126 tp127 vss sky130_fd_pr__res_high_po W=5.73 L=1.208 mult=2 m=2 $ 71 ohm
XR129 tp127 vlo vss sky130_fd_pr__res_high_po W=1.41 L=114.64 mult=1 m=1 $ 26669 ohm: tp127 to vlo (0.222 vdd)
XR130 vlo vss vss sky130_fd_pr__res_high_po W=1.41 L=95.31 mult=1 m=1 $ 22220 ohm: vlo to vss (0.000 vdd)
* --- code and pol complements (static)
XI0 t0 t0b vdd vss dcc_inv
XI1 t1 t1b vdd vss dcc_inv
XI2 t2 t2b vdd vss dcc_inv
XI3 t3 t3b vdd vss dcc_inv
XI4 t4 t4b vdd vss dcc_inv
XI5 t5 t5b vdd vss dcc_inv
XI6 t6 t6b vdd vss dcc_inv
* --- 128:1 lvt PMOS tree, 254 switches: 16 mux8 on t2..t0, 2 mux8 on t5..t3, one pair on t6 (static DC to a gate).
* The tree's n-well sits at tp0, the highest tap it passes: less body effect, so the low taps settle fast.
XMA0 tp0 tp1 tp2 tp3 tp4 tp5 vtest tp7 t0 t0b t1 t1b t2 t2b m3_0 tp0 dcc_mux8
XMA1 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 t0 t0b t1 t1b t2 t2b m3_1 tp0 dcc_mux8
XMA2 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 t0 t0b t1 t1b t2 t2b m3_2 tp0 dcc_mux8
XMA3 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 t0 t0b t1 t1b t2 t2b m3_3 tp0 dcc_mux8
XMA4 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 t0 t0b t1 t1b t2 t2b m3_4 tp0 dcc_mux8
XMA5 tp40 tp41 tp42 tp43 tp44 tp45 tp46 tp47 t0 t0b t1 t1b t2 t2b m3_5 tp0 dcc_mux8
XMA6 tp48 tp49 tp50 tp51 tp52 tp53 tp54 tp55 t0 t0b t1 t1b t2 t2b m3_6 tp0 dcc_mux8
XMA7 tp56 tp57 tp58 tp59 tp60 tp61 tp62 tp63 t0 t0b t1 t1b t2 t2b m3_7 tp0 dcc_mux8
XMA8 tp64 tp65 tp66 tp67 tp68 tp69 tp70 tp71 t0 t0b t1 t1b t2 t2b m3_8 tp0 dcc_mux8
XMA9 tp72 tp73 tp74 tp75 tp76 tp77 tp78 tp79 t0 t0b t1 t1b t2 t2b m3_9 tp0 dcc_mux8
XMA10 tp80 tp81 tp82 tp83 tp84 tp85 tp86 tp87 t0 t0b t1 t1b t2 t2b m3_10 tp0 dcc_mux8
XMA11 tp88 tp89 tp90 tp91 tp92 tp93 tp94 tp95 t0 t0b t1 t1b t2 t2b m3_11 tp0 dcc_mux8
XMA12 tp96 tp97 tp98 tp99 tp100 tp101 tp102 tp103 t0 t0b t1 t1b t2 t2b m3_12 tp0 dcc_mux8
XMA13 tp104 tp105 tp106 tp107 tp108 tp109 tp110 tp111 t0 t0b t1 t1b t2 t2b m3_13 tp0 dcc_mux8
XMA14 tp112 tp113 tp114 tp115 tp116 tp117 tp118 tp119 t0 t0b t1 t1b t2 t2b m3_14 tp0 dcc_mux8
XMA15 tp120 tp121 tp122 tp123 tp124 tp125 tp126 tp127 t0 t0b t1 t1b t2 t2b m3_15 tp0 dcc_mux8
XMB0 m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 m3_7 t3 t3b t4 t4b t5 t5b m6_0 tp0 dcc_mux8
XMB1 m3_8 m3_9 m3_10 m3_11 m3_12 m3_13 m3_14 m3_15 t3 t3b t4 t4b t5 t5b m6_1 tp0 dcc_mux8
XMC0 gr t6 m6_0 tp0 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ last level, t6 = 0
XMC1 gr t6b m6_1 tp0 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ last level, t6 = 1
* --- direct path gate: tp0 through 7 always-on switches like the tree's, so code 0 gives identical paths
XMD gd vss tp0 tp0 sky130_fd_pr__pfet_01v8_lvt L=2.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on: 7 x 0.35 um, the tree's series resistance in one device
XCGD gd vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1 $ 0.02 pF: holds the follower gate against kicks
XCGR gr vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1 $ same on the replica gate
* --- V-to-I bias, one a path: follower on the tap, res_high_po at its source, mirrored to vbp / vbn
XBD gd vbpd vbnd vdd vss dcc_bias
XBR gr vbpr vbnr vdd vss dcc_bias
* --- two 6-stage starved chains (non-inverting), then one restoring inverter each
XD1 in d1 vbpd vbnd vdd vss dcc_stg
XD2 d1 d2 vbpd vbnd vdd vss dcc_stg
XD3 d2 d3 vbpd vbnd vdd vss dcc_stg
XD4 d3 d4 vbpd vbnd vdd vss dcc_stg
XD5 d4 d5 vbpd vbnd vdd vss dcc_stg
XD6 d5 d6 vbpd vbnd vdd vss dcc_stg
XDR d6 dn vdd vss dcc_rst
XR1 in r1 vbpr vbnr vdd vss dcc_stg
XR2 r1 r2 vbpr vbnr vdd vss dcc_stg
XR3 r2 r3 vbpr vbnr vdd vss dcc_stg
XR4 r3 r4 vbpr vbnr vdd vss dcc_stg
XR5 r4 r5 vbpr vbnr vdd vss dcc_stg
XR6 r5 r6 vbpr vbnr vdd vss dcc_stg
XRR r6 rn vdd vss dcc_rst
* --- out = MAJ(in_d, in_r, pol): AND at pol = 0 (slims the high pulse), OR at pol = 1 (widens it)
XM dn rn pol y vdd vss dcc_maj   $ y = not MAJ
XOP out y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter: drives the line input (~8 fF); the majority gate sees only this
XON out y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for equal edges
* --- estimated wire loads (0.1 fF/um)
Cwin in vss 4f
Cwd1 d1 vss 0.5f
Cwd2 d2 vss 0.5f
Cwd3 d3 vss 0.5f
Cwd4 d4 vss 0.5f
Cwd5 d5 vss 0.5f
Cwd6 d6 vss 0.5f
Cwdn dn vss 2f
Cwr1 r1 vss 0.5f
Cwr2 r2 vss 0.5f
Cwr3 r3 vss 0.5f
Cwr4 r4 vss 0.5f
Cwr5 r5 vss 0.5f
Cwr6 r6 vss 0.5f
Cwrn rn vss 2f
Cwy y vss 1f
Cwout out vss 2f
Cwgr gr vss 3f
Cwgd gd vss 3f
.ends dcc
