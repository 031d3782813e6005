v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode for the 5 uA bench current, 5 fingers 2u/8u} 130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN1 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 1080 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 1120 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l8 lab=vss}
T {2 uA for the vbp diode, 2 fingers} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 2180 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 2220 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l12 lab=vss}
T {1 uA for the vbpc branch, 1 finger} 2330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP0C l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=wp}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=vdd}
T {cascode replica so the vbp diode sees the branch-source vsd} 130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 240 0 0 {name=MP0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1080 240 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1120 270 0 1 {name=l19 lab=wp}
C {lab_pin.sym} 1120 240 0 1 {name=l20 lab=vdd}
T {vbp diode, 2 unit fingers 4u/1u, every pmos source is a multiple of it} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 240 0 0 {name=RP w=0.5u l=42u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2200 210 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2200 270 0 1 {name=l22 lab=yp}
T {205 kohm at 1 uA puts the branch sources at vsd 0.2 V} 2330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=yp}
C {lab_pin.sym} -20 480 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=vdd}
T {vbpc diode, one pmos cascode finger at the cascode density} 130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1080 480 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 1120 510 0 1 {name=l29 lab=vbnc}
C {lab_pin.sym} 1120 480 0 1 {name=l30 lab=vdd}
T {1 uA into the vbnc branch} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MN3 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l31 lab=vbnc}
C {lab_pin.sym} 2180 480 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 2220 510 0 1 {name=l33 lab=yn}
C {lab_pin.sym} 2220 480 0 1 {name=l34 lab=vss}
T {vbnc diode, one nmos cascode finger at the cascode density} 2330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RN w=0.5u l=42u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 690 0 1 {name=l35 lab=yn}
C {lab_pin.sym} 0 750 0 1 {name=l36 lab=vss}
T {172 kohm at 1 uA sets the folding nodes near 0.2 V} 130 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 720 0 0 {name=MP3 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 720 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1120 750 0 1 {name=l39 lab=wc}
C {lab_pin.sym} 1120 720 0 1 {name=l40 lab=vdd}
T {3 uA into the sink replica} 1230 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 720 0 0 {name=MN4C l=6u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=l41 lab=vbcm}
C {lab_pin.sym} 2180 720 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 2220 750 0 1 {name=l43 lab=zn}
C {lab_pin.sym} 2220 720 0 1 {name=l44 lab=vss}
T {cascode of the replica, holds it at the folding-node vds} 2330 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN4A l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=zn}
C {lab_pin.sym} -20 960 0 0 {name=l46 lab=vbcm}
C {lab_pin.sym} 20 990 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l48 lab=vss}
T {sink replica, fixed part, 2 fingers 8u/8u} 130 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MN4B l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l49 lab=zn}
C {lab_pin.sym} 1080 960 0 0 {name=l50 lab=vbcm}
C {lab_pin.sym} 1120 990 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l52 lab=vss}
T {sink replica, cmfb part, 1 finger 8u/8u like every ota sink finger} 1230 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 960 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2180 960 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 2220 990 0 1 {name=l55 lab=vsref}
C {lab_pin.sym} 2220 960 0 1 {name=l56 lab=vdd}
T {1 uA into the summing reference} 2330 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R1 w=0.5u l=54u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l57 lab=vsref}
C {lab_pin.sym} 0 1230 0 1 {name=l58 lab=vss}
T {222 kohm at the 1.1 uA branch gives vsref near 0.25 V} 130 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l59 lab=vsref}
C {lab_pin.sym} 1100 1230 0 1 {name=l60 lab=vss}
T {2 pF holds vsref against switch kicks} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MSM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 2180 1200 0 0 {name=l62 lab=bias_en}
C {lab_pin.sym} 2220 1230 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 2220 1200 0 1 {name=l64 lab=vss}
T {opens the mirror branch in power-down so the clamped bias line draws no leakage} 2330 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MSM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} -20 1440 0 0 {name=l66 lab=bias_en}
C {lab_pin.sym} 20 1470 0 1 {name=l67 lab=d2}
C {lab_pin.sym} 20 1440 0 1 {name=l68 lab=vss}
T {opens the mirror branch in power-down so the clamped bias line draws no leakage} 130 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1440 0 0 {name=MSH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1410 0 1 {name=l69 lab=ibias}
C {lab_pin.sym} 1080 1440 0 0 {name=l70 lab=bias_en_b}
C {lab_pin.sym} 1120 1470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1120 1440 0 1 {name=l72 lab=vss}
T {shunts the bench current to vss in power-down} 1230 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1440 0 0 {name=MCP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1410 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2180 1440 0 0 {name=l74 lab=bias_en}
C {lab_pin.sym} 2220 1470 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 2220 1440 0 1 {name=l76 lab=vdd}
T {clamps a pmos bias line to vdd in power-down} 2330 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MCP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l78 lab=bias_en}
C {lab_pin.sym} 20 1710 0 1 {name=l79 lab=vbpc}
C {lab_pin.sym} 20 1680 0 1 {name=l80 lab=vdd}
T {clamps a pmos bias line to vdd in power-down} 130 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1680 0 0 {name=MCN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1650 0 1 {name=l81 lab=vbnc}
C {lab_pin.sym} 1080 1680 0 0 {name=l82 lab=bias_en_b}
C {lab_pin.sym} 1120 1710 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1120 1680 0 1 {name=l84 lab=vss}
T {clamps an nmos bias line to vss in power-down} 1230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1680 0 0 {name=MCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1650 0 1 {name=l85 lab=vbcm}
C {lab_pin.sym} 2180 1680 0 0 {name=l86 lab=bias_en_b}
C {lab_pin.sym} 2220 1710 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2220 1680 0 1 {name=l88 lab=vss}
T {clamps an nmos bias line to vss in power-down} 2330 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l89 lab=vsref}
C {lab_pin.sym} -20 1920 0 0 {name=l90 lab=bias_en_b}
C {lab_pin.sym} 20 1950 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l92 lab=vss}
T {clamps an nmos bias line to vss in power-down} 130 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1920 0 0 {name=CWVBP model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 1890 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 1100 1950 0 1 {name=l94 lab=vdd}
T {estimated wiring of a bias line across the macro} 1230 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1920 0 0 {name=CWVBPC model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 1890 0 1 {name=l95 lab=vbpc}
C {lab_pin.sym} 2200 1950 0 1 {name=l96 lab=vdd}
T {estimated wiring of a bias line across the macro} 2330 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=CWVBNC model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 2130 0 1 {name=l97 lab=vbnc}
C {lab_pin.sym} 0 2190 0 1 {name=l98 lab=vss}
T {estimated wiring of a bias line across the macro} 130 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2160 0 0 {name=CWVBCM model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 2130 0 1 {name=l99 lab=vbcm}
C {lab_pin.sym} 1100 2190 0 1 {name=l100 lab=vss}
T {estimated wiring of a bias line across the macro} 1230 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 2160 0 0 {name=CWVSREF model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 2130 0 1 {name=l101 lab=vsref}
C {lab_pin.sym} 2200 2190 0 1 {name=l102 lab=vss}
T {estimated wiring of a bias line across the macro} 2330 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP3C l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l901 lab=wc}
C {lab_pin.sym} -20 2400 0 0 {name=l902 lab=vbpc}
C {lab_pin.sym} 20 2430 0 1 {name=l903 lab=vbcm}
C {lab_pin.sym} 20 2400 0 1 {name=l904 lab=vdd}
T {cascode of the replica source, so it sees the branch-source vsd and not vdd - vbcm} 130 2360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bias_en_b}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vbpc}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vbnc}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vbcm}
C {opin.sym} -400 -220 0 0 {name=p10 lab=vsref}
