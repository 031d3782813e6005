v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 -350 0 0 {name=p147 lab=vdd}
C {iopin.sym} -450 -330 0 0 {name=p148 lab=vss}
C {ipin.sym} -450 -310 0 0 {name=p149 lab=inp}
C {ipin.sym} -450 -290 0 0 {name=p150 lab=inn}
C {ipin.sym} -450 -270 0 0 {name=p151 lab=refp}
C {ipin.sym} -450 -250 0 0 {name=p152 lab=refn}
C {ipin.sym} -450 -230 0 0 {name=p153 lab=vsref}
C {ipin.sym} -450 -210 0 0 {name=p154 lab=ph1}
C {ipin.sym} -450 -190 0 0 {name=p155 lab=ph2}
C {ipin.sym} -450 -170 0 0 {name=p156 lab=ph1d}
C {ipin.sym} -450 -150 0 0 {name=p157 lab=ph2d}
C {ipin.sym} -450 -130 0 0 {name=p158 lab=ph1d_b}
C {ipin.sym} -450 -110 0 0 {name=p159 lab=ph2d_b}
C {ipin.sym} -450 -90 0 0 {name=p160 lab=chop}
C {ipin.sym} -450 -70 0 0 {name=p161 lab=y}
C {ipin.sym} -450 -50 0 0 {name=p162 lab=y_b}
C {ipin.sym} -450 -30 0 0 {name=p163 lab=reset}
C {iopin.sym} -450 -10 0 0 {name=p164 lab=c1p_i}
C {iopin.sym} -450 10 0 0 {name=p165 lab=c1p_s}
C {iopin.sym} -450 30 0 0 {name=p166 lab=c1n_i}
C {iopin.sym} -450 50 0 0 {name=p167 lab=c1n_s}
C {iopin.sym} -450 70 0 0 {name=p168 lab=sum_p}
C {iopin.sym} -450 90 0 0 {name=p169 lab=sum_n}
C {iopin.sym} -450 110 0 0 {name=p170 lab=outp}
C {iopin.sym} -450 130 0 0 {name=p171 lab=outn}
C {iopin.sym} -450 150 0 0 {name=p172 lab=c3p_o}
C {iopin.sym} -450 170 0 0 {name=p173 lab=c3p_s}
C {iopin.sym} -450 190 0 0 {name=p174 lab=c3n_o}
C {iopin.sym} -450 210 0 0 {name=p175 lab=c3n_s}
C {iopin.sym} -450 230 0 0 {name=p176 lab=cgp_o}
C {iopin.sym} -450 250 0 0 {name=p177 lab=cgp_s}
C {iopin.sym} -450 270 0 0 {name=p178 lab=cgn_o}
C {iopin.sym} -450 290 0 0 {name=p179 lab=cgn_s}
C {ipin.sym} -450 310 0 0 {name=p180 lab=outp2}
C {ipin.sym} -450 330 0 0 {name=p181 lab=outn2}
N 420 -1180 420 -1100 {}
N 420 -1100 420 -1020 {}
N 480 -1180 480 -1100 {}
N 480 -1100 480 -1020 {}
N 100 -1100 420 -1100 {}
N 480 -1100 800 -1100 {}
N 420 -840 420 -760 {}
N 420 -760 420 -680 {}
N 480 -840 480 -760 {}
N 480 -760 480 -680 {}
N 100 -760 420 -760 {}
N 480 -760 800 -760 {}
N 100 -480 420 -480 {}
N 480 -480 800 -480 {}
N 100 -280 420 -280 {}
N 480 -280 800 -280 {}
N 800 -1100 800 -760 {}
N 800 -760 800 -620 {}
N 800 -620 800 -480 {}
N 800 -480 800 -280 {}
N 800 -620 950 -620 {}
N 990 -620 1100 -620 {}
N 1100 -860 1100 -620 {}
N 1100 -620 1100 -400 {}
N 1100 -860 1220 -860 {}
N 1280 -860 1450 -860 {}
N 1450 -860 1650 -860 {}
N 1100 -400 1220 -400 {}
N 1280 -400 1450 -400 {}
N 1450 -860 1450 -1060 {}
N 1450 -1060 1520 -1060 {}
N 1580 -1060 1700 -1060 {}
N 2020 -440 2020 -360 {}
N 2020 -360 2020 -280 {}
N 2080 -440 2080 -360 {}
N 2080 -360 2080 -280 {}
N 2080 -360 2200 -360 {}
N 2020 -360 1850 -360 {}
N 1850 -360 1850 -30 {}
N 1850 -360 1770 -360 {}
N 2730 -360 2850 -360 {}
N 2670 -360 2500 -360 {}
N 2500 -360 2500 -30 {}
N 2500 -360 2420 -360 {}
N 420 1020 420 1100 {}
N 420 1100 420 1180 {}
N 480 1020 480 1100 {}
N 480 1100 480 1180 {}
N 100 1100 420 1100 {}
N 480 1100 800 1100 {}
N 420 680 420 760 {}
N 420 760 420 840 {}
N 480 680 480 760 {}
N 480 760 480 840 {}
N 100 760 420 760 {}
N 480 760 800 760 {}
N 100 480 420 480 {}
N 480 480 800 480 {}
N 100 280 420 280 {}
N 480 280 800 280 {}
N 800 280 800 480 {}
N 800 480 800 620 {}
N 800 620 800 760 {}
N 800 760 800 1100 {}
N 800 620 950 620 {}
N 990 620 1100 620 {}
N 1100 860 1100 620 {}
N 1100 620 1100 400 {}
N 1100 860 1220 860 {}
N 1280 860 1450 860 {}
N 1450 860 1650 860 {}
N 1100 400 1220 400 {}
N 1280 400 1450 400 {}
N 1450 860 1450 1060 {}
N 1450 1060 1520 1060 {}
N 1580 1060 1700 1060 {}
N 2020 280 2020 360 {}
N 2020 360 2020 440 {}
N 2080 280 2080 360 {}
N 2080 360 2080 440 {}
N 2080 360 2200 360 {}
N 2020 360 1850 360 {}
N 1850 360 1850 30 {}
N 1850 360 1770 360 {}
N 2730 360 2850 360 {}
N 2670 360 2500 360 {}
N 2500 360 2500 30 {}
N 2500 360 2420 360 {}
N 100 -2170 100 -2200 {}
N 100 -2070 100 -2040 {}
N 60 -2170 40 -2170 {}
N 40 -2170 40 -2070 {}
N 40 -2070 60 -2070 {}
N 40 -2120 0 -2120 {}
N 100 -2140 100 -2100 {}
N 100 -2120 200 -2120 {}
N 620 -1980 620 -1900 {}
N 620 -1900 620 -1820 {}
N 680 -1980 680 -1900 {}
N 680 -1900 680 -1820 {}
N 450 -1900 620 -1900 {}
N 680 -1900 800 -1900 {}
N 800 -1900 930 -1900 {}
N 800 -1720 800 -1690 {}
N 800 -1900 800 -1750 {}
N 620 -2380 620 -2300 {}
N 620 -2300 620 -2220 {}
N 680 -2380 680 -2300 {}
N 680 -2300 680 -2220 {}
N 450 -2300 620 -2300 {}
N 680 -2300 800 -2300 {}
N 800 -2300 930 -2300 {}
N 800 -2480 800 -2510 {}
N 800 -2450 800 -2300 {}
N 1320 -1980 1320 -1900 {}
N 1320 -1900 1320 -1820 {}
N 1380 -1980 1380 -1900 {}
N 1380 -1900 1380 -1820 {}
N 1150 -1900 1320 -1900 {}
N 1380 -1900 1500 -1900 {}
N 1500 -1900 1630 -1900 {}
N 1500 -1720 1500 -1690 {}
N 1500 -1900 1500 -1750 {}
N 1320 -2380 1320 -2300 {}
N 1320 -2300 1320 -2220 {}
N 1380 -2380 1380 -2300 {}
N 1380 -2300 1380 -2220 {}
N 1150 -2300 1320 -2300 {}
N 1380 -2300 1500 -2300 {}
N 1500 -2300 1630 -2300 {}
N 1500 -2480 1500 -2510 {}
N 1500 -2450 1500 -2300 {}
N 2020 -1980 2020 -1900 {}
N 2020 -1900 2020 -1820 {}
N 2080 -1980 2080 -1900 {}
N 2080 -1900 2080 -1820 {}
N 1850 -1900 2020 -1900 {}
N 2080 -1900 2200 -1900 {}
N 2200 -1900 2330 -1900 {}
N 2200 -1720 2200 -1690 {}
N 2200 -1900 2200 -1750 {}
N 2020 -2380 2020 -2300 {}
N 2020 -2300 2020 -2220 {}
N 2080 -2380 2080 -2300 {}
N 2080 -2300 2080 -2220 {}
N 1850 -2300 2020 -2300 {}
N 2080 -2300 2200 -2300 {}
N 2200 -2300 2330 -2300 {}
N 2200 -2480 2200 -2510 {}
N 2200 -2450 2200 -2300 {}
N 2720 -1980 2720 -1900 {}
N 2720 -1900 2720 -1820 {}
N 2780 -1980 2780 -1900 {}
N 2780 -1900 2780 -1820 {}
N 2550 -1900 2720 -1900 {}
N 2780 -1900 2900 -1900 {}
N 2900 -1900 3030 -1900 {}
N 2900 -1720 2900 -1690 {}
N 2900 -1900 2900 -1750 {}
N 2720 -2380 2720 -2300 {}
N 2720 -2300 2720 -2220 {}
N 2780 -2380 2780 -2300 {}
N 2780 -2300 2780 -2220 {}
N 2550 -2300 2720 -2300 {}
N 2780 -2300 2900 -2300 {}
N 2900 -2300 3030 -2300 {}
N 2900 -2480 2900 -2510 {}
N 2900 -2450 2900 -2300 {}
T {ports} -470 -410 0 0 0.4 0.4 {}
T {c3p_s, c3n_s, cgp_s and cgn_s connect} -470 370 0 0 0.2 0.2 {}
T {nothing here: the C3 and Cg top plates} -470 395 0 0 0.2 0.2 {}
T {sit on c1n_s and c1p_s in caps1 and} -470 420 0 0 0.2 0.2 {}
T {share the C1 summing switches} -470 445 0 0 0.2 0.2 {}
T {operating point at tt: hold bench, end of phase 1 / end of phase 2} -470 500 0 0 0.2 0.2 {}
T {in cycles 12 and 13 (signoff sim hold, schematic); no static current} -470 525 0 0 0.2 0.2 {}
L 8 -100 0 2950 0 {dash=4}
T {centre line} 2800 -30 0 0 0.2 0.2 {}
T {input chopper and dac onto C1} -50 -1330 0 0 0.4 0.4 {}
T {C1 summing side and reset} 900 -1330 0 0 0.4 0.4 {}
T {C3 output side} 1700 -600 0 0 0.4 0.4 {}
T {resonator Cg} 2450 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -1160 3 0 {name=Minspn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -1040 1 0 {name=Minspp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -1140 0 1 {name=l1 sig_type=std_logic lab=str}
C {lab_pin.sym} 450 -1180 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 -1060 0 1 {name=l3 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 450 -1020 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -1100 0 0 {name=l5 sig_type=std_logic lab=inp}
T {straight: inp in phase 1} 500 -1175 0 0 0.2 0.2 {}
T {about 3k with C1 (2 ns),} 500 -1153 0 0 0.2 0.2 {}
T {L 0.3u for mid-rail at ss_cold} 500 -1131 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -820 3 0 {name=Mincpn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -700 1 0 {name=Mincpp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -800 0 1 {name=l6 sig_type=std_logic lab=crs}
C {lab_pin.sym} 450 -840 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 -720 0 1 {name=l8 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 450 -680 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -760 0 0 {name=l10 sig_type=std_logic lab=inn}
T {crossed: inn in phase 1} 500 -835 0 0 0.2 0.2 {}
T {about 3k with C1 (2 ns),} 500 -813 0 0 0.2 0.2 {}
T {L 0.3u for mid-rail at ss_cold} 500 -791 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -500 1 0 {name=Mdacpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -520 0 1 {name=l11 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 450 -480 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -480 0 0 {name=l13 sig_type=std_logic lab=refp}
T {pmos alone on refp, 0.33 V} 500 -540 0 0 0.2 0.2 {}
T {overdrive at ss_cold; y high} 500 -518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -300 1 0 {name=Mdacpn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 -320 0 1 {name=l14 sig_type=std_logic lab=dny}
C {lab_pin.sym} 450 -280 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -280 0 0 {name=l16 sig_type=std_logic lab=refn}
T {nmos alone on refn} 500 -340 0 0 0.2 0.2 {}
T {y low} 500 -318 0 0 0.2 0.2 {}
C {lab_pin.sym} 950 -620 0 0 {name=l17 sig_type=std_logic lab=c1p_i}
L 4 964 -650 964 -590 {}
L 4 976 -650 976 -590 {}
T {C1p, 2 Cu (caps1)} 945 -690 0 0 0.2 0.2 {}
T {input plate: 0.60 V (inputs)} 820 -580 0 0 0.2 0.2 {}
T {/ 0.80 V (refp, y high)} 820 -558 0 0 0.2 0.2 {}
C {lab_pin.sym} 990 -620 0 1 {name=l18 sig_type=std_logic lab=c1p_s}
T {C1p, C3n, Cgn top plates:} 1120 -630 0 0 0.2 0.2 {}
T {0.28 V (vsref) / 0.31 V (sum)} 1120 -608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -880 1 0 {name=Mc1ps2 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 -900 0 1 {name=l19 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1250 -860 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 -860 0 1 {name=l21 sig_type=std_logic lab=sum_p}
T {5.3u: the C1, C3 and Cg switches in one,} 1300 -820 0 0 0.2 0.2 {}
T {at 0.3 V, strong; opens first} 1300 -798 0 0 0.2 0.2 {}
T {0.31 V} 1480 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -380 3 0 {name=Mc1ps1 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 -360 0 1 {name=l22 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1250 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 -400 0 1 {name=l24 sig_type=std_logic lab=vsref}
T {5.3u, as the ph2 switch} 1300 -462 0 0 0.2 0.2 {}
T {vsref 0.28 V at the end of phase 1} 1300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -1080 1 0 {name=Mrstp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 -1100 0 1 {name=l25 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1550 -1060 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -1060 0 1 {name=l27 sig_type=std_logic lab=outp}
T {long: its leakage} 1600 -1020 0 0 0.2 0.2 {}
T {integrates on C2} 1600 -998 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -420 3 0 {name=Mc3pon l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -300 1 0 {name=Mc3pop l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 -400 0 1 {name=l28 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2050 -440 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 -320 0 1 {name=l30 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 2050 -280 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -360 0 1 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1770 -360 0 0 {name=l33 sig_type=std_logic lab=c3p_o}
T {4.2 pF: under 3k from 0.3} 2100 -240 0 0 0.2 0.2 {}
T {to 0.7 V at ss_cold} 2100 -218 0 0 0.2 0.2 {}
T {C3p output plate: follows} 1700 -320 0 0 0.2 0.2 {}
T {outp / 0.53 V with c3n_o} 1700 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -380 1 0 {name=Mcgpon l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -400 0 1 {name=l34 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2700 -360 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 -360 0 1 {name=l36 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 2420 -360 0 0 {name=l37 sig_type=std_logic lab=cgp_o}
T {one nmos, L 0.5u: 13 fF settles} 2600 -210 0 0 0.2 0.2 {}
T {within 50 ns up to 0.7 V at ss_cold} 2600 -188 0 0 0.2 0.2 {}
T {Cgp output plate:} 2350 -320 0 0 0.2 0.2 {}
T {0.50 V / 0.54 V} 2350 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1040 3 0 {name=Minsnp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1160 1 0 {name=Minsnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 1060 0 1 {name=l38 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 450 1020 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 1140 0 1 {name=l40 sig_type=std_logic lab=str}
C {lab_pin.sym} 450 1180 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1100 0 0 {name=l42 sig_type=std_logic lab=inn}
T {straight: inn in phase 1} 500 1145 0 0 0.2 0.2 {}
T {about 3k with C1 (2 ns),} 500 1167 0 0 0.2 0.2 {}
T {L 0.3u for mid-rail at ss_cold} 500 1189 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 700 3 0 {name=Mincnp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 820 1 0 {name=Mincnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 720 0 1 {name=l43 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 450 680 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 800 0 1 {name=l45 sig_type=std_logic lab=crs}
C {lab_pin.sym} 450 840 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 760 0 0 {name=l47 sig_type=std_logic lab=inp}
T {crossed: inp in phase 1} 500 805 0 0 0.2 0.2 {}
T {about 3k with C1 (2 ns),} 500 827 0 0 0.2 0.2 {}
T {L 0.3u for mid-rail at ss_cold} 500 849 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 3 0 {name=Mdacnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 520 0 1 {name=l48 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 450 480 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 0 0 {name=l50 sig_type=std_logic lab=refp}
T {pmos alone on refp, 0.33 V} 500 520 0 0 0.2 0.2 {}
T {overdrive at ss_cold; y low} 500 542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 3 0 {name=Mdacnn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 320 0 1 {name=l51 sig_type=std_logic lab=dy}
C {lab_pin.sym} 450 280 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 280 0 0 {name=l53 sig_type=std_logic lab=refn}
T {nmos alone on refn} 500 320 0 0 0.2 0.2 {}
T {y high} 500 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 950 620 0 0 {name=l54 sig_type=std_logic lab=c1n_i}
L 4 964 590 964 650 {}
L 4 976 590 976 650 {}
T {C1n, 2 Cu (caps1)} 945 670 0 0 0.2 0.2 {}
T {input plate: 0.60 V (inputs)} 820 558 0 0 0.2 0.2 {}
T {/ 0.40 V (refn, y high)} 820 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 990 620 0 1 {name=l55 sig_type=std_logic lab=c1n_s}
T {C1n, C3p, Cgp top plates:} 1120 610 0 0 0.2 0.2 {}
T {0.28 V (vsref) / 0.31 V (sum)} 1120 632 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 880 3 0 {name=Mc1ns2 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 900 0 1 {name=l56 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1250 860 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 860 0 1 {name=l58 sig_type=std_logic lab=sum_n}
T {5.3u: the C1, C3 and Cg switches in one,} 1300 798 0 0 0.2 0.2 {}
T {at 0.3 V, strong; opens first} 1300 820 0 0 0.2 0.2 {}
T {0.31 V} 1480 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 380 1 0 {name=Mc1ns1 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 360 0 1 {name=l59 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1250 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 400 0 1 {name=l61 sig_type=std_logic lab=vsref}
T {5.3u, as the ph2 switch} 1300 440 0 0 0.2 0.2 {}
T {vsref 0.28 V at the end of phase 1} 1300 462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1080 3 0 {name=Mrstn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 1100 0 1 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1550 1060 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1060 0 1 {name=l64 sig_type=std_logic lab=outn}
T {long: its leakage} 1600 998 0 0 0.2 0.2 {}
T {integrates on C2} 1600 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 300 3 0 {name=Mc3nop l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 420 1 0 {name=Mc3non l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 320 0 1 {name=l65 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 2050 280 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 400 0 1 {name=l67 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2050 440 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 360 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1770 360 0 0 {name=l70 sig_type=std_logic lab=c3n_o}
T {4.2 pF: under 3k from 0.3} 2100 180 0 0 0.2 0.2 {}
T {to 0.7 V at ss_cold} 2100 202 0 0 0.2 0.2 {}
T {C3n output plate: follows} 1700 298 0 0 0.2 0.2 {}
T {outn / 0.53 V with c3p_o} 1700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 380 3 0 {name=Mcgnon l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 400 0 1 {name=l71 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2700 360 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 360 0 1 {name=l73 sig_type=std_logic lab=outn2}
C {lab_pin.sym} 2420 360 0 0 {name=l74 sig_type=std_logic lab=cgn_o}
T {one nmos, L 0.5u: 13 fF settles} 2600 166 0 0 0.2 0.2 {}
T {within 50 ns up to 0.7 V at ss_cold} 2600 188 0 0 0.2 0.2 {}
T {Cgn output plate:} 2350 298 0 0 0.2 0.2 {}
T {0.50 V / 0.54 V} 2350 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 0 0 0 {name=Mc3sh l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1810 0 0 0 {name=l75 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1850 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {plates meet at the common mode; about 1k,} 1880 40 0 0 0.2 0.2 {}
T {its zero with C3 adds phase margin} 1880 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 0 0 0 {name=Mcgsh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l77 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 2500 0 0 1 {name=l78 sig_type=std_logic lab=vss}
T {13 fF: minimum size} 2530 40 0 0 0.2 0.2 {}
T {decoding, always on} -50 -2820 0 0 0.4 0.4 {}
T {pass gates from the delayed phases: no series stack, so no floating node} -50 -2770 0 0 0.2 0.2 {}
T {at a clock edge; chop, y and y_b are low in power-down, so every pmos gate} -50 -2748 0 0 0.2 0.2 {}
T {of a switch on an input or a reference is high there} -50 -2726 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -2170 0 0 {name=Mchopp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -2070 0 0 {name=Mchopn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -2120 0 0 {name=l79 sig_type=std_logic lab=chop}
C {lab_pin.sym} 100 -2200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -2040 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -2120 0 1 {name=l82 sig_type=std_logic lab=chop_b}
T {chop complement} -50 -1980 0 0 0.2 0.2 {}
T {minimum-length nmos} -50 -1958 0 0 0.2 0.2 {}
T {leaks least at ff_hot} -50 -1936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -1960 3 0 {name=Mstrtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -1840 1 0 {name=Mstrtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 -1940 0 1 {name=l83 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 650 -1980 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 -1860 0 1 {name=l85 sig_type=std_logic lab=chop}
C {lab_pin.sym} 650 -1820 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 -1900 0 0 {name=l87 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 930 -1900 0 1 {name=l88 sig_type=std_logic lab=str}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -1720 0 0 {name=Mstrpd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -1720 0 0 {name=l89 sig_type=std_logic lab=chop}
C {lab_pin.sym} 800 -1690 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -2360 3 0 {name=Mstrbtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -2240 1 0 {name=Mstrbtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 -2340 0 1 {name=l91 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 650 -2380 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 -2260 0 1 {name=l93 sig_type=std_logic lab=chop}
C {lab_pin.sym} 650 -2220 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 -2300 0 0 {name=l95 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 930 -2300 0 1 {name=l96 sig_type=std_logic lab=str_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -2480 0 0 {name=Mstrpu l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -2480 0 0 {name=l97 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 800 -2510 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {str = ph1d while chop is low} 450 -1670 0 0 0.2 0.2 {}
T {1.2 V in phase 1 of even cycles} 450 -1648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -1960 3 0 {name=Mcrstn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -1840 1 0 {name=Mcrstp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1350 -1940 0 1 {name=l99 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1350 -1980 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 -1860 0 1 {name=l101 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 1350 -1820 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 -1900 0 0 {name=l103 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 1630 -1900 0 1 {name=l104 sig_type=std_logic lab=crs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -1720 0 0 {name=Mcrspd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -1720 0 0 {name=l105 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 1500 -1690 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -2360 3 0 {name=Mcrsbtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -2240 1 0 {name=Mcrsbtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1350 -2340 0 1 {name=l107 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1350 -2380 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 -2260 0 1 {name=l109 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 1350 -2220 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 -2300 0 0 {name=l111 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 1630 -2300 0 1 {name=l112 sig_type=std_logic lab=crs_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -2480 0 0 {name=Mcrspu l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -2480 0 0 {name=l113 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1500 -2510 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {crs = ph1d while chop is high} 1150 -1670 0 0 0.2 0.2 {}
T {1.2 V in phase 1 of odd cycles} 1150 -1648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -1960 3 0 {name=Mdytn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -1840 1 0 {name=Mdytp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 -1940 0 1 {name=l115 sig_type=std_logic lab=y}
C {lab_pin.sym} 2050 -1980 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 -1860 0 1 {name=l117 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2050 -1820 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 -1900 0 0 {name=l119 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 2330 -1900 0 1 {name=l120 sig_type=std_logic lab=dy}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -1720 0 0 {name=Mdypd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -1720 0 0 {name=l121 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2200 -1690 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -2360 3 0 {name=Mdybtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -2240 1 0 {name=Mdybtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 -2340 0 1 {name=l123 sig_type=std_logic lab=y}
C {lab_pin.sym} 2050 -2380 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 -2260 0 1 {name=l125 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2050 -2220 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 -2300 0 0 {name=l127 sig_type=std_logic lab=ph2d_b}
C {lab_pin.sym} 2330 -2300 0 1 {name=l128 sig_type=std_logic lab=dy_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -2480 0 0 {name=Mdypu l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -2480 0 0 {name=l129 sig_type=std_logic lab=y}
C {lab_pin.sym} 2200 -2510 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {dy = ph2d while y is high} 1850 -1670 0 0 0.2 0.2 {}
T {1.2 V in phase 2} 1850 -1648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -1960 3 0 {name=Mdnytn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -1840 1 0 {name=Mdnytp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2750 -1940 0 1 {name=l131 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2750 -1980 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2750 -1860 0 1 {name=l133 sig_type=std_logic lab=y}
C {lab_pin.sym} 2750 -1820 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -1900 0 0 {name=l135 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 3030 -1900 0 1 {name=l136 sig_type=std_logic lab=dny}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -1720 0 0 {name=Mdnypd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -1720 0 0 {name=l137 sig_type=std_logic lab=y}
C {lab_pin.sym} 2900 -1690 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -2360 3 0 {name=Mdnybtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -2240 1 0 {name=Mdnybtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2750 -2340 0 1 {name=l139 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2750 -2380 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2750 -2260 0 1 {name=l141 sig_type=std_logic lab=y}
C {lab_pin.sym} 2750 -2220 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -2300 0 0 {name=l143 sig_type=std_logic lab=ph2d_b}
C {lab_pin.sym} 3030 -2300 0 1 {name=l144 sig_type=std_logic lab=dny_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -2480 0 0 {name=Mdnypu l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -2480 0 0 {name=l145 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2900 -2510 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {dny = ph2d while y is low} 2550 -1670 0 0 0.2 0.2 {}
T {0 V (y held high)} 2550 -1648 0 0 0.2 0.2 {}
T {transmission gates 1u/0.13u and 2u/0.3u, each driving one switch gate; 0.5u holds} 500 -1600 0 0 0.2 0.2 {}
