v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 -320 0 0 {name=p99 lab=vdd}
C {iopin.sym} -450 -300 0 0 {name=p100 lab=vss}
C {ipin.sym} -450 -280 0 0 {name=p101 lab=refp}
C {ipin.sym} -450 -260 0 0 {name=p102 lab=refn}
C {ipin.sym} -450 -240 0 0 {name=p103 lab=vsref}
C {ipin.sym} -450 -220 0 0 {name=p104 lab=ph1}
C {ipin.sym} -450 -200 0 0 {name=p105 lab=ph2}
C {ipin.sym} -450 -180 0 0 {name=p106 lab=ph1d}
C {ipin.sym} -450 -160 0 0 {name=p107 lab=ph2d}
C {ipin.sym} -450 -140 0 0 {name=p108 lab=ph1d_b}
C {ipin.sym} -450 -120 0 0 {name=p109 lab=ph2d_b}
C {ipin.sym} -450 -100 0 0 {name=p110 lab=y}
C {ipin.sym} -450 -80 0 0 {name=p111 lab=y_b}
C {ipin.sym} -450 -60 0 0 {name=p112 lab=reset}
C {ipin.sym} -450 -40 0 0 {name=p113 lab=in_p}
C {ipin.sym} -450 -20 0 0 {name=p114 lab=in_n}
C {iopin.sym} -450 0 0 0 {name=p115 lab=cip_o}
C {iopin.sym} -450 20 0 0 {name=p116 lab=cip_s}
C {iopin.sym} -450 40 0 0 {name=p117 lab=cin_o}
C {iopin.sym} -450 60 0 0 {name=p118 lab=cin_s}
C {iopin.sym} -450 80 0 0 {name=p119 lab=cdp_o}
C {iopin.sym} -450 100 0 0 {name=p120 lab=cdp_s}
C {iopin.sym} -450 120 0 0 {name=p121 lab=cdn_o}
C {iopin.sym} -450 140 0 0 {name=p122 lab=cdn_s}
C {iopin.sym} -450 160 0 0 {name=p123 lab=sum_p}
C {iopin.sym} -450 180 0 0 {name=p124 lab=sum_n}
C {iopin.sym} -450 200 0 0 {name=p125 lab=outp}
C {iopin.sym} -450 220 0 0 {name=p126 lab=outn}
C {iopin.sym} -450 240 0 0 {name=p127 lab=c3p_o}
C {iopin.sym} -450 260 0 0 {name=p128 lab=c3p_s}
C {iopin.sym} -450 280 0 0 {name=p129 lab=c3n_o}
C {iopin.sym} -450 300 0 0 {name=p130 lab=c3n_s}
N 420 -1080 420 -1000 {}
N 420 -1000 420 -920 {}
N 480 -1080 480 -1000 {}
N 480 -1000 480 -920 {}
N 100 -1000 420 -1000 {}
N 480 -1000 700 -1000 {}
N 700 -1000 700 -30 {}
N 700 -1000 850 -1000 {}
N 850 -520 970 -520 {}
N 1030 -520 1150 -520 {}
N 850 -320 970 -320 {}
N 1030 -320 1150 -320 {}
N 1150 -520 1150 -420 {}
N 1150 -420 1150 -320 {}
N 1150 -320 1150 -30 {}
N 1150 -420 1220 -420 {}
N 890 -1000 1400 -1000 {}
N 1260 -420 1400 -420 {}
N 1400 -1120 1400 -1000 {}
N 1400 -1000 1400 -420 {}
N 1400 -420 1400 -220 {}
N 1400 -1120 1520 -1120 {}
N 1580 -1120 1700 -1120 {}
N 1700 -1120 1850 -1120 {}
N 1400 -220 1520 -220 {}
N 1580 -220 1700 -220 {}
N 1700 -1120 1700 -1300 {}
N 1700 -1300 1820 -1300 {}
N 1880 -1300 2000 -1300 {}
N 2220 -440 2220 -360 {}
N 2220 -360 2220 -280 {}
N 2280 -440 2280 -360 {}
N 2280 -360 2280 -280 {}
N 2280 -360 2400 -360 {}
N 2400 -360 2550 -360 {}
N 2400 -360 2400 -30 {}
N 2220 -360 2050 -360 {}
N 2050 -360 2050 -30 {}
N 2050 -360 1970 -360 {}
N 420 920 420 1000 {}
N 420 1000 420 1080 {}
N 480 920 480 1000 {}
N 480 1000 480 1080 {}
N 100 1000 420 1000 {}
N 480 1000 700 1000 {}
N 700 1000 700 30 {}
N 700 1000 850 1000 {}
N 850 520 970 520 {}
N 1030 520 1150 520 {}
N 850 320 970 320 {}
N 1030 320 1150 320 {}
N 1150 520 1150 420 {}
N 1150 420 1150 320 {}
N 1150 320 1150 30 {}
N 1150 420 1220 420 {}
N 890 1000 1400 1000 {}
N 1260 420 1400 420 {}
N 1400 1120 1400 1000 {}
N 1400 1000 1400 420 {}
N 1400 420 1400 220 {}
N 1400 1120 1520 1120 {}
N 1580 1120 1700 1120 {}
N 1700 1120 1850 1120 {}
N 1400 220 1520 220 {}
N 1580 220 1700 220 {}
N 1700 1120 1700 1300 {}
N 1700 1300 1820 1300 {}
N 1880 1300 2000 1300 {}
N 2220 280 2220 360 {}
N 2220 360 2220 440 {}
N 2280 280 2280 360 {}
N 2280 360 2280 440 {}
N 2280 360 2400 360 {}
N 2400 360 2550 360 {}
N 2400 360 2400 30 {}
N 2220 360 2050 360 {}
N 2050 360 2050 30 {}
N 2050 360 1970 360 {}
N 270 -1880 270 -1800 {}
N 270 -1800 270 -1720 {}
N 330 -1880 330 -1800 {}
N 330 -1800 330 -1720 {}
N 100 -1800 270 -1800 {}
N 330 -1800 450 -1800 {}
N 450 -1800 580 -1800 {}
N 450 -1620 450 -1590 {}
N 450 -1800 450 -1650 {}
N 270 -2280 270 -2200 {}
N 270 -2200 270 -2120 {}
N 330 -2280 330 -2200 {}
N 330 -2200 330 -2120 {}
N 100 -2200 270 -2200 {}
N 330 -2200 450 -2200 {}
N 450 -2200 580 -2200 {}
N 450 -2380 450 -2410 {}
N 450 -2350 450 -2200 {}
N 970 -1880 970 -1800 {}
N 970 -1800 970 -1720 {}
N 1030 -1880 1030 -1800 {}
N 1030 -1800 1030 -1720 {}
N 800 -1800 970 -1800 {}
N 1030 -1800 1150 -1800 {}
N 1150 -1800 1280 -1800 {}
N 1150 -1620 1150 -1590 {}
N 1150 -1800 1150 -1650 {}
N 970 -2280 970 -2200 {}
N 970 -2200 970 -2120 {}
N 1030 -2280 1030 -2200 {}
N 1030 -2200 1030 -2120 {}
N 800 -2200 970 -2200 {}
N 1030 -2200 1150 -2200 {}
N 1150 -2200 1280 -2200 {}
N 1150 -2380 1150 -2410 {}
N 1150 -2350 1150 -2200 {}
T {ports} -470 -380 0 0 0.4 0.4 {}
T {cdp_s, cdn_s, c3p_s and c3n_s connect} -470 340 0 0 0.2 0.2 {}
T {nothing here: the dac and C3 top plates} -470 362 0 0 0.2 0.2 {}
T {sit on cip_s and cin_s in caps2 and} -470 384 0 0 0.2 0.2 {}
T {share the input summing switches} -470 406 0 0 0.2 0.2 {}
T {operating point at tt: hold2 bench, end of phase 1 / end of phase 2} -470 460 0 0 0.2 0.2 {}
T {in cycles 20 and 21 (signoff sim hold2, schematic); no static current} -470 482 0 0 0.2 0.2 {}
L 8 -100 0 2700 0 {dash=4}
T {centre line} 2550 -30 0 0 0.2 0.2 {}
T {input sampling and dac} -50 -1250 0 0 0.4 0.4 {}
T {summing side and reset} 1250 -1250 0 0 0.4 0.4 {}
T {C3 output side} 1900 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -1060 3 0 {name=Mipn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -940 1 0 {name=Mipp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -1040 0 1 {name=l1 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 450 -1080 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 -960 0 1 {name=l3 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 450 -920 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -1000 0 0 {name=l5 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 850 -1000 0 0 {name=l6 sig_type=std_logic lab=cip_o}
L 4 864 -1030 864 -970 {}
L 4 876 -1030 876 -970 {}
T {Cip, 3 Cu2 (caps2)} 840 -1070 0 0 0.2 0.2 {}
T {150 fF} 500 -1075 0 0 0.2 0.2 {}
T {L 0.13u: the stage-1 output} 500 -1053 0 0 0.2 0.2 {}
T {stays within 0.3 to 0.7 V} 500 -1031 0 0 0.2 0.2 {}
T {plate: 0.50 V (v1p)} 720 -960 0 0 0.2 0.2 {}
T {/ 0.50 V, shorted} 720 -938 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -540 1 0 {name=Mdpp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -560 0 1 {name=l7 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 1000 -520 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -520 0 0 {name=l9 sig_type=std_logic lab=refp}
T {y low} 1060 -608 0 0 0.2 0.2 {}
T {pmos alone on refp} 1060 -586 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 1 0 {name=Mdpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -360 0 1 {name=l10 sig_type=std_logic lab=dy}
C {lab_pin.sym} 1000 -320 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 -320 0 0 {name=l12 sig_type=std_logic lab=refn}
T {y high} 1060 -408 0 0 0.2 0.2 {}
T {nmos alone on refn} 1060 -386 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -420 0 0 {name=l13 sig_type=std_logic lab=cdp_o}
L 4 1234 -450 1234 -390 {}
L 4 1246 -450 1246 -390 {}
T {Cdp, 2 Cu2} 1200 -490 0 0 0.2 0.2 {}
T {plate: 0.64 V, shorted} 1170 -310 0 0 0.2 0.2 {}
T {/ 0.40 V (refn, y high)} 1170 -288 0 0 0.2 0.2 {}
C {lab_pin.sym} 890 -1000 0 1 {name=l14 sig_type=std_logic lab=cip_s}
T {Cip, Cdp, C3n and Ccmp top} 1420 -970 0 0 0.2 0.2 {}
T {plates: 0.33 V (vsref) / 0.31 V (sum)} 1420 -948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -1140 1 0 {name=Mips2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 -1160 0 1 {name=l15 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1550 -1120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 -1120 0 1 {name=l17 sig_type=std_logic lab=sum_p}
T {0.30 V / 0.31 V} 1720 -1150 0 0 0.2 0.2 {}
T {2u: the input, dac and C3 switches} 1600 -1080 0 0 0.2 0.2 {}
T {in one; opens first} 1600 -1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 3 0 {name=Mips1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 -180 0 1 {name=l18 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1550 -220 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -220 0 1 {name=l20 sig_type=std_logic lab=vsref}
T {2u, as the ph2 switch} 1560 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -1320 1 0 {name=Mrstp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1850 -1340 0 1 {name=l21 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1850 -1300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -1300 0 1 {name=l23 sig_type=std_logic lab=vsref}
T {holds the summing node at vsref} 1900 -1260 0 0 0.2 0.2 {}
T {while reset is high; long, low leakage} 1900 -1238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -420 3 0 {name=Mc3pon l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -300 1 0 {name=Mc3pop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2250 -400 0 1 {name=l24 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2250 -440 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 -320 0 1 {name=l26 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 2250 -280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -360 0 1 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1970 -360 0 0 {name=l29 sig_type=std_logic lab=c3p_o}
T {600 fF} 2300 -240 0 0 0.2 0.2 {}
T {C3p output plate: follows} 1900 -320 0 0 0.2 0.2 {}
T {outp / 0.49 V, shorted} 1900 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 940 3 0 {name=Minp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1060 1 0 {name=Minn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 960 0 1 {name=l30 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 450 920 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 1040 0 1 {name=l32 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 450 1080 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1000 0 0 {name=l34 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 850 1000 0 0 {name=l35 sig_type=std_logic lab=cin_o}
L 4 864 970 864 1030 {}
L 4 876 970 876 1030 {}
T {Cin, 3 Cu2 (caps2)} 840 1050 0 0 0.2 0.2 {}
T {150 fF} 500 1045 0 0 0.2 0.2 {}
T {L 0.13u: the stage-1 output} 500 1067 0 0 0.2 0.2 {}
T {stays within 0.3 to 0.7 V} 500 1089 0 0 0.2 0.2 {}
T {plate: 0.50 V (v1n)} 720 938 0 0 0.2 0.2 {}
T {/ 0.50 V, shorted} 720 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 3 0 {name=Mdnp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 560 0 1 {name=l36 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 1000 520 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 520 0 0 {name=l38 sig_type=std_logic lab=refp}
T {y high} 1060 570 0 0 0.2 0.2 {}
T {pmos alone on refp} 1060 592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 340 3 0 {name=Mdnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 360 0 1 {name=l39 sig_type=std_logic lab=dny}
C {lab_pin.sym} 1000 320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 320 0 0 {name=l41 sig_type=std_logic lab=refn}
T {y low} 1060 370 0 0 0.2 0.2 {}
T {nmos alone on refn} 1060 392 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 420 0 0 {name=l42 sig_type=std_logic lab=cdn_o}
L 4 1234 390 1234 450 {}
L 4 1246 390 1246 450 {}
T {Cdn, 2 Cu2} 1200 470 0 0 0.2 0.2 {}
T {plate: 0.64 V, shorted} 1170 288 0 0 0.2 0.2 {}
T {/ 0.80 V (refp, y high)} 1170 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 890 1000 0 1 {name=l43 sig_type=std_logic lab=cin_s}
T {Cin, Cdn, C3p and Ccmn top} 1420 948 0 0 0.2 0.2 {}
T {plates: 0.33 V (vsref) / 0.31 V (sum)} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1140 3 0 {name=Mins2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 1160 0 1 {name=l44 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1550 1120 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 1120 0 1 {name=l46 sig_type=std_logic lab=sum_n}
T {0.30 V / 0.31 V} 1720 1130 0 0 0.2 0.2 {}
T {2u: the input, dac and C3 switches} 1600 1058 0 0 0.2 0.2 {}
T {in one; opens first} 1600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 1 0 {name=Mins1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 180 0 1 {name=l47 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1550 220 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l49 sig_type=std_logic lab=vsref}
T {2u, as the ph2 switch} 1560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1320 3 0 {name=Mrstn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1850 1340 0 1 {name=l50 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1850 1300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1300 0 1 {name=l52 sig_type=std_logic lab=vsref}
T {holds the summing node at vsref} 1900 1238 0 0 0.2 0.2 {}
T {while reset is high; long, low leakage} 1900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 300 3 0 {name=Mc3nop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 420 1 0 {name=Mc3non l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2250 320 0 1 {name=l53 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 2250 280 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 400 0 1 {name=l55 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2250 440 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2550 360 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1970 360 0 0 {name=l58 sig_type=std_logic lab=c3n_o}
T {600 fF} 2300 180 0 0 0.2 0.2 {}
T {C3n output plate: follows} 1900 298 0 0 0.2 0.2 {}
T {outn / 0.49 V, shorted} 1900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=Mish l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l59 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 700 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {plates meet at} 730 40 0 0 0.2 0.2 {}
T {the common mode} 730 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 0 0 0 {name=Mdsh l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 0 0 0 {name=l61 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 1150 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {refp and refn plates} 1180 40 0 0 0.2 0.2 {}
T {meet at 0.6 V} 1180 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 0 0 0 {name=Mc3sh l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2010 0 0 0 {name=l63 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 2050 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {C3 plates meet} 2080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=Mrsto l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 0 0 0 {name=l65 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2400 0 0 1 {name=l66 sig_type=std_logic lab=vss}
T {outputs shorted} 2430 40 0 0 0.2 0.2 {}
T {while reset is high} 2430 62 0 0 0.2 0.2 {}
T {dac decoding, always on} -50 -2650 0 0 0.4 0.4 {}
T {pass gates from ph2d and ph2d_b: no series stack; y and y_b are low} -50 -2600 0 0 0.2 0.2 {}
T {in power-down, so the pmos gates on refp are high there} -50 -2578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1860 3 0 {name=Mdytn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1740 1 0 {name=Mdytp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -1840 0 1 {name=l67 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 -1880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -1760 0 1 {name=l69 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 300 -1720 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -1800 0 0 {name=l71 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 580 -1800 0 1 {name=l72 sig_type=std_logic lab=dy}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -1620 0 0 {name=Mdypd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 -1620 0 0 {name=l73 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 450 -1590 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2260 3 0 {name=Mdybtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2140 1 0 {name=Mdybtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -2240 0 1 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 -2280 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -2160 0 1 {name=l77 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 300 -2120 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -2200 0 0 {name=l79 sig_type=std_logic lab=ph2d_b}
C {lab_pin.sym} 580 -2200 0 1 {name=l80 sig_type=std_logic lab=dy_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -2380 0 0 {name=Mdypu l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 410 -2380 0 0 {name=l81 sig_type=std_logic lab=y}
C {lab_pin.sym} 450 -2410 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {dy = ph2d while y is high} 100 -1570 0 0 0.2 0.2 {}
T {1.2 V in phase 2 (y high)} 100 -1548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1860 3 0 {name=Mdnytn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1740 1 0 {name=Mdnytp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -1840 0 1 {name=l83 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1000 -1880 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -1760 0 1 {name=l85 sig_type=std_logic lab=y}
C {lab_pin.sym} 1000 -1720 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -1800 0 0 {name=l87 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1280 -1800 0 1 {name=l88 sig_type=std_logic lab=dny}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 -1620 0 0 {name=Mdnypd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 -1620 0 0 {name=l89 sig_type=std_logic lab=y}
C {lab_pin.sym} 1150 -1590 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -2260 3 0 {name=Mdnybtn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -2140 1 0 {name=Mdnybtp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -2240 0 1 {name=l91 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1000 -2280 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -2160 0 1 {name=l93 sig_type=std_logic lab=y}
C {lab_pin.sym} 1000 -2120 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -2200 0 0 {name=l95 sig_type=std_logic lab=ph2d_b}
C {lab_pin.sym} 1280 -2200 0 1 {name=l96 sig_type=std_logic lab=dny_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 -2380 0 0 {name=Mdnypu l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1110 -2380 0 0 {name=l97 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1150 -2410 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {dny = ph2d while y is low} 800 -1570 0 0 0.2 0.2 {}
T {0 V (y high)} 800 -1548 0 0 0.2 0.2 {}
T {transmission gates 1u/0.13u and 2u/0.3u, each driving one switch gate; 0.5u holds} 100 -1500 0 0 0.2 0.2 {}
