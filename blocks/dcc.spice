* dcc: pulse-slimming duty corrector: out = MAJ(in, in delayed by s, pol); s set by a 7-bit ladder tap.
.include ../build/xschem/dcc_inv.spice
.include ../build/xschem/dcc_mux8.spice
.include ../build/xschem/dcc_bias.spice
.include ../build/xschem/dcc_stg.spice
.include ../build/xschem/dcc_rst.spice
.include ../build/xschem/dcc_maj.spice
.subckt dcc in out pol t7 t6 t5 t4 t3 t2 t1 t0 vlo vtest vstart vdd vss
* --- ladder: res_high_po string, ~100 kohm, ~18 uA at tt; all taps are fractions of vdd.
* Code taps tp0..tp127 span 0.722..0.489 vdd (1.30..0.88 V at tt), spaced so that
* the steps in s are equal at tt (spacing taken from the measured s(code) of an evenly-spaced-in-1/(tap-Vgs)
* string; big steps near code 0, where the majority gate absorbs the first ~20 ps). Code segments: 2-8 W=5.73 strips in parallel;
* a string is monotonic whatever the values. vstart / vtest: 0.75 / 0.694 vdd (a code tap when inside the span).
XL0 vdd vstart vss sky130_fd_pr__res_high_po W=1.41 L=107.39 mult=1 m=1 $ 25000 ohm: vdd to vstart (0.750 vdd)
XL1 vstart tp0 vss sky130_fd_pr__res_high_po W=1.41 L=10.86 mult=1 m=1 $ 2778 ohm: vstart to tp0 (0.722 vdd)
XL2 tp0 tp1 vss sky130_fd_pr__res_high_po W=5.73 L=79.607 mult=2 m=2 $ 2291 ohm
XL3 tp1 vtest vss sky130_fd_pr__res_high_po W=5.73 L=22.671 mult=2 m=2 $ 679 ohm
XL4 vtest tp3 vss sky130_fd_pr__res_high_po W=5.73 L=21.772 mult=2 m=2 $ 653 ohm
XL5 tp3 tp4 vss sky130_fd_pr__res_high_po W=5.73 L=20.923 mult=2 m=2 $ 629 ohm
XL6 tp4 tp5 vss sky130_fd_pr__res_high_po W=5.73 L=20.120 mult=2 m=2 $ 606 ohm
XL7 tp5 tp6 vss sky130_fd_pr__res_high_po W=5.73 L=19.359 mult=2 m=2 $ 585 ohm
XL8 tp6 tp7 vss sky130_fd_pr__res_high_po W=5.73 L=18.639 mult=2 m=2 $ 564 ohm
XL9 tp7 tp8 vss sky130_fd_pr__res_high_po W=5.73 L=13.825 mult=2 m=2 $ 428 ohm
XL10 tp8 tp9 vss sky130_fd_pr__res_high_po W=5.73 L=11.468 mult=2 m=2 $ 361 ohm
XL11 tp9 tp10 vss sky130_fd_pr__res_high_po W=5.73 L=11.177 mult=2 m=2 $ 353 ohm
XL12 tp10 tp11 vss sky130_fd_pr__res_high_po W=5.73 L=10.897 mult=2 m=2 $ 345 ohm
XL13 tp11 tp12 vss sky130_fd_pr__res_high_po W=5.73 L=10.625 mult=2 m=2 $ 337 ohm
XL14 tp12 tp13 vss sky130_fd_pr__res_high_po W=5.73 L=10.363 mult=2 m=2 $ 330 ohm
XL15 tp13 tp14 vss sky130_fd_pr__res_high_po W=5.73 L=10.109 mult=2 m=2 $ 323 ohm
XL16 tp14 tp15 vss sky130_fd_pr__res_high_po W=5.73 L=9.863 mult=2 m=2 $ 316 ohm
XL17 tp15 tp16 vss sky130_fd_pr__res_high_po W=5.73 L=9.626 mult=2 m=2 $ 309 ohm
XL18 tp16 tp17 vss sky130_fd_pr__res_high_po W=5.73 L=9.395 mult=2 m=2 $ 303 ohm
XL19 tp17 tp18 vss sky130_fd_pr__res_high_po W=5.73 L=9.172 mult=2 m=2 $ 296 ohm
XL20 tp18 tp19 vss sky130_fd_pr__res_high_po W=5.73 L=8.956 mult=2 m=2 $ 290 ohm
XL21 tp19 tp20 vss sky130_fd_pr__res_high_po W=5.73 L=8.747 mult=2 m=2 $ 284 ohm
XL22 tp20 tp21 vss sky130_fd_pr__res_high_po W=5.73 L=8.544 mult=2 m=2 $ 278 ohm
XL23 tp21 tp22 vss sky130_fd_pr__res_high_po W=5.73 L=5.740 mult=2 m=2 $ 199 ohm
XL24 tp22 tp23 vss sky130_fd_pr__res_high_po W=5.73 L=3.539 mult=2 m=2 $ 137 ohm
XL25 tp23 tp24 vss sky130_fd_pr__res_high_po W=5.73 L=7.192 mult=2 m=2 $ 240 ohm
XL26 tp24 tp25 vss sky130_fd_pr__res_high_po W=5.73 L=7.344 mult=2 m=2 $ 244 ohm
XL27 tp25 tp26 vss sky130_fd_pr__res_high_po W=5.73 L=7.075 mult=2 m=2 $ 237 ohm
XL28 tp26 tp27 vss sky130_fd_pr__res_high_po W=5.73 L=6.926 mult=2 m=2 $ 233 ohm
XL29 tp27 tp28 vss sky130_fd_pr__res_high_po W=5.73 L=6.782 mult=2 m=2 $ 228 ohm
XL30 tp28 tp29 vss sky130_fd_pr__res_high_po W=5.73 L=6.641 mult=2 m=2 $ 224 ohm
XL31 tp29 tp30 vss sky130_fd_pr__res_high_po W=5.73 L=6.503 mult=2 m=2 $ 221 ohm
XL32 tp30 tp31 vss sky130_fd_pr__res_high_po W=5.73 L=6.370 mult=2 m=2 $ 217 ohm
XL33 tp31 tp32 vss sky130_fd_pr__res_high_po W=5.73 L=6.239 mult=2 m=2 $ 213 ohm
XL34 tp32 tp33 vss sky130_fd_pr__res_high_po W=5.73 L=6.112 mult=2 m=2 $ 210 ohm
XL35 tp33 tp34 vss sky130_fd_pr__res_high_po W=5.73 L=5.989 mult=2 m=2 $ 206 ohm
XL36 tp34 tp35 vss sky130_fd_pr__res_high_po W=5.73 L=5.868 mult=2 m=2 $ 203 ohm
XL37 tp35 tp36 vss sky130_fd_pr__res_high_po W=5.73 L=5.750 mult=2 m=2 $ 199 ohm
XL38 tp36 tp37 vss sky130_fd_pr__res_high_po W=5.73 L=5.635 mult=2 m=2 $ 196 ohm
XL39 tp37 tp38 vss sky130_fd_pr__res_high_po W=5.73 L=5.139 mult=2 m=2 $ 182 ohm
XL40 tp38 tp39 vss sky130_fd_pr__res_high_po W=5.73 L=2.534 mult=2 m=2 $ 108 ohm
XL41 tp39 tp40 vss sky130_fd_pr__res_high_po W=5.73 L=3.520 mult=2 m=2 $ 136 ohm
XL42 tp40 tp41 vss sky130_fd_pr__res_high_po W=5.73 L=4.966 mult=2 m=2 $ 177 ohm
XL43 tp41 tp42 vss sky130_fd_pr__res_high_po W=5.73 L=4.872 mult=2 m=2 $ 174 ohm
XL44 tp42 tp43 vss sky130_fd_pr__res_high_po W=5.73 L=4.780 mult=2 m=2 $ 172 ohm
XL45 tp43 tp44 vss sky130_fd_pr__res_high_po W=5.73 L=4.690 mult=2 m=2 $ 169 ohm
XL46 tp44 tp45 vss sky130_fd_pr__res_high_po W=5.73 L=4.603 mult=2 m=2 $ 167 ohm
XL47 tp45 tp46 vss sky130_fd_pr__res_high_po W=5.73 L=4.517 mult=2 m=2 $ 164 ohm
XL48 tp46 tp47 vss sky130_fd_pr__res_high_po W=5.73 L=4.433 mult=2 m=2 $ 162 ohm
XL49 tp47 tp48 vss sky130_fd_pr__res_high_po W=5.73 L=4.350 mult=2 m=2 $ 160 ohm
XL50 tp48 tp49 vss sky130_fd_pr__res_high_po W=5.73 L=4.270 mult=2 m=2 $ 157 ohm
XL51 tp49 tp50 vss sky130_fd_pr__res_high_po W=5.73 L=4.191 mult=2 m=2 $ 155 ohm
XL52 tp50 tp51 vss sky130_fd_pr__res_high_po W=5.73 L=4.114 mult=2 m=2 $ 153 ohm
XL53 tp51 tp52 vss sky130_fd_pr__res_high_po W=5.73 L=4.039 mult=2 m=2 $ 151 ohm
XL54 tp52 tp53 vss sky130_fd_pr__res_high_po W=5.73 L=3.965 mult=2 m=2 $ 149 ohm
XL55 tp53 tp54 vss sky130_fd_pr__res_high_po W=5.73 L=3.892 mult=2 m=2 $ 147 ohm
XL56 tp54 tp55 vss sky130_fd_pr__res_high_po W=5.73 L=3.822 mult=2 m=2 $ 145 ohm
XL57 tp55 tp56 vss sky130_fd_pr__res_high_po W=5.73 L=3.168 mult=4 m=4 $ 63 ohm
XL58 tp56 tp57 vss sky130_fd_pr__res_high_po W=5.73 L=2.653 mult=4 m=4 $ 56 ohm
XL59 tp57 tp58 vss sky130_fd_pr__res_high_po W=5.73 L=2.597 mult=2 m=2 $ 110 ohm
XL60 tp58 tp59 vss sky130_fd_pr__res_high_po W=5.73 L=4.712 mult=2 m=2 $ 170 ohm
XL61 tp59 tp60 vss sky130_fd_pr__res_high_po W=5.73 L=3.492 mult=2 m=2 $ 135 ohm
XL62 tp60 tp61 vss sky130_fd_pr__res_high_po W=5.73 L=3.430 mult=2 m=2 $ 134 ohm
XL63 tp61 tp62 vss sky130_fd_pr__res_high_po W=5.73 L=3.369 mult=2 m=2 $ 132 ohm
XL64 tp62 tp63 vss sky130_fd_pr__res_high_po W=5.73 L=3.309 mult=2 m=2 $ 130 ohm
XL65 tp63 tp64 vss sky130_fd_pr__res_high_po W=5.73 L=3.250 mult=2 m=2 $ 128 ohm
XL66 tp64 tp65 vss sky130_fd_pr__res_high_po W=5.73 L=3.192 mult=2 m=2 $ 127 ohm
XL67 tp65 tp66 vss sky130_fd_pr__res_high_po W=5.73 L=3.136 mult=2 m=2 $ 125 ohm
XL68 tp66 tp67 vss sky130_fd_pr__res_high_po W=5.73 L=3.080 mult=2 m=2 $ 124 ohm
XL69 tp67 tp68 vss sky130_fd_pr__res_high_po W=5.73 L=3.026 mult=2 m=2 $ 122 ohm
XL70 tp68 tp69 vss sky130_fd_pr__res_high_po W=5.73 L=2.972 mult=2 m=2 $ 121 ohm
XL71 tp69 tp70 vss sky130_fd_pr__res_high_po W=5.73 L=2.920 mult=2 m=2 $ 119 ohm
XL72 tp70 tp71 vss sky130_fd_pr__res_high_po W=5.73 L=2.868 mult=2 m=2 $ 118 ohm
XL73 tp71 tp72 vss sky130_fd_pr__res_high_po W=5.73 L=2.818 mult=2 m=2 $ 116 ohm
XL74 tp72 tp73 vss sky130_fd_pr__res_high_po W=5.73 L=2.696 mult=2 m=2 $ 113 ohm
XL75 tp73 tp74 vss sky130_fd_pr__res_high_po W=5.73 L=2.012 mult=4 m=4 $ 47 ohm
XL76 tp74 tp75 vss sky130_fd_pr__res_high_po W=5.73 L=1.995 mult=4 m=4 $ 46 ohm
XL77 tp75 tp76 vss sky130_fd_pr__res_high_po W=5.73 L=1.489 mult=2 m=2 $ 79 ohm
XL78 tp76 tp77 vss sky130_fd_pr__res_high_po W=5.73 L=2.707 mult=2 m=2 $ 113 ohm
XL79 tp77 tp78 vss sky130_fd_pr__res_high_po W=5.73 L=2.659 mult=2 m=2 $ 112 ohm
XL80 tp78 tp79 vss sky130_fd_pr__res_high_po W=5.73 L=2.612 mult=2 m=2 $ 110 ohm
XL81 tp79 tp80 vss sky130_fd_pr__res_high_po W=5.73 L=2.566 mult=2 m=2 $ 109 ohm
XL82 tp80 tp81 vss sky130_fd_pr__res_high_po W=5.73 L=2.520 mult=2 m=2 $ 108 ohm
XL83 tp81 tp82 vss sky130_fd_pr__res_high_po W=5.73 L=2.475 mult=2 m=2 $ 107 ohm
XL84 tp82 tp83 vss sky130_fd_pr__res_high_po W=5.73 L=2.431 mult=2 m=2 $ 105 ohm
XL85 tp83 tp84 vss sky130_fd_pr__res_high_po W=5.73 L=2.388 mult=2 m=2 $ 104 ohm
XL86 tp84 tp85 vss sky130_fd_pr__res_high_po W=5.73 L=2.346 mult=2 m=2 $ 103 ohm
XL87 tp85 tp86 vss sky130_fd_pr__res_high_po W=5.73 L=2.304 mult=2 m=2 $ 102 ohm
XL88 tp86 tp87 vss sky130_fd_pr__res_high_po W=5.73 L=2.263 mult=2 m=2 $ 100 ohm
XL89 tp87 tp88 vss sky130_fd_pr__res_high_po W=5.73 L=2.223 mult=2 m=2 $ 99 ohm
XL90 tp88 tp89 vss sky130_fd_pr__res_high_po W=5.73 L=2.183 mult=2 m=2 $ 98 ohm
XL91 tp89 tp90 vss sky130_fd_pr__res_high_po W=5.73 L=2.144 mult=2 m=2 $ 97 ohm
XL92 tp90 tp91 vss sky130_fd_pr__res_high_po W=5.73 L=2.104 mult=2 m=2 $ 96 ohm
XL93 tp91 tp92 vss sky130_fd_pr__res_high_po W=5.73 L=3.260 mult=8 m=8 $ 32 ohm
XL94 tp92 tp93 vss sky130_fd_pr__res_high_po W=5.73 L=3.243 mult=8 m=8 $ 32 ohm
XL95 tp93 tp94 vss sky130_fd_pr__res_high_po W=5.73 L=3.226 mult=8 m=8 $ 32 ohm
XL96 tp94 tp95 vss sky130_fd_pr__res_high_po W=5.73 L=2.151 mult=2 m=2 $ 97 ohm
XL97 tp95 tp96 vss sky130_fd_pr__res_high_po W=5.73 L=2.245 mult=2 m=2 $ 100 ohm
XL98 tp96 tp97 vss sky130_fd_pr__res_high_po W=5.73 L=2.204 mult=2 m=2 $ 99 ohm
XL99 tp97 tp98 vss sky130_fd_pr__res_high_po W=5.73 L=2.163 mult=2 m=2 $ 98 ohm
XL100 tp98 tp99 vss sky130_fd_pr__res_high_po W=5.73 L=2.123 mult=2 m=2 $ 97 ohm
XL101 tp99 tp100 vss sky130_fd_pr__res_high_po W=5.73 L=2.084 mult=2 m=2 $ 95 ohm
XL102 tp100 tp101 vss sky130_fd_pr__res_high_po W=5.73 L=2.045 mult=2 m=2 $ 94 ohm
XL103 tp101 tp102 vss sky130_fd_pr__res_high_po W=5.73 L=2.007 mult=2 m=2 $ 93 ohm
XL104 tp102 tp103 vss sky130_fd_pr__res_high_po W=5.73 L=1.970 mult=2 m=2 $ 92 ohm
XL105 tp103 tp104 vss sky130_fd_pr__res_high_po W=5.73 L=1.933 mult=2 m=2 $ 91 ohm
XL106 tp104 tp105 vss sky130_fd_pr__res_high_po W=5.73 L=1.897 mult=2 m=2 $ 90 ohm
XL107 tp105 tp106 vss sky130_fd_pr__res_high_po W=5.73 L=1.861 mult=2 m=2 $ 89 ohm
XL108 tp106 tp107 vss sky130_fd_pr__res_high_po W=5.73 L=1.826 mult=2 m=2 $ 88 ohm
XL109 tp107 tp108 vss sky130_fd_pr__res_high_po W=5.73 L=1.792 mult=2 m=2 $ 87 ohm
XL110 tp108 tp109 vss sky130_fd_pr__res_high_po W=5.73 L=2.296 mult=4 m=4 $ 51 ohm
XL111 tp109 tp110 vss sky130_fd_pr__res_high_po W=5.73 L=2.228 mult=8 m=8 $ 25 ohm
XL112 tp110 tp111 vss sky130_fd_pr__res_high_po W=5.73 L=2.217 mult=8 m=8 $ 25 ohm
XL113 tp111 tp112 vss sky130_fd_pr__res_high_po W=5.73 L=1.682 mult=4 m=4 $ 42 ohm
XL114 tp112 tp113 vss sky130_fd_pr__res_high_po W=5.73 L=1.812 mult=2 m=2 $ 88 ohm
XL115 tp113 tp114 vss sky130_fd_pr__res_high_po W=5.73 L=1.777 mult=2 m=2 $ 87 ohm
XL116 tp114 tp115 vss sky130_fd_pr__res_high_po W=5.73 L=1.743 mult=2 m=2 $ 86 ohm
XL117 tp115 tp116 vss sky130_fd_pr__res_high_po W=5.73 L=1.710 mult=2 m=2 $ 85 ohm
XL118 tp116 tp117 vss sky130_fd_pr__res_high_po W=5.73 L=1.677 mult=2 m=2 $ 84 ohm
XL119 tp117 tp118 vss sky130_fd_pr__res_high_po W=5.73 L=1.644 mult=2 m=2 $ 83 ohm
XL120 tp118 tp119 vss sky130_fd_pr__res_high_po W=5.73 L=1.612 mult=2 m=2 $ 82 ohm
XL121 tp119 tp120 vss sky130_fd_pr__res_high_po W=5.73 L=1.581 mult=2 m=2 $ 81 ohm
XL122 tp120 tp121 vss sky130_fd_pr__res_high_po W=5.73 L=1.550 mult=2 m=2 $ 80 ohm
XL123 tp121 tp122 vss sky130_fd_pr__res_high_po W=5.73 L=1.520 mult=2 m=2 $ 79 ohm
XL124 tp122 tp123 vss sky130_fd_pr__res_high_po W=5.73 L=1.490 mult=2 m=2 $ 79 ohm
XL125 tp123 tp124 vss sky130_fd_pr__res_high_po W=5.73 L=1.021 mult=2 m=2 $ 65 ohm
XL126 tp124 tp125 vss sky130_fd_pr__res_high_po W=5.73 L=2.963 mult=8 m=8 $ 30 ohm
XL127 tp125 tp126 vss sky130_fd_pr__res_high_po W=5.73 L=2.945 mult=8 m=8 $ 30 ohm
XL128 tp126 tp127 vss sky130_fd_pr__res_high_po W=5.73 L=1.325 mult=2 m=2 $ 74 ohm
XL129 tp127 vlo vss sky130_fd_pr__res_high_po W=1.41 L=114.64 mult=1 m=1 $ 26669 ohm: tp127 to vlo (0.222 vdd)
XL130 vlo vss vss sky130_fd_pr__res_high_po W=1.41 L=95.31 mult=1 m=1 $ 22220 ohm: vlo to vss (0.000 vdd)
* --- code complements (static; the pol complement is inside dcc_maj)
XI0 t0 t0b vdd vss dcc_inv
XI1 t1 t1b vdd vss dcc_inv
XI2 t2 t2b vdd vss dcc_inv
XI3 t3 t3b vdd vss dcc_inv
XI4 t4 t4b vdd vss dcc_inv
XI5 t5 t5b vdd vss dcc_inv
XI6 t6 t6b vdd vss dcc_inv
* --- 128:1 lvt PMOS tree, 254 switches: 16 mux8 on t2..t0, 2 mux8 on t5..t3, one pair on t6 (static DC to a gate).
* The tree's n-well sits at tp0, the highest tap it passes: less body effect, so the low taps settle fast.
XMA0 tp0 tp1 vtest tp3 tp4 tp5 tp6 tp7 t0 t0b t1 t1b t2 t2b m3_0 tp0 dcc_mux8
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
* --- direct path gate: tp0 through one always-on switch of the tree's 7-switch resistance, so code 0 gives identical paths
XMD gd vss tp0 tp0 sky130_fd_pr__pfet_01v8_lvt L=2.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on: 7 x 0.35 um, the tree's series resistance in one device
XCGD gd vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1 $ 0.02 pF: holds the follower gate against kicks
XCGR gr vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1 $ same on the replica gate
* --- V-to-I bias, one a path: follower on the tap, res_high_po at its source, mirrored to vbp / vbn
XBD gd vbpd vbnd vdd vss dcc_bias
XBR gr vbpr vbnr vdd vss dcc_bias
* --- two 6-stage starved chains (non-inverting), then a two-inverter restorer each (dcc_rst): identical paths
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
