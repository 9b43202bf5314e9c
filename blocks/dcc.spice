* dcc: pulse-slimming duty corrector: out = MAJ(ck, ck delayed, pol); the delay is set by a 7-bit ladder tap.
.include ../build/xschem/dcc_fol.spice
.include ../build/xschem/dcc_sec.spice
.include ../build/xschem/dcc_maj.spice
.include ../build/xschem/dcc_mux8.spice
.include ../build/xschem/dcc_inv.spice
.subckt dcc in out pol t6 t5 t4 t3 t2 t1 t0 vlo vtest vstart vdd vss
* --- ladder: res_high_po string, vdd (tap 0 = code 0) down to vss, ~100 kohm, ~18 uA.
* Code taps tp0..tp127 span 1.0..0.8606 vdd, spaced unevenly so the tt delay steps are equal
* (steps smaller where the chain is steeper). Each code segment: W=5.73, two in parallel (m=2),
* L set for its resistance; a string is monotonic by construction whatever the values.
XRC0 vdd tp1 vss sky130_fd_pr__res_high_po W=5.73 L=6.692 mult=2 m=2 $ 222 ohm
XRC1 tp1 tp2 vss sky130_fd_pr__res_high_po W=5.73 L=6.615 mult=2 m=2 $ 219 ohm
XRC2 tp2 tp3 vss sky130_fd_pr__res_high_po W=5.73 L=6.533 mult=2 m=2 $ 217 ohm
XRC3 tp3 tp4 vss sky130_fd_pr__res_high_po W=5.73 L=6.446 mult=2 m=2 $ 215 ohm
XRC4 tp4 tp5 vss sky130_fd_pr__res_high_po W=5.73 L=6.355 mult=2 m=2 $ 212 ohm
XRC5 tp5 tp6 vss sky130_fd_pr__res_high_po W=5.73 L=6.260 mult=2 m=2 $ 210 ohm
XRC6 tp6 tp7 vss sky130_fd_pr__res_high_po W=5.73 L=6.159 mult=2 m=2 $ 207 ohm
XRC7 tp7 tp8 vss sky130_fd_pr__res_high_po W=5.73 L=6.055 mult=2 m=2 $ 204 ohm
XRC8 tp8 tp9 vss sky130_fd_pr__res_high_po W=5.73 L=5.945 mult=2 m=2 $ 201 ohm
XRC9 tp9 tp10 vss sky130_fd_pr__res_high_po W=5.73 L=5.832 mult=2 m=2 $ 198 ohm
XRC10 tp10 tp11 vss sky130_fd_pr__res_high_po W=5.73 L=5.713 mult=2 m=2 $ 194 ohm
XRC11 tp11 tp12 vss sky130_fd_pr__res_high_po W=5.73 L=5.591 mult=2 m=2 $ 191 ohm
XRC12 tp12 tp13 vss sky130_fd_pr__res_high_po W=5.73 L=5.463 mult=2 m=2 $ 188 ohm
XRC13 tp13 tp14 vss sky130_fd_pr__res_high_po W=5.73 L=5.331 mult=2 m=2 $ 184 ohm
XRC14 tp14 tp15 vss sky130_fd_pr__res_high_po W=5.73 L=5.197 mult=2 m=2 $ 180 ohm
XRC15 tp15 tp16 vss sky130_fd_pr__res_high_po W=5.73 L=5.106 mult=2 m=2 $ 178 ohm
XRC16 tp16 tp17 vss sky130_fd_pr__res_high_po W=5.73 L=5.034 mult=2 m=2 $ 176 ohm
XRC17 tp17 tp18 vss sky130_fd_pr__res_high_po W=5.73 L=4.961 mult=2 m=2 $ 174 ohm
XRC18 tp18 tp19 vss sky130_fd_pr__res_high_po W=5.73 L=4.886 mult=2 m=2 $ 172 ohm
XRC19 tp19 tp20 vss sky130_fd_pr__res_high_po W=5.73 L=4.811 mult=2 m=2 $ 169 ohm
XRC20 tp20 tp21 vss sky130_fd_pr__res_high_po W=5.73 L=4.734 mult=2 m=2 $ 167 ohm
XRC21 tp21 tp22 vss sky130_fd_pr__res_high_po W=5.73 L=4.656 mult=2 m=2 $ 165 ohm
XRC22 tp22 tp23 vss sky130_fd_pr__res_high_po W=5.73 L=4.577 mult=2 m=2 $ 163 ohm
XRC23 tp23 tp24 vss sky130_fd_pr__res_high_po W=5.73 L=4.497 mult=2 m=2 $ 161 ohm
XRC24 tp24 tp25 vss sky130_fd_pr__res_high_po W=5.73 L=4.416 mult=2 m=2 $ 159 ohm
XRC25 tp25 tp26 vss sky130_fd_pr__res_high_po W=5.73 L=4.334 mult=2 m=2 $ 156 ohm
XRC26 tp26 tp27 vss sky130_fd_pr__res_high_po W=5.73 L=4.250 mult=2 m=2 $ 154 ohm
XRC27 tp27 tp28 vss sky130_fd_pr__res_high_po W=5.73 L=4.165 mult=2 m=2 $ 152 ohm
XRC28 tp28 tp29 vss sky130_fd_pr__res_high_po W=5.73 L=4.079 mult=2 m=2 $ 149 ohm
XRC29 tp29 tp30 vss sky130_fd_pr__res_high_po W=5.73 L=3.992 mult=2 m=2 $ 147 ohm
XRC30 tp30 tp31 vss sky130_fd_pr__res_high_po W=5.73 L=3.904 mult=2 m=2 $ 144 ohm
XRC31 tp31 tp32 vss sky130_fd_pr__res_high_po W=5.73 L=3.815 mult=2 m=2 $ 142 ohm
XRC32 tp32 tp33 vss sky130_fd_pr__res_high_po W=5.73 L=3.724 mult=2 m=2 $ 139 ohm
XRC33 tp33 tp34 vss sky130_fd_pr__res_high_po W=5.73 L=3.635 mult=2 m=2 $ 137 ohm
XRC34 tp34 tp35 vss sky130_fd_pr__res_high_po W=5.73 L=3.576 mult=2 m=2 $ 135 ohm
XRC35 tp35 tp36 vss sky130_fd_pr__res_high_po W=5.73 L=3.527 mult=2 m=2 $ 134 ohm
XRC36 tp36 tp37 vss sky130_fd_pr__res_high_po W=5.73 L=3.477 mult=2 m=2 $ 133 ohm
XRC37 tp37 tp38 vss sky130_fd_pr__res_high_po W=5.73 L=3.427 mult=2 m=2 $ 131 ohm
XRC38 tp38 tp39 vss sky130_fd_pr__res_high_po W=5.73 L=3.377 mult=2 m=2 $ 130 ohm
XRC39 tp39 tp40 vss sky130_fd_pr__res_high_po W=5.73 L=3.326 mult=2 m=2 $ 128 ohm
XRC40 tp40 tp41 vss sky130_fd_pr__res_high_po W=5.73 L=3.275 mult=2 m=2 $ 127 ohm
XRC41 tp41 tp42 vss sky130_fd_pr__res_high_po W=5.73 L=3.223 mult=2 m=2 $ 126 ohm
XRC42 tp42 tp43 vss sky130_fd_pr__res_high_po W=5.73 L=3.171 mult=2 m=2 $ 124 ohm
XRC43 tp43 tp44 vss sky130_fd_pr__res_high_po W=5.73 L=3.119 mult=2 m=2 $ 123 ohm
XRC44 tp44 tp45 vss sky130_fd_pr__res_high_po W=5.73 L=3.066 mult=2 m=2 $ 121 ohm
XRC45 tp45 tp46 vss sky130_fd_pr__res_high_po W=5.73 L=3.013 mult=2 m=2 $ 120 ohm
XRC46 tp46 tp47 vss sky130_fd_pr__res_high_po W=5.73 L=2.960 mult=2 m=2 $ 118 ohm
XRC47 tp47 tp48 vss sky130_fd_pr__res_high_po W=5.73 L=2.906 mult=2 m=2 $ 117 ohm
XRC48 tp48 tp49 vss sky130_fd_pr__res_high_po W=5.73 L=2.851 mult=2 m=2 $ 115 ohm
XRC49 tp49 tp50 vss sky130_fd_pr__res_high_po W=5.73 L=2.797 mult=2 m=2 $ 114 ohm
XRC50 tp50 tp51 vss sky130_fd_pr__res_high_po W=5.73 L=2.742 mult=2 m=2 $ 112 ohm
XRC51 tp51 tp52 vss sky130_fd_pr__res_high_po W=5.73 L=2.686 mult=2 m=2 $ 111 ohm
XRC52 tp52 tp53 vss sky130_fd_pr__res_high_po W=5.73 L=2.630 mult=2 m=2 $ 109 ohm
XRC53 tp53 tp54 vss sky130_fd_pr__res_high_po W=5.73 L=2.574 mult=2 m=2 $ 108 ohm
XRC54 tp54 tp55 vss sky130_fd_pr__res_high_po W=5.73 L=2.517 mult=2 m=2 $ 106 ohm
XRC55 tp55 tp56 vss sky130_fd_pr__res_high_po W=5.73 L=2.460 mult=2 m=2 $ 104 ohm
XRC56 tp56 tp57 vss sky130_fd_pr__res_high_po W=5.73 L=2.403 mult=2 m=2 $ 103 ohm
XRC57 tp57 tp58 vss sky130_fd_pr__res_high_po W=5.73 L=2.345 mult=2 m=2 $ 101 ohm
XRC58 tp58 tp59 vss sky130_fd_pr__res_high_po W=5.73 L=2.287 mult=2 m=2 $ 100 ohm
XRC59 tp59 tp60 vss sky130_fd_pr__res_high_po W=5.73 L=2.241 mult=2 m=2 $ 98 ohm
XRC60 tp60 tp61 vss sky130_fd_pr__res_high_po W=5.73 L=2.213 mult=2 m=2 $ 98 ohm
XRC61 tp61 tp62 vss sky130_fd_pr__res_high_po W=5.73 L=2.184 mult=2 m=2 $ 97 ohm
XRC62 tp62 tp63 vss sky130_fd_pr__res_high_po W=5.73 L=2.155 mult=2 m=2 $ 96 ohm
XRC63 tp63 tp64 vss sky130_fd_pr__res_high_po W=5.73 L=2.125 mult=2 m=2 $ 95 ohm
XRC64 tp64 tp65 vss sky130_fd_pr__res_high_po W=5.73 L=2.096 mult=2 m=2 $ 94 ohm
XRC65 tp65 tp66 vss sky130_fd_pr__res_high_po W=5.73 L=2.066 mult=2 m=2 $ 93 ohm
XRC66 tp66 tp67 vss sky130_fd_pr__res_high_po W=5.73 L=2.036 mult=2 m=2 $ 93 ohm
XRC67 tp67 tp68 vss sky130_fd_pr__res_high_po W=5.73 L=2.006 mult=2 m=2 $ 92 ohm
XRC68 tp68 tp69 vss sky130_fd_pr__res_high_po W=5.73 L=1.976 mult=2 m=2 $ 91 ohm
XRC69 tp69 tp70 vss sky130_fd_pr__res_high_po W=5.73 L=1.945 mult=2 m=2 $ 90 ohm
XRC70 tp70 tp71 vss sky130_fd_pr__res_high_po W=5.73 L=1.915 mult=2 m=2 $ 89 ohm
XRC71 tp71 tp72 vss sky130_fd_pr__res_high_po W=5.73 L=1.884 mult=2 m=2 $ 88 ohm
XRC72 tp72 tp73 vss sky130_fd_pr__res_high_po W=5.73 L=1.853 mult=2 m=2 $ 88 ohm
XRC73 tp73 tp74 vss sky130_fd_pr__res_high_po W=5.73 L=1.822 mult=2 m=2 $ 87 ohm
XRC74 tp74 tp75 vss sky130_fd_pr__res_high_po W=5.73 L=1.790 mult=2 m=2 $ 86 ohm
XRC75 tp75 tp76 vss sky130_fd_pr__res_high_po W=5.73 L=1.759 mult=2 m=2 $ 85 ohm
XRC76 tp76 tp77 vss sky130_fd_pr__res_high_po W=5.73 L=1.727 mult=2 m=2 $ 84 ohm
XRC77 tp77 tp78 vss sky130_fd_pr__res_high_po W=5.73 L=1.695 mult=2 m=2 $ 83 ohm
XRC78 tp78 tp79 vss sky130_fd_pr__res_high_po W=5.73 L=1.663 mult=2 m=2 $ 82 ohm
XRC79 tp79 tp80 vss sky130_fd_pr__res_high_po W=5.73 L=1.630 mult=2 m=2 $ 81 ohm
XRC80 tp80 tp81 vss sky130_fd_pr__res_high_po W=5.73 L=1.598 mult=2 m=2 $ 80 ohm
XRC81 tp81 tp82 vss sky130_fd_pr__res_high_po W=5.73 L=1.565 mult=2 m=2 $ 80 ohm
XRC82 tp82 tp83 vss sky130_fd_pr__res_high_po W=5.73 L=1.532 mult=2 m=2 $ 79 ohm
XRC83 tp83 tp84 vss sky130_fd_pr__res_high_po W=5.73 L=1.499 mult=2 m=2 $ 78 ohm
XRC84 tp84 tp85 vss sky130_fd_pr__res_high_po W=5.73 L=1.466 mult=2 m=2 $ 77 ohm
XRC85 tp85 tp86 vss sky130_fd_pr__res_high_po W=5.73 L=1.432 mult=2 m=2 $ 76 ohm
XRC86 tp86 tp87 vss sky130_fd_pr__res_high_po W=5.73 L=1.399 mult=2 m=2 $ 75 ohm
XRC87 tp87 tp88 vss sky130_fd_pr__res_high_po W=5.73 L=1.365 mult=2 m=2 $ 74 ohm
XRC88 tp88 tp89 vss sky130_fd_pr__res_high_po W=5.73 L=1.331 mult=2 m=2 $ 73 ohm
XRC89 tp89 tp90 vss sky130_fd_pr__res_high_po W=5.73 L=1.297 mult=2 m=2 $ 72 ohm
XRC90 tp90 tp91 vss sky130_fd_pr__res_high_po W=5.73 L=1.262 mult=2 m=2 $ 71 ohm
XRC91 tp91 tp92 vss sky130_fd_pr__res_high_po W=5.73 L=1.227 mult=2 m=2 $ 70 ohm
XRC92 tp92 tp93 vss sky130_fd_pr__res_high_po W=5.73 L=1.193 mult=2 m=2 $ 69 ohm
XRC93 tp93 tp94 vss sky130_fd_pr__res_high_po W=5.73 L=1.158 mult=2 m=2 $ 68 ohm
XRC94 tp94 tp95 vss sky130_fd_pr__res_high_po W=5.73 L=1.122 mult=2 m=2 $ 67 ohm
XRC95 tp95 tp96 vss sky130_fd_pr__res_high_po W=5.73 L=1.097 mult=2 m=2 $ 67 ohm
XRC96 tp96 tp97 vss sky130_fd_pr__res_high_po W=5.73 L=1.087 mult=2 m=2 $ 66 ohm
XRC97 tp97 tp98 vss sky130_fd_pr__res_high_po W=5.73 L=1.077 mult=2 m=2 $ 66 ohm
XRC98 tp98 tp99 vss sky130_fd_pr__res_high_po W=5.73 L=1.067 mult=2 m=2 $ 66 ohm
XRC99 tp99 tp100 vss sky130_fd_pr__res_high_po W=5.73 L=1.056 mult=2 m=2 $ 65 ohm
XRC100 tp100 tp101 vss sky130_fd_pr__res_high_po W=5.73 L=1.044 mult=2 m=2 $ 65 ohm
XRC101 tp101 tp102 vss sky130_fd_pr__res_high_po W=5.73 L=1.033 mult=2 m=2 $ 65 ohm
XRC102 tp102 tp103 vss sky130_fd_pr__res_high_po W=5.73 L=1.021 mult=2 m=2 $ 64 ohm
XRC103 tp103 tp104 vss sky130_fd_pr__res_high_po W=5.73 L=1.008 mult=2 m=2 $ 64 ohm
XRC104 tp104 tp105 vss sky130_fd_pr__res_high_po W=5.73 L=0.995 mult=2 m=2 $ 64 ohm
XRC105 tp105 tp106 vss sky130_fd_pr__res_high_po W=5.73 L=0.982 mult=2 m=2 $ 63 ohm
XRC106 tp106 tp107 vss sky130_fd_pr__res_high_po W=5.73 L=0.969 mult=2 m=2 $ 63 ohm
XRC107 tp107 tp108 vss sky130_fd_pr__res_high_po W=5.73 L=0.955 mult=2 m=2 $ 63 ohm
XRC108 tp108 tp109 vss sky130_fd_pr__res_high_po W=5.73 L=0.941 mult=2 m=2 $ 62 ohm
XRC109 tp109 tp110 vss sky130_fd_pr__res_high_po W=5.73 L=0.926 mult=2 m=2 $ 62 ohm
XRC110 tp110 tp111 vss sky130_fd_pr__res_high_po W=5.73 L=0.911 mult=2 m=2 $ 61 ohm
XRC111 tp111 tp112 vss sky130_fd_pr__res_high_po W=5.73 L=0.896 mult=2 m=2 $ 61 ohm
XRC112 tp112 tp113 vss sky130_fd_pr__res_high_po W=5.73 L=0.880 mult=2 m=2 $ 61 ohm
XRC113 tp113 tp114 vss sky130_fd_pr__res_high_po W=5.73 L=0.864 mult=2 m=2 $ 60 ohm
XRC114 tp114 tp115 vss sky130_fd_pr__res_high_po W=5.73 L=0.848 mult=2 m=2 $ 60 ohm
XRC115 tp115 tp116 vss sky130_fd_pr__res_high_po W=5.73 L=0.831 mult=2 m=2 $ 59 ohm
XRC116 tp116 tp117 vss sky130_fd_pr__res_high_po W=5.73 L=0.814 mult=2 m=2 $ 59 ohm
XRC117 tp117 tp118 vss sky130_fd_pr__res_high_po W=5.73 L=0.796 mult=2 m=2 $ 58 ohm
XRC118 tp118 tp119 vss sky130_fd_pr__res_high_po W=5.73 L=0.778 mult=2 m=2 $ 58 ohm
XRC119 tp119 tp120 vss sky130_fd_pr__res_high_po W=5.73 L=0.760 mult=2 m=2 $ 57 ohm
XRC120 tp120 tp121 vss sky130_fd_pr__res_high_po W=5.73 L=0.742 mult=2 m=2 $ 57 ohm
XRC121 tp121 tp122 vss sky130_fd_pr__res_high_po W=5.73 L=0.723 mult=2 m=2 $ 56 ohm
XRC122 tp122 tp123 vss sky130_fd_pr__res_high_po W=5.73 L=0.703 mult=2 m=2 $ 56 ohm
XRC123 tp123 tp124 vss sky130_fd_pr__res_high_po W=5.73 L=0.684 mult=2 m=2 $ 55 ohm
XRC124 tp124 tp125 vss sky130_fd_pr__res_high_po W=5.73 L=0.664 mult=2 m=2 $ 55 ohm
XRC125 tp125 tp126 vss sky130_fd_pr__res_high_po W=5.73 L=0.643 mult=2 m=2 $ 54 ohm
XRC126 tp126 tp127 vss sky130_fd_pr__res_high_po W=5.73 L=0.623 mult=2 m=2 $ 53 ohm
XRL0 tp127 vstart vss sky130_fd_pr__res_high_po W=1.41 L=47.87 mult=1 m=1 $ 11060 ohm: down to vstart = 0.75 vdd (1.35 V)
XRL1 vstart vtest vss sky130_fd_pr__res_high_po W=1.41 L=23.44 mult=1 m=1 $ 5556 ohm: vtest = 0.694 vdd (1.25 V)
XRL2 vtest nl1 vss sky130_fd_pr__res_high_po W=1.41 L=103.59 mult=1 m=1 $ 23611 ohm: vtest to vlo, first half
XRL3 nl1 vlo vss sky130_fd_pr__res_high_po W=1.41 L=103.59 mult=1 m=1 $ 23611 ohm: second half: vlo = 0.222 vdd (0.40 V)
XRL4 vlo vss vss sky130_fd_pr__res_high_po W=1.41 L=97.42 mult=1 m=1 $ 22222 ohm: vlo to ground
* --- code complements (static)
XI0 t0 t0b vdd vss dcc_inv
XI1 t1 t1b vdd vss dcc_inv
XI2 t2 t2b vdd vss dcc_inv
XI3 t3 t3b vdd vss dcc_inv
XI4 t4 t4b vdd vss dcc_inv
XI5 t5 t5b vdd vss dcc_inv
XI6 t6 t6b vdd vss dcc_inv
* --- 128:1 PMOS tree, 254 switches: 16 mux8 on t2..t0, 2 mux8 on t5..t3, one pair on t6.
* One device a branch (no transmission gates): taps sit at >= 0.86 vdd, where a PMOS passes fully;
* half the devices of a transmission-gate tree and no decoder, the cheapest monotonic 7-bit choice.
XMA0 vdd tp1 tp2 tp3 tp4 tp5 tp6 tp7 t0 t0b t1 t1b t2 t2b m3_0 vdd dcc_mux8
XMA1 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 t0 t0b t1 t1b t2 t2b m3_1 vdd dcc_mux8
XMA2 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 t0 t0b t1 t1b t2 t2b m3_2 vdd dcc_mux8
XMA3 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 t0 t0b t1 t1b t2 t2b m3_3 vdd dcc_mux8
XMA4 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 t0 t0b t1 t1b t2 t2b m3_4 vdd dcc_mux8
XMA5 tp40 tp41 tp42 tp43 tp44 tp45 tp46 tp47 t0 t0b t1 t1b t2 t2b m3_5 vdd dcc_mux8
XMA6 tp48 tp49 tp50 tp51 tp52 tp53 tp54 tp55 t0 t0b t1 t1b t2 t2b m3_6 vdd dcc_mux8
XMA7 tp56 tp57 tp58 tp59 tp60 tp61 tp62 tp63 t0 t0b t1 t1b t2 t2b m3_7 vdd dcc_mux8
XMA8 tp64 tp65 tp66 tp67 tp68 tp69 tp70 tp71 t0 t0b t1 t1b t2 t2b m3_8 vdd dcc_mux8
XMA9 tp72 tp73 tp74 tp75 tp76 tp77 tp78 tp79 t0 t0b t1 t1b t2 t2b m3_9 vdd dcc_mux8
XMA10 tp80 tp81 tp82 tp83 tp84 tp85 tp86 tp87 t0 t0b t1 t1b t2 t2b m3_10 vdd dcc_mux8
XMA11 tp88 tp89 tp90 tp91 tp92 tp93 tp94 tp95 t0 t0b t1 t1b t2 t2b m3_11 vdd dcc_mux8
XMA12 tp96 tp97 tp98 tp99 tp100 tp101 tp102 tp103 t0 t0b t1 t1b t2 t2b m3_12 vdd dcc_mux8
XMA13 tp104 tp105 tp106 tp107 tp108 tp109 tp110 tp111 t0 t0b t1 t1b t2 t2b m3_13 vdd dcc_mux8
XMA14 tp112 tp113 tp114 tp115 tp116 tp117 tp118 tp119 t0 t0b t1 t1b t2 t2b m3_14 vdd dcc_mux8
XMA15 tp120 tp121 tp122 tp123 tp124 tp125 tp126 tp127 t0 t0b t1 t1b t2 t2b m3_15 vdd dcc_mux8
XMB0 m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 m3_7 t3 t3b t4 t4b t5 t5b m6_0 vdd dcc_mux8
XMB1 m3_8 m3_9 m3_10 m3_11 m3_12 m3_13 m3_14 m3_15 t3 t3b t4 t4b t5 t5b m6_1 vdd dcc_mux8
XMC0 gr t6 m6_0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ last level, t6 = 0
XMC1 gr t6b m6_1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ last level, t6 = 1
* --- followers: direct path at the top tap (vdd), replica at the chosen tap: code 0 matches exactly
XMD0 gdm1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
XMD1 gdm2 vss gdm1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
XMD2 gdm3 vss gdm2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
XMD3 gdm4 vss gdm3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
XMD4 gdm5 vss gdm4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
XMD5 gdm6 vss gdm5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
XMD6 gd vss gdm6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy tree branch, always on
* the direct gate sees the same 7 series switches as the replica gate, so the follower gates bounce alike
XCGD gd vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1 $ 0.2 pF: holds the gate against Cgs kick from vr
XCGR gr vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1 $ same on the replica gate; 7 switches x 0.2 pF settle in ~10 ns
XFD gd vrd vdd vss dcc_fol
XFR gr vrr vdd vss dcc_fol
* --- two sections a path, both non-inverting (o): d2 = in, r2 = in, delayed
XD1 in d1 nc_d1 vrd vdd vss dcc_sec
XD2 d1 d2 nc_d2 vrd vdd vss dcc_sec
XR1 in r1 nc_r1 vrr vdd vss dcc_sec
XR2 r1 r2 nc_r2 vrr vdd vss dcc_sec
* --- y = not MAJ(in_d, in_r, pol); out = MAJ: AND at pol = 0 (slims), OR at pol = 1 (widens)
XM d2 r2 pol y vdd vss dcc_maj
XOP out y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter: drives the line input (~8 fF)
XON out y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for equal edges
* --- estimated wire loads (0.1 fF/um)
Cwin in vss 3f
Cwd1 d1 vss 2f
Cwr1 r1 vss 2f
Cwd2 d2 vss 2f
Cwr2 r2 vss 2f
Cwout out vss 2f
Cwgr gr vss 3f
Cwgd gd vss 3f
Cwy y vss 1f
Cwvrd vrd vss 5f
Cwvrr vrr vss 5f
.ends dcc
