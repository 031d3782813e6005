v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ts}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail 6 uA, 6 unit fingers of the vbp mirror} 130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MTS l=0.3u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l5 lab=ts}
C {lab_pin.sym} 1080 0 0 0 {name=l6 lab=bias_en_b}
C {lab_pin.sym} 1120 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 1120 0 0 1 {name=l8 lab=vdd}
T {tail switch, opens in power-down and stacks with the off tail to cut its leakage} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 2180 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 2220 30 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 2220 0 0 1 {name=l12 lab=tail}
T {input pair 3 uA each, weak inversion, l 0.5u keeps the summing-node load low} 2330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=tail}
T {input pair 3 uA each, weak inversion, l 0.5u keeps the summing-node load low} 130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MSP l=8u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 1080 240 0 0 {name=l18 lab=vbcm}
C {lab_pin.sym} 1120 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l20 lab=vss}
T {fixed sink, 3 fingers 8u/8u of the 5 at 1 uA each} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=MSN l=8u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 2180 240 0 0 {name=l22 lab=vbcm}
C {lab_pin.sym} 2220 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2220 240 0 1 {name=l24 lab=vss}
T {fixed sink, 3 fingers 8u/8u of the 5 at 1 uA each} 2330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MFP l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=xp}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=cmfb}
C {lab_pin.sym} 20 510 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {cmfb sink, 2 of the 5 fingers, same 8u/8u finger as the vbcm replica} 130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MFN l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l29 lab=xn}
C {lab_pin.sym} 1080 480 0 0 {name=l30 lab=cmfb}
C {lab_pin.sym} 1120 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l32 lab=vss}
T {cmfb sink, 2 of the 5 fingers, same 8u/8u finger as the vbcm replica} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MNCP l=6u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 2180 480 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 2220 510 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 2220 480 0 1 {name=l36 lab=vss}
T {nmos cascode 2 uA, fingers 6u/6u, density set by vbnc} 2330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNCN l=6u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -20 720 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 20 750 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 20 720 0 1 {name=l40 lab=vss}
T {nmos cascode 2 uA, fingers 6u/6u, density set by vbnc} 130 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 720 0 0 {name=MPCP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1080 720 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1120 750 0 1 {name=l43 lab=pp}
C {lab_pin.sym} 1120 720 0 1 {name=l44 lab=vdd}
T {pmos cascode 2 uA, fingers 4u/1u, density set by vbpc} 1230 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 720 0 0 {name=MPCN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 2180 720 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 2220 750 0 1 {name=l47 lab=pn}
C {lab_pin.sym} 2220 720 0 1 {name=l48 lab=vdd}
T {pmos cascode 2 uA, fingers 4u/1u, density set by vbpc} 2330 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MLP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=pp}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=vdd}
T {branch source 2 uA, 2 fingers of the vbp mirror} 130 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MLN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l53 lab=pn}
C {lab_pin.sym} 1080 960 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1120 990 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 960 0 1 {name=l56 lab=vdd}
T {branch source 2 uA, 2 fingers of the vbp mirror} 1230 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=MCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l57 lab=cmfb}
C {lab_pin.sym} 2180 960 0 0 {name=l58 lab=bias_en_b}
C {lab_pin.sym} 2220 990 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2220 960 0 1 {name=l60 lab=vss}
T {holds the cmfb node at vss in power-down, small gate for low leakage} 2330 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CSP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 0 1230 0 1 {name=l62 lab=cmfb}
T {sense cap, 100 fF} 130 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=CSN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1100 1230 0 1 {name=l64 lab=cmfb}
T {sense cap, 100 fF} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1680 0 0 {name=CRP1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1650 0 1 {name=l85 lab=rp}
C {lab_pin.sym} 1100 1710 0 1 {name=l86 lab=rb}
T {refresh unit 100 fF, charged to refn} 1230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1680 0 0 {name=CRP2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1650 0 1 {name=l87 lab=rp}
C {lab_pin.sym} 2200 1710 0 1 {name=l88 lab=rb}
T {refresh unit 100 fF, charged to refn} 2330 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CRN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 1 {name=l89 lab=rn}
C {lab_pin.sym} 0 1950 0 1 {name=l90 lab=rb}
T {refresh unit 100 fF, charged to refn} 130 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1920 0 0 {name=CRQ model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1890 0 1 {name=l91 lab=rq}
C {lab_pin.sym} 1100 1950 0 1 {name=l92 lab=rb}
T {refresh unit 100 fF, the only one charged to refp, so the four average 0.5 V} 1230 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1920 0 0 {name=MRPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1890 0 1 {name=l93 lab=rp}
C {lab_pin.sym} 2180 1920 0 0 {name=l94 lab=ph1d}
C {lab_pin.sym} 2220 1950 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 2220 1920 0 1 {name=l96 lab=vss}
T {refresh caps onto the sense node in phase 1} 2330 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MRPP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l97 lab=rp}
C {lab_pin.sym} -20 2160 0 0 {name=l98 lab=ph1d_b}
C {lab_pin.sym} 20 2190 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 20 2160 0 1 {name=l100 lab=vdd}
T {pmos half for the upper swing} 130 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2160 0 0 {name=MRNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2130 0 1 {name=l101 lab=rn}
C {lab_pin.sym} 1080 2160 0 0 {name=l102 lab=ph1d}
C {lab_pin.sym} 1120 2190 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 1120 2160 0 1 {name=l104 lab=vss}
T {refresh caps onto the sense node in phase 1} 1230 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2160 0 0 {name=MRNP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2130 0 1 {name=l105 lab=rn}
C {lab_pin.sym} 2180 2160 0 0 {name=l106 lab=ph1d_b}
C {lab_pin.sym} 2220 2190 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 2220 2160 0 1 {name=l108 lab=vdd}
T {pmos half for the upper swing} 2330 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MRQN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l109 lab=rq}
C {lab_pin.sym} -20 2400 0 0 {name=l110 lab=ph1d}
C {lab_pin.sym} 20 2430 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 20 2400 0 1 {name=l112 lab=vss}
T {refresh caps onto the sense node in phase 1} 130 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=MRQP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 1 {name=l113 lab=rq}
C {lab_pin.sym} 1080 2400 0 0 {name=l114 lab=ph1d_b}
C {lab_pin.sym} 1120 2430 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 1120 2400 0 1 {name=l116 lab=vdd}
T {pmos half for the upper swing} 1230 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=MRPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 1 {name=l117 lab=rp}
C {lab_pin.sym} 2180 2400 0 0 {name=l118 lab=ph2d}
C {lab_pin.sym} 2220 2430 0 1 {name=l119 lab=refn}
C {lab_pin.sym} 2220 2400 0 1 {name=l120 lab=vss}
T {two units to refn in phase 2, nmos passes 0.4 V} 2330 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MRNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l121 lab=rn}
C {lab_pin.sym} -20 2640 0 0 {name=l122 lab=ph2d}
C {lab_pin.sym} 20 2670 0 1 {name=l123 lab=refn}
C {lab_pin.sym} 20 2640 0 1 {name=l124 lab=vss}
T {one unit to refn in phase 2} 130 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2640 0 0 {name=MRQR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2610 0 1 {name=l125 lab=rq}
C {lab_pin.sym} 1080 2640 0 0 {name=l126 lab=ph2d_b}
C {lab_pin.sym} 1120 2670 0 1 {name=l127 lab=refp}
C {lab_pin.sym} 1120 2640 0 1 {name=l128 lab=vdd}
T {one unit to refp in phase 2, pmos passes 0.8 V} 1230 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2640 0 0 {name=MRB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2610 0 1 {name=l129 lab=rb}
C {lab_pin.sym} 2180 2640 0 0 {name=l130 lab=ph1}
C {lab_pin.sym} 2220 2670 0 1 {name=l131 lab=cmfb}
C {lab_pin.sym} 2220 2640 0 1 {name=l132 lab=vss}
T {refresh bottom plates to the cmfb node in phase 1, opens first} 2330 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MRB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l133 lab=rb}
C {lab_pin.sym} -20 2880 0 0 {name=l134 lab=ph2}
C {lab_pin.sym} 20 2910 0 1 {name=l135 lab=vbcm}
C {lab_pin.sym} 20 2880 0 1 {name=l136 lab=vss}
T {refresh bottom plates to vbcm in phase 2, opens first} 130 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2880 0 0 {name=MCRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2850 0 1 {name=l137 lab=rb}
C {lab_pin.sym} 1080 2880 0 0 {name=l138 lab=bias_en_b}
C {lab_pin.sym} 1120 2910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1120 2880 0 1 {name=l140 lab=vss}
T {keeps a refresh plate defined in power-down} 1230 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2880 0 0 {name=MCRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2850 0 1 {name=l141 lab=rp}
C {lab_pin.sym} 2180 2880 0 0 {name=l142 lab=bias_en_b}
C {lab_pin.sym} 2220 2910 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2220 2880 0 1 {name=l144 lab=vss}
T {keeps a refresh plate defined in power-down} 2330 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MCRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l145 lab=rn}
C {lab_pin.sym} -20 3120 0 0 {name=l146 lab=bias_en_b}
C {lab_pin.sym} 20 3150 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 3120 0 1 {name=l148 lab=vss}
T {keeps a refresh plate defined in power-down} 130 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3120 0 0 {name=MCRQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3090 0 1 {name=l149 lab=rq}
C {lab_pin.sym} 1080 3120 0 0 {name=l150 lab=bias_en_b}
C {lab_pin.sym} 1120 3150 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1120 3120 0 1 {name=l152 lab=vss}
T {keeps a refresh plate defined in power-down} 1230 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 3120 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 3090 0 1 {name=l153 lab=outp}
C {lab_pin.sym} 2200 3150 0 1 {name=l154 lab=vss}
T {estimated output wiring to the next stage} 2330 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3330 0 1 {name=l155 lab=outn}
C {lab_pin.sym} 0 3390 0 1 {name=l156 lab=vss}
T {estimated output wiring to the next stage} 130 3320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=ph1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=ph2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=ph1d}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=ph1d_b}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=ph2d}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=ph2d_b}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=cmfb_init}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=cmfb_init_b}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=bias_en_b}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=refp}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=refn}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=vbp}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=vbpc}
C {ipin.sym} -400 -20 0 0 {name=p20 lab=vbnc}
C {ipin.sym} -400 0 0 0 {name=p21 lab=vbcm}
