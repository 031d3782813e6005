v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 140 0 0 {name=p2 lab=vdd_sw}
C {iopin.sym} -500 180 0 0 {name=p3 lab=vss}
C {ipin.sym} -500 220 0 0 {name=p4 lab=clk}
C {ipin.sym} -500 260 0 0 {name=p5 lab=pd}
C {opin.sym} -500 300 0 0 {name=p6 lab=ph1}
C {opin.sym} -500 340 0 0 {name=p7 lab=ph2}
C {opin.sym} -500 380 0 0 {name=p8 lab=ph1d}
C {opin.sym} -500 420 0 0 {name=p9 lab=ph2d}
C {opin.sym} -500 460 0 0 {name=p10 lab=ph1d_b}
C {opin.sym} -500 500 0 0 {name=p11 lab=ph2d_b}
C {opin.sym} -500 540 0 0 {name=p12 lab=latch}
C {opin.sym} -500 580 0 0 {name=p13 lab=chop}
C {ipin.sym} -500 620 0 0 {name=p14 lab=reset}
T {phase 1} 200 -20 0 0 0.4 0.4 {}
T {clockgen_phases at tt: ph1 follows clk high once ph2d_b is high; ph1d rises 4.6 ns after ph1 and falls 13.3 ns after it;} 200 20 0 0 0.2 0.2 {}
T {ph2 rises 0.42 ns after ph1d_b. 1.50 uA from vdd_sw and 1.46 uA from vdd for the whole cell at 1 MHz.} 200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MP1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 1 {name=MP1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 290 320 340 {}
N 320 340 320 370 {}
N 480 290 480 340 {}
N 480 340 320 340 {}
N 320 430 320 490 {}
N 320 550 320 660 {}
N 320 230 320 160 {}
N 480 230 480 160 {}
N 320 260 390 260 {}
C {lab_pin.sym} 390 260 0 1 {name=l1 sig_type=std_logic lab=vdd_sw}
N 480 260 440 260 {}
N 440 260 440 160 {}
N 320 400 390 400 {}
C {lab_pin.sym} 390 400 0 1 {name=l2 sig_type=std_logic lab=vss}
N 320 520 390 520 {}
C {lab_pin.sym} 390 520 0 1 {name=l3 sig_type=std_logic lab=vss}
N 280 260 260 260 {}
N 260 260 260 400 {}
N 260 400 280 400 {}
N 260 320 200 320 {}
C {lab_pin.sym} 200 320 0 0 {name=l4 sig_type=std_logic lab=clk}
N 520 260 560 260 {}
C {lab_pin.sym} 560 260 0 1 {name=l5 sig_type=std_logic lab=ph2d_b}
N 280 520 240 520 {}
C {lab_pin.sym} 240 520 0 0 {name=l6 sig_type=std_logic lab=ph2d_b}
T {gate clk} 580 380 0 0 0.2 0.2 {}
T {waits for ph2d_b high} 580 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=MPPH1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MNPH1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 290 1020 340 {}
N 1020 340 1020 350 {}
N 980 260 960 260 {}
N 960 260 960 340 {}
N 960 340 960 380 {}
N 960 380 980 380 {}
N 1020 230 1020 160 {}
N 1020 410 1020 660 {}
N 1020 260 1100 260 {}
N 1100 260 1100 160 {}
N 1020 380 1100 380 {}
N 1100 380 1100 660 {}
T {150 fF of switch gates} 1120 240 0 0 0.2 0.2 {}
T {150 fF of switch gates} 1120 360 0 0 0.2 0.2 {}
N 480 340 960 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MPD1 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MND1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MND1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 290 1620 340 {}
N 1620 340 1620 370 {}
N 1620 430 1620 490 {}
N 1620 230 1620 100 {}
N 1620 260 1700 260 {}
N 1700 260 1700 100 {}
N 1620 550 1620 660 {}
N 1620 400 1690 400 {}
C {lab_pin.sym} 1690 400 0 1 {name=l7 sig_type=std_logic lab=vss}
N 1620 520 1690 520 {}
C {lab_pin.sym} 1690 520 0 1 {name=l8 sig_type=std_logic lab=vss}
N 1580 260 1560 260 {}
N 1560 260 1560 340 {}
N 1560 340 1560 400 {}
N 1560 400 1580 400 {}
N 1560 400 1560 520 {}
N 1560 520 1580 520 {}
N 1020 340 1220 340 {}
N 1220 340 1560 340 {}
N 1220 340 1220 540 {}
C {lab_pin.sym} 1220 540 0 1 {name=l9 sig_type=std_logic lab=ph1}
T {slow charge sets the falling gap} 1720 240 0 0 0.2 0.2 {}
T {stacked pair, sets the rising gap} 1720 380 0 0 0.2 0.2 {}
T {stack and minimum length cut leakage} 1720 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 340 0 0 {name=MCD1P l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 340 2080 340 {}
N 2120 310 2120 100 {}
N 2120 370 2180 370 {}
N 2180 370 2180 340 {}
N 2180 340 2180 280 {}
N 2120 340 2180 340 {}
N 2180 280 2120 280 {}
T {0.55 pF of gate below 0.8 V, a 3 ns gap at ff_hot;} 2220 320 0 0 0.2 0.2 {}
T {no voltage across it in power-down;} 2220 340 0 0 0.2 0.2 {}
T {a MIM cap here stalled the time steps} 2220 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 260 0 0 {name=MPPH1D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 380 0 0 {name=MNPH1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 290 3020 340 {}
N 3020 340 3020 350 {}
N 2980 260 2960 260 {}
N 2960 260 2960 340 {}
N 2960 340 2960 380 {}
N 2960 380 2980 380 {}
N 3020 230 3020 160 {}
N 3020 410 3020 660 {}
N 3020 260 3100 260 {}
N 3100 260 3100 160 {}
N 3020 380 3100 380 {}
N 3100 380 3100 660 {}
T {250 fF of switch gates} 3120 240 0 0 0.2 0.2 {}
T {also holds ph1d low in power-down} 3120 360 0 0 0.2 0.2 {}
N 1620 340 1800 340 {}
N 1800 340 1800 460 {}
N 1800 460 2900 460 {}
N 2900 460 2900 340 {}
N 2900 340 2960 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 260 0 0 {name=MPPH1DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 380 0 0 {name=MNPH1DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 290 3620 340 {}
N 3620 340 3620 350 {}
N 3580 260 3560 260 {}
N 3560 260 3560 340 {}
N 3560 340 3560 380 {}
N 3560 380 3580 380 {}
N 3620 230 3620 100 {}
N 3620 410 3620 660 {}
N 3620 260 3700 260 {}
N 3700 260 3700 100 {}
N 3620 380 3700 380 {}
N 3700 380 3700 660 {}
T {always on, 250 fF} 3720 240 0 0 0.2 0.2 {}
T {always on, minimum length for leakage} 3720 360 0 0 0.2 0.2 {}
N 3020 340 3560 340 {}
N 3220 340 3220 540 {}
C {lab_pin.sym} 3220 540 0 1 {name=l10 sig_type=std_logic lab=ph1d}
N 3620 340 3820 340 {}
C {lab_pin.sym} 3820 340 0 1 {name=l11 sig_type=std_logic lab=ph1d_b}
N 320 160 440 160 {}
N 440 160 480 160 {}
N 480 160 1020 160 {}
N 1020 160 1100 160 {}
N 1100 160 3020 160 {}
N 3020 160 3100 160 {}
C {lab_pin.sym} 320 160 0 0 {name=l12 sig_type=std_logic lab=vdd_sw}
N 1620 100 1700 100 {}
N 1700 100 2120 100 {}
N 2120 100 3620 100 {}
N 3620 100 3700 100 {}
C {lab_pin.sym} 1620 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 320 660 1020 660 {}
N 1020 660 1100 660 {}
N 1100 660 1620 660 {}
N 1620 660 3020 660 {}
N 3020 660 3100 660 {}
N 3100 660 3620 660 {}
N 3620 660 3700 660 {}
C {lab_pin.sym} 320 660 0 0 {name=l14 sig_type=std_logic lab=vss}
T {phase 2} 200 780 0 0 0.4 0.4 {}
T {The same chain on the complement of clk, waiting for ph1d_b, so the phases never overlap.} 200 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=MP2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1060 0 1 {name=MP2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1090 320 1140 {}
N 320 1140 320 1170 {}
N 480 1090 480 1140 {}
N 480 1140 320 1140 {}
N 320 1230 320 1290 {}
N 320 1350 320 1460 {}
N 320 1030 320 960 {}
N 480 1030 480 960 {}
N 320 1060 390 1060 {}
C {lab_pin.sym} 390 1060 0 1 {name=l15 sig_type=std_logic lab=vdd_sw}
N 480 1060 440 1060 {}
N 440 1060 440 960 {}
N 320 1200 390 1200 {}
C {lab_pin.sym} 390 1200 0 1 {name=l16 sig_type=std_logic lab=vss}
N 320 1320 390 1320 {}
C {lab_pin.sym} 390 1320 0 1 {name=l17 sig_type=std_logic lab=vss}
N 280 1060 260 1060 {}
N 260 1060 260 1200 {}
N 260 1200 280 1200 {}
N 260 1120 200 1120 {}
C {lab_pin.sym} 200 1120 0 0 {name=l18 sig_type=std_logic lab=clk_b}
N 520 1060 560 1060 {}
C {lab_pin.sym} 560 1060 0 1 {name=l19 sig_type=std_logic lab=ph1d_b}
N 280 1320 240 1320 {}
C {lab_pin.sym} 240 1320 0 0 {name=l20 sig_type=std_logic lab=ph1d_b}
T {gate clk_b} 580 1180 0 0 0.2 0.2 {}
T {waits for ph1d_b high} 580 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1060 0 0 {name=MPPH2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1180 0 0 {name=MNPH2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1090 1020 1140 {}
N 1020 1140 1020 1150 {}
N 980 1060 960 1060 {}
N 960 1060 960 1140 {}
N 960 1140 960 1180 {}
N 960 1180 980 1180 {}
N 1020 1030 1020 960 {}
N 1020 1210 1020 1460 {}
N 1020 1060 1100 1060 {}
N 1100 1060 1100 960 {}
N 1020 1180 1100 1180 {}
N 1100 1180 1100 1460 {}
T {150 fF of switch gates} 1120 1040 0 0 0.2 0.2 {}
T {150 fF of switch gates} 1120 1160 0 0 0.2 0.2 {}
N 480 1140 960 1140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1060 0 0 {name=MPD2 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MND2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=MND2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1090 1620 1140 {}
N 1620 1140 1620 1170 {}
N 1620 1230 1620 1290 {}
N 1620 1030 1620 900 {}
N 1620 1060 1700 1060 {}
N 1700 1060 1700 900 {}
N 1620 1350 1620 1460 {}
N 1620 1200 1690 1200 {}
C {lab_pin.sym} 1690 1200 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1620 1320 1690 1320 {}
C {lab_pin.sym} 1690 1320 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1580 1060 1560 1060 {}
N 1560 1060 1560 1140 {}
N 1560 1140 1560 1200 {}
N 1560 1200 1580 1200 {}
N 1560 1200 1560 1320 {}
N 1560 1320 1580 1320 {}
N 1020 1140 1220 1140 {}
N 1220 1140 1560 1140 {}
N 1220 1140 1220 1340 {}
C {lab_pin.sym} 1220 1340 0 1 {name=l23 sig_type=std_logic lab=ph2}
T {slow charge sets the falling gap} 1720 1040 0 0 0.2 0.2 {}
T {stacked pair, sets the rising gap} 1720 1180 0 0 0.2 0.2 {}
T {stack and minimum length cut leakage} 1720 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1140 0 0 {name=MCD2P l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1140 2080 1140 {}
N 2120 1110 2120 900 {}
N 2120 1170 2180 1170 {}
N 2180 1170 2180 1140 {}
N 2180 1140 2180 1080 {}
N 2120 1140 2180 1140 {}
N 2180 1080 2120 1080 {}
T {0.55 pF of gate below 0.8 V, a 3 ns gap at ff_hot;} 2220 1120 0 0 0.2 0.2 {}
T {no voltage across it in power-down;} 2220 1140 0 0 0.2 0.2 {}
T {a MIM cap here stalled the time steps} 2220 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1060 0 0 {name=MPPH2D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1180 0 0 {name=MNPH2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 1090 3020 1140 {}
N 3020 1140 3020 1150 {}
N 2980 1060 2960 1060 {}
N 2960 1060 2960 1140 {}
N 2960 1140 2960 1180 {}
N 2960 1180 2980 1180 {}
N 3020 1030 3020 960 {}
N 3020 1210 3020 1460 {}
N 3020 1060 3100 1060 {}
N 3100 1060 3100 960 {}
N 3020 1180 3100 1180 {}
N 3100 1180 3100 1460 {}
T {250 fF of switch gates} 3120 1040 0 0 0.2 0.2 {}
T {also holds ph2d low in power-down} 3120 1160 0 0 0.2 0.2 {}
N 1620 1140 1800 1140 {}
N 1800 1140 1800 1260 {}
N 1800 1260 2900 1260 {}
N 2900 1260 2900 1140 {}
N 2900 1140 2960 1140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1060 0 0 {name=MPPH2DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1180 0 0 {name=MNPH2DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 1090 3620 1140 {}
N 3620 1140 3620 1150 {}
N 3580 1060 3560 1060 {}
N 3560 1060 3560 1140 {}
N 3560 1140 3560 1180 {}
N 3560 1180 3580 1180 {}
N 3620 1030 3620 900 {}
N 3620 1210 3620 1460 {}
N 3620 1060 3700 1060 {}
N 3700 1060 3700 900 {}
N 3620 1180 3700 1180 {}
N 3700 1180 3700 1460 {}
T {always on, 250 fF} 3720 1040 0 0 0.2 0.2 {}
T {always on, minimum length for leakage} 3720 1160 0 0 0.2 0.2 {}
N 3020 1140 3560 1140 {}
N 3220 1140 3220 1340 {}
C {lab_pin.sym} 3220 1340 0 1 {name=l24 sig_type=std_logic lab=ph2d}
N 3620 1140 3820 1140 {}
C {lab_pin.sym} 3820 1140 0 1 {name=l25 sig_type=std_logic lab=ph2d_b}
N 320 960 440 960 {}
N 440 960 480 960 {}
N 480 960 1020 960 {}
N 1020 960 1100 960 {}
N 1100 960 3020 960 {}
N 3020 960 3100 960 {}
C {lab_pin.sym} 320 960 0 0 {name=l26 sig_type=std_logic lab=vdd_sw}
N 1620 900 1700 900 {}
N 1700 900 2120 900 {}
N 2120 900 3620 900 {}
N 3620 900 3700 900 {}
C {lab_pin.sym} 1620 900 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 320 1460 1020 1460 {}
N 1020 1460 1100 1460 {}
N 1100 1460 1620 1460 {}
N 1620 1460 3020 1460 {}
N 3020 1460 3100 1460 {}
N 3100 1460 3620 1460 {}
N 3620 1460 3700 1460 {}
C {lab_pin.sym} 320 1460 0 0 {name=l28 sig_type=std_logic lab=vss}
T {clk complement and comparator clock} 200 1620 0 0 0.4 0.4 {}
T {latch is the nor of clk, ph1 and reset: it rises once ph1 has fallen (clockgen_phases at tt: 0.19 ns later), falls with clk,} 200 1660 0 0 0.2 0.2 {}
T {and stays low while reset is high, so the strongarm latch is never handed the tie of both stages at reset.} 200 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MPCKB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2020 0 0 {name=MNCKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1930 320 1960 {}
N 320 1960 320 1990 {}
N 280 1900 260 1900 {}
N 260 1900 260 1960 {}
N 260 1960 260 2020 {}
N 260 2020 280 2020 {}
N 320 1870 320 1800 {}
N 320 2050 320 2620 {}
N 320 1900 400 1900 {}
N 400 1900 400 1800 {}
N 320 2020 400 2020 {}
N 400 2020 400 2620 {}
T {clk_b for the phase 2 nand} 420 1880 0 0 0.2 0.2 {}
T {light load} 420 2000 0 0 0.2 0.2 {}
N 260 1960 200 1960 {}
C {lab_pin.sym} 200 1960 0 0 {name=l29 sig_type=std_logic lab=clk}
N 320 1960 480 1960 {}
C {lab_pin.sym} 480 1960 0 1 {name=l30 sig_type=std_logic lab=clk_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=MPLR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2010 0 0 {name=MPLA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2120 0 0 {name=MPLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=MNLA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2300 0 0 {name=MNLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2300 0 0 {name=MNLR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1870 1020 1800 {}
N 1020 1930 1020 1980 {}
N 1020 2040 1020 2090 {}
N 1020 2150 1020 2210 {}
N 1020 2210 1020 2270 {}
N 1020 2210 1260 2210 {}
N 1260 2210 1260 2270 {}
N 1260 2210 1500 2210 {}
N 1500 2210 1500 2270 {}
N 1500 2210 1700 2210 {}
C {lab_pin.sym} 1700 2210 0 1 {name=l31 sig_type=std_logic lab=latch}
N 1020 2330 1020 2620 {}
N 1020 2300 1090 2300 {}
C {lab_pin.sym} 1090 2300 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1260 2330 1260 2620 {}
N 1260 2300 1330 2300 {}
C {lab_pin.sym} 1330 2300 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1500 2330 1500 2620 {}
N 1500 2300 1570 2300 {}
C {lab_pin.sym} 1570 2300 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1020 1900 1090 1900 {}
C {lab_pin.sym} 1090 1900 0 1 {name=l35 sig_type=std_logic lab=vdd_sw}
N 1020 2010 1090 2010 {}
C {lab_pin.sym} 1090 2010 0 1 {name=l36 sig_type=std_logic lab=vdd_sw}
N 1020 2120 1090 2120 {}
C {lab_pin.sym} 1090 2120 0 1 {name=l37 sig_type=std_logic lab=vdd_sw}
N 980 1900 940 1900 {}
C {lab_pin.sym} 940 1900 0 0 {name=l38 sig_type=std_logic lab=reset}
N 980 2010 940 2010 {}
C {lab_pin.sym} 940 2010 0 0 {name=l39 sig_type=std_logic lab=clk}
N 980 2120 940 2120 {}
C {lab_pin.sym} 940 2120 0 0 {name=l40 sig_type=std_logic lab=ph1}
N 980 2300 940 2300 {}
C {lab_pin.sym} 940 2300 0 0 {name=l41 sig_type=std_logic lab=clk}
N 1220 2300 1180 2300 {}
C {lab_pin.sym} 1180 2300 0 0 {name=l42 sig_type=std_logic lab=ph1}
N 1460 2300 1420 2300 {}
C {lab_pin.sym} 1420 2300 0 0 {name=l43 sig_type=std_logic lab=reset}
T {series PMOS 6x} 1120 1880 0 0 0.2 0.2 {}
T {falls with clk} 1120 1990 0 0 0.2 0.2 {}
T {rises after ph1 falls} 1120 2100 0 0 0.2 0.2 {}
T {falls with clk} 940 2352 0 0 0.2 0.2 {}
T {light load, 15 fF} 1180 2352 0 0 0.2 0.2 {}
T {holds latch low in reset and power-down} 1420 2352 0 0 0.2 0.2 {}
N 320 1800 400 1800 {}
N 400 1800 1020 1800 {}
C {lab_pin.sym} 320 1800 0 0 {name=l44 sig_type=std_logic lab=vdd_sw}
N 320 2620 400 2620 {}
N 400 2620 1020 2620 {}
N 1020 2620 1260 2620 {}
N 1260 2620 1500 2620 {}
C {lab_pin.sym} 320 2620 0 0 {name=l45 sig_type=std_logic lab=vss}
T {divider, master} 2200 1700 0 0 0.4 0.4 {}
T {Takes the complement of chop while ph1 is high, when chop is still.} 2200 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MPNXB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2120 0 0 {name=MNNXB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 2000 0 1 {name=MPNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 2120 0 1 {name=MNNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 2030 2420 2060 {}
N 2420 2060 2420 2090 {}
N 3020 2030 3020 2080 {}
N 3020 2080 3020 2090 {}
N 2380 2000 2360 2000 {}
N 2360 2000 2360 2080 {}
N 2360 2080 2360 2120 {}
N 2360 2120 2380 2120 {}
N 3060 2000 3080 2000 {}
N 3080 2000 3080 2060 {}
N 3080 2060 3080 2120 {}
N 3080 2120 3060 2120 {}
N 2420 2060 2620 2060 {}
N 2620 2060 3080 2060 {}
N 3080 2060 3260 2060 {}
N 3020 2080 2860 2080 {}
N 2860 2080 2360 2080 {}
N 2360 2080 2260 2080 {}
C {lab_pin.sym} 2260 2080 0 0 {name=l46 sig_type=std_logic lab=chop_next}
N 2420 1970 2420 1880 {}
N 3020 1970 3020 1880 {}
N 2420 2000 2490 2000 {}
C {lab_pin.sym} 2490 2000 0 1 {name=l47 sig_type=std_logic lab=vdd_sw}
N 2420 2120 2490 2120 {}
C {lab_pin.sym} 2490 2120 0 1 {name=l48 sig_type=std_logic lab=vss}
N 2420 2150 2490 2150 {}
C {lab_pin.sym} 2490 2150 0 1 {name=l49 sig_type=std_logic lab=vss}
N 3020 2000 2950 2000 {}
C {lab_pin.sym} 2950 2000 0 0 {name=l50 sig_type=std_logic lab=vdd_sw}
N 3020 2120 2950 2120 {}
C {lab_pin.sym} 2950 2120 0 0 {name=l51 sig_type=std_logic lab=vss}
N 3020 2150 2950 2150 {}
C {lab_pin.sym} 2950 2150 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2280 0 0 {name=MWNXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2280 0 1 {name=MWNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 2250 2620 2060 {}
N 2860 2250 2860 2080 {}
N 2620 2310 2620 2380 {}
N 2620 2380 2740 2380 {}
N 2740 2380 2860 2380 {}
N 2860 2380 2860 2310 {}
N 2580 2280 2540 2280 {}
C {lab_pin.sym} 2540 2280 0 0 {name=l53 sig_type=std_logic lab=chop_b}
N 2900 2280 2940 2280 {}
C {lab_pin.sym} 2940 2280 0 1 {name=l54 sig_type=std_logic lab=chop}
N 2620 2280 2690 2280 {}
C {lab_pin.sym} 2690 2280 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2860 2280 2790 2280 {}
C {lab_pin.sym} 2790 2280 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2460 0 0 {name=MCKNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2700 2460 2660 2460 {}
C {lab_pin.sym} 2660 2460 0 0 {name=l57 sig_type=std_logic lab=ph1}
N 2740 2460 2810 2460 {}
C {lab_pin.sym} 2810 2460 0 1 {name=l58 sig_type=std_logic lab=vss}
N 2740 2430 2740 2380 {}
N 2740 2490 2740 2720 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2120 0 0 {name=MCLNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3260 2090 3260 2060 {}
N 3260 2150 3260 2720 {}
N 3260 2120 3340 2120 {}
N 3340 2120 3340 2720 {}
N 3220 2120 3180 2120 {}
C {lab_pin.sym} 3180 2120 0 0 {name=l59 sig_type=std_logic lab=reset}
N 3260 2060 3440 2060 {}
C {lab_pin.sym} 3440 2060 0 1 {name=l60 sig_type=std_logic lab=chop_next_b}
T {minimum} 2520 1980 0 0 0.2 0.2 {}
T {minimum} 2520 2100 0 0 0.2 0.2 {}
T {minimum} 2891 1980 0 0 0.2 0.2 {}
T {minimum} 2891 2100 0 0 0.2 0.2 {}
T {chop low: next is 1} 2540 2332 0 0 0.2 0.2 {}
T {chop high: next is 0} 2840 2332 0 0 0.2 0.2 {}
T {written while ph1 is high} 2840 2440 0 0 0.2 0.2 {}
T {next is 1 while reset} 3360 2100 0 0 0.2 0.2 {}
N 2420 1880 3020 1880 {}
C {lab_pin.sym} 2420 1880 0 0 {name=l61 sig_type=std_logic lab=vdd_sw}
N 2740 2720 3260 2720 {}
N 3260 2720 3340 2720 {}
C {lab_pin.sym} 2740 2720 0 0 {name=l62 sig_type=std_logic lab=vss}
T {divider, slave} 3700 1700 0 0 0.4 0.4 {}
T {Copies the master while latch and ph1d_b are high, so chop toggles in phase 2 after the input switches} 3700 1740 0 0 0.2 0.2 {}
T {have opened (clockgen_phases at tt: 0.64 ns after ph1d_b rises, 4.4 ns before ph2d) and holds through phase 1.} 3700 1760 0 0 0.2 0.2 {}
T {latch stays low while reset is high, so the divider holds chop at 0 until cycle 7. chop edges 0.9 ns rising,} 3700 1780 0 0 0.2 0.2 {}
T {0.5 ns falling into 30 fF (outputs at tt).} 3700 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 2000 0 0 {name=MPCH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 2120 0 0 {name=MNCH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 2000 0 1 {name=MPCHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 2120 0 1 {name=MNCHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 2030 3920 2060 {}
N 3920 2060 3920 2090 {}
N 4520 2030 4520 2080 {}
N 4520 2080 4520 2090 {}
N 3880 2000 3860 2000 {}
N 3860 2000 3860 2080 {}
N 3860 2080 3860 2120 {}
N 3860 2120 3880 2120 {}
N 4560 2000 4580 2000 {}
N 4580 2000 4580 2060 {}
N 4580 2060 4580 2120 {}
N 4580 2120 4560 2120 {}
N 3920 2060 4120 2060 {}
N 4120 2060 4580 2060 {}
N 4580 2060 4760 2060 {}
N 4520 2080 4360 2080 {}
N 4360 2080 3860 2080 {}
N 3860 2080 3760 2080 {}
C {lab_pin.sym} 3760 2080 0 0 {name=l63 sig_type=std_logic lab=chop_b}
N 3920 1970 3920 1880 {}
N 4520 1970 4520 1880 {}
N 3920 2000 3990 2000 {}
C {lab_pin.sym} 3990 2000 0 1 {name=l64 sig_type=std_logic lab=vdd_sw}
N 3920 2120 3990 2120 {}
C {lab_pin.sym} 3990 2120 0 1 {name=l65 sig_type=std_logic lab=vss}
N 3920 2150 3990 2150 {}
C {lab_pin.sym} 3990 2150 0 1 {name=l66 sig_type=std_logic lab=vss}
N 4520 2000 4450 2000 {}
C {lab_pin.sym} 4450 2000 0 0 {name=l67 sig_type=std_logic lab=vdd_sw}
N 4520 2120 4450 2120 {}
C {lab_pin.sym} 4450 2120 0 0 {name=l68 sig_type=std_logic lab=vss}
N 4520 2150 4450 2150 {}
C {lab_pin.sym} 4450 2150 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 2280 0 0 {name=MWCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 2280 0 1 {name=MWCHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4120 2250 4120 2060 {}
N 4360 2250 4360 2080 {}
N 4120 2310 4120 2380 {}
N 4120 2380 4240 2380 {}
N 4240 2380 4360 2380 {}
N 4360 2380 4360 2310 {}
N 4080 2280 4040 2280 {}
C {lab_pin.sym} 4040 2280 0 0 {name=l70 sig_type=std_logic lab=chop_next_b}
N 4400 2280 4440 2280 {}
C {lab_pin.sym} 4440 2280 0 1 {name=l71 sig_type=std_logic lab=chop_next}
N 4120 2280 4190 2280 {}
C {lab_pin.sym} 4190 2280 0 1 {name=l72 sig_type=std_logic lab=vss}
N 4360 2280 4290 2280 {}
C {lab_pin.sym} 4290 2280 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 2460 0 0 {name=MCKCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4200 2460 4160 2460 {}
C {lab_pin.sym} 4160 2460 0 0 {name=l74 sig_type=std_logic lab=latch}
N 4240 2460 4310 2460 {}
C {lab_pin.sym} 4310 2460 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 2580 0 0 {name=MCKCH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4200 2580 4160 2580 {}
C {lab_pin.sym} 4160 2580 0 0 {name=l76 sig_type=std_logic lab=ph1d_b}
N 4240 2580 4310 2580 {}
C {lab_pin.sym} 4310 2580 0 1 {name=l77 sig_type=std_logic lab=vss}
N 4240 2430 4240 2380 {}
N 4240 2490 4240 2550 {}
N 4240 2610 4240 2720 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 2120 0 0 {name=MCLCH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4760 2090 4760 2060 {}
N 4760 2150 4760 2720 {}
N 4760 2120 4840 2120 {}
N 4840 2120 4840 2720 {}
N 4720 2120 4680 2120 {}
C {lab_pin.sym} 4680 2120 0 0 {name=l78 sig_type=std_logic lab=reset}
N 4760 2060 4940 2060 {}
C {lab_pin.sym} 4940 2060 0 1 {name=l79 sig_type=std_logic lab=chop}
T {drives chop, 30 fF} 4020 1980 0 0 0.2 0.2 {}
T {holds chop low} 4020 2100 0 0 0.2 0.2 {}
T {weak, the legs win} 4314 1980 0 0 0.2 0.2 {}
T {weak} 4412 2100 0 0 0.2 0.2 {}
T {writes 0} 4040 2332 0 0 0.2 0.2 {}
T {writes 1} 4340 2332 0 0 0.2 0.2 {}
T {latch: phase 2, not in reset} 4340 2440 0 0 0.2 0.2 {}
T {ph1d_b: input switches open} 4340 2560 0 0 0.2 0.2 {}
T {chop low until cycle 7} 4860 2100 0 0 0.2 0.2 {}
N 3920 1880 4520 1880 {}
C {lab_pin.sym} 3920 1880 0 0 {name=l80 sig_type=std_logic lab=vdd_sw}
N 4240 2720 4760 2720 {}
N 4760 2720 4840 2720 {}
C {lab_pin.sym} 4240 2720 0 0 {name=l81 sig_type=std_logic lab=vss}
T {power-down clamps} 200 2800 0 0 0.4 0.4 {}
T {The rail is dead in power-down, so the early phases are only pulled down.} 200 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MCL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 2970 320 2940 {}
C {lab_pin.sym} 320 2940 0 1 {name=l82 sig_type=std_logic lab=ph1}
N 280 3000 240 3000 {}
C {lab_pin.sym} 240 3000 0 0 {name=l83 sig_type=std_logic lab=pd}
N 320 3030 320 3100 {}
N 320 3000 400 3000 {}
N 400 3000 400 3100 {}
T {rail is dead, pull-down only} 420 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MCL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 2970 820 2940 {}
C {lab_pin.sym} 820 2940 0 1 {name=l84 sig_type=std_logic lab=ph2}
N 780 3000 740 3000 {}
C {lab_pin.sym} 740 3000 0 0 {name=l85 sig_type=std_logic lab=pd}
N 820 3030 820 3100 {}
N 820 3000 900 3000 {}
N 900 3000 900 3100 {}
T {rail is dead, pull-down only} 920 2980 0 0 0.2 0.2 {}
N 320 3100 400 3100 {}
N 400 3100 820 3100 {}
N 820 3100 900 3100 {}
C {lab_pin.sym} 320 3100 0 0 {name=l86 sig_type=std_logic lab=vss}
