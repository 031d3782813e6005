v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -300 -260 0 0 0.4 0.4 {}
T {reference mirror and bias lines} -300 -170 0 0 0.3 0.3 {}
T {power-down clamps and bias-line wiring} 2050 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 450 0 0 {name=MN0 l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 450 0 480 {}
N 0 300 0 380 {}
N 0 380 0 420 {}
C {lab_pin.sym} 0 300 0 0 {name=l1 lab=ibias}
N -40 450 -40 380 {}
N -40 380 0 380 {}
N 0 480 0 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 450 0 1 {name=MSH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 130 450 130 480 {}
C {lab_pin.sym} 170 450 0 1 {name=l2 lab=bias_en_b}
N 130 420 130 380 {}
N 130 480 130 600 {}
T {bench-current diode,
5 fingers 2u/8u
tt: 5.0 uA, ibias 0.35 V} -300 520 0 0 0.2 0.2 {}
T {shunts ibias to vss
in power-down} 180 500 0 0 0.2 0.2 {}
N 0 380 130 380 {}
N 130 380 280 380 {}
N 280 380 600 380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 30 0 1 {name=MP0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 30 320 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MP0C l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 150 410 150 {}
C {lab_pin.sym} 410 150 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 330 0 1 {name=MSM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 330 230 330 {}
C {lab_pin.sym} 230 330 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MN1 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 450 320 480 {}
N 320 60 320 120 {}
N 320 180 320 240 {}
N 320 240 320 300 {}
N 320 360 320 420 {}
N 320 480 320 600 {}
C {lab_pin.sym} 280 150 0 0 {name=l5 lab=vbpc}
C {lab_pin.sym} 360 330 0 1 {name=l6 lab=bias_en}
N 470 30 470 240 {}
N 360 30 470 30 {}
N 280 380 280 450 {}
C {lab_pin.sym} 530 240 0 1 {name=l7 lab=vbp}
N 320 240 470 240 {}
N 470 240 530 240 {}
T {vbp diode, 2 unit fingers 4u/1u,
every pmos source is a multiple of it
tt: vbp 0.79 V} 380 -70 0 0 0.2 0.2 {}
T {cascode replica, so the diode sees
the branch-source vsd} 380 110 0 0 0.2 0.2 {}
T {opens the branch in
power-down} 400 280 0 0 0.2 0.2 {}
T {2 uA for the vbp diode
tt: 2.1 uA} 380 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 30 0 0 {name=RP w=0.5u l=42u model=rppd body=vss spiceprefix=X b=7 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 150 0 1 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 150 550 150 {}
C {lab_pin.sym} 550 150 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 330 0 1 {name=MSM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 330 550 330 {}
C {lab_pin.sym} 550 330 0 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 450 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 450 640 480 {}
N 640 60 640 120 {}
N 640 180 640 240 {}
N 640 240 640 300 {}
N 640 360 640 420 {}
N 640 480 640 600 {}
C {lab_pin.sym} 680 330 0 1 {name=l10 lab=bias_en}
N 790 150 790 240 {}
N 680 150 790 150 {}
N 600 380 600 450 {}
C {lab_pin.sym} 850 240 0 1 {name=l11 lab=vbpc}
N 640 240 790 240 {}
N 790 240 850 240 {}
T {205 kohm at 1 uA puts the
branch sources at vsd 0.2 V} 680 -60 0 0 0.2 0.2 {}
T {vbpc diode, one pmos
cascode finger} 700 110 0 0 0.2 0.2 {}
T {opens the branch in
power-down} 720 280 0 0 0.2 0.2 {}
T {1 uA for vbpc
tt: 1.05 uA, vbpc 0.58 V} 700 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 30 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 30 960 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 330 0 1 {name=MN3 l=6u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 330 870 330 {}
C {lab_pin.sym} 870 330 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 960 450 0 0 {name=RN w=0.5u l=39u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vbp}
N 960 60 960 240 {}
N 960 240 960 300 {}
N 1110 240 1110 330 {}
N 1110 330 1000 330 {}
N 960 360 960 420 {}
N 960 480 960 600 {}
C {lab_pin.sym} 1170 240 0 1 {name=l14 lab=vbnc}
N 960 240 1110 240 {}
N 1110 240 1170 240 {}
T {1 uA into vbnc
tt: vbnc 0.42 V} 1020 -70 0 0 0.2 0.2 {}
T {vbnc diode, one nmos
cascode finger 9u/6u} 1020 290 0 0 0.2 0.2 {}
T {39u: longer lifts vbnc at wcs and
costs ota1 gain at ff hot, shorter
starves the stage-2 sinks at ss hot bcs} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 30 0 0 {name=MP3 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 30 1280 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 150 0 0 {name=MP3C l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 150 1370 150 {}
C {lab_pin.sym} 1370 150 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=MN4C l=6u w=27u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 300 1370 300 {}
C {lab_pin.sym} 1370 300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MN4A l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 450 1280 480 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 450 0 1 {name=MN4B l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 450 1420 480 {}
C {lab_pin.sym} 1240 30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1240 150 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 1240 300 0 0 {name=l19 lab=vbnc}
N 1280 60 1280 120 {}
N 1280 180 1280 220 {}
N 1280 220 1280 270 {}
N 1280 330 1280 380 {}
N 1280 380 1280 420 {}
N 1280 380 1420 380 {}
N 1420 380 1420 420 {}
N 1280 480 1280 600 {}
N 1420 480 1420 600 {}
N 1280 220 1340 220 {}
C {lab_pin.sym} 1240 450 0 0 {name=l20 lab=vbcm}
C {lab_pin.sym} 1460 450 0 1 {name=l21 lab=vbcm}
C {lab_pin.sym} 1340 220 0 1 {name=l22 lab=vbcm}
T {3 uA into the sink replica
tt: 3.2 uA, vbcm 0.236 V} 1340 -70 0 0 0.2 0.2 {}
T {cascode, so the replica source
sees the branch-source vsd} 1340 110 0 0 0.2 0.2 {}
T {replica cascode, holds the
replica at the folding-node vds} 1340 260 0 0 0.2 0.2 {}
T {sink replica, fixed part,
2 fingers 8u/8u} 950 520 0 0 0.2 0.2 {}
T {cmfb part, 1 finger,
the 2 to 1 mix of the ota sinks} 1470 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 30 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1640 30 1640 0 {}
C {sg13g2_pr/rppd.sym} 1640 450 0 0 {name=R1 w=0.5u l=54u model=rppd body=vss spiceprefix=X b=7 m=1}
C {sg13g2_pr/cap_cmim.sym} 1780 450 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 30 0 0 {name=l23 lab=vbp}
N 1640 60 1640 240 {}
N 1640 240 1640 380 {}
N 1640 380 1640 420 {}
N 1640 380 1780 380 {}
N 1780 380 1780 420 {}
N 1640 480 1640 600 {}
N 1780 480 1780 600 {}
N 1640 240 1700 240 {}
C {lab_pin.sym} 1700 240 0 1 {name=l24 lab=vsref}
T {1 uA into the summing reference
tt: 1.15 uA, vsref 0.257 V} 1700 -70 0 0 0.2 0.2 {}
T {222 kohm for vsref
near 0.25 V} 1330 500 0 0 0.2 0.2 {}
T {2 pF holds vsref
against switch kicks} 1820 500 0 0 0.2 0.2 {}
N -100 0 320 0 {}
N 320 0 640 0 {}
N 640 0 960 0 {}
N 960 0 1280 0 {}
N 1280 0 1640 0 {}
C {lab_pin.sym} -100 0 0 0 {name=l25 lab=vdd}
N -100 600 0 600 {}
N 0 600 130 600 {}
N 130 600 320 600 {}
N 320 600 640 600 {}
N 640 600 960 600 {}
N 960 600 1280 600 {}
N 1280 600 1420 600 {}
N 1420 600 1640 600 {}
N 1640 600 1780 600 {}
C {lab_pin.sym} -100 600 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 90 0 0 {name=MCP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2150 90 2150 60 {}
C {lab_pin.sym} 2110 90 0 0 {name=l27 lab=bias_en}
N 2150 0 2150 60 {}
C {lab_pin.sym} 2150 0 0 0 {name=l28 lab=vdd}
N 2150 120 2150 200 {}
C {lab_pin.sym} 2150 200 0 1 {name=l29 lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 2270 360 0 0 {name=CWVBP model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2270 330 0 1 {name=l30 lab=vbp}
C {lab_pin.sym} 2270 390 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 90 0 0 {name=MCP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2410 90 2410 60 {}
C {lab_pin.sym} 2370 90 0 0 {name=l32 lab=bias_en}
N 2410 0 2410 60 {}
C {lab_pin.sym} 2410 0 0 0 {name=l33 lab=vdd}
N 2410 120 2410 200 {}
C {lab_pin.sym} 2410 200 0 1 {name=l34 lab=vbpc}
C {sg13g2_pr/cap_cpara.sym} 2530 360 0 0 {name=CWVBPC model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2530 330 0 1 {name=l35 lab=vbpc}
C {lab_pin.sym} 2530 390 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 90 0 0 {name=MCN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2670 90 2670 120 {}
C {lab_pin.sym} 2630 90 0 0 {name=l37 lab=bias_en_b}
N 2670 200 2670 120 {}
C {lab_pin.sym} 2670 200 0 0 {name=l38 lab=vss}
N 2670 0 2670 60 {}
C {lab_pin.sym} 2670 0 0 1 {name=l39 lab=vbnc}
C {sg13g2_pr/cap_cpara.sym} 2790 360 0 0 {name=CWVBNC model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2790 330 0 1 {name=l40 lab=vbnc}
C {lab_pin.sym} 2790 390 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2910 90 0 0 {name=MCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2930 90 2930 120 {}
C {lab_pin.sym} 2890 90 0 0 {name=l42 lab=bias_en_b}
N 2930 200 2930 120 {}
C {lab_pin.sym} 2930 200 0 0 {name=l43 lab=vss}
N 2930 0 2930 60 {}
C {lab_pin.sym} 2930 0 0 1 {name=l44 lab=vbcm}
C {sg13g2_pr/cap_cpara.sym} 3050 360 0 0 {name=CWVBCM model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3050 330 0 1 {name=l45 lab=vbcm}
C {lab_pin.sym} 3050 390 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3170 90 0 0 {name=MCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3190 90 3190 120 {}
C {lab_pin.sym} 3150 90 0 0 {name=l47 lab=bias_en_b}
N 3190 200 3190 120 {}
C {lab_pin.sym} 3190 200 0 0 {name=l48 lab=vss}
N 3190 0 3190 60 {}
C {lab_pin.sym} 3190 0 0 1 {name=l49 lab=vsref}
C {sg13g2_pr/cap_cpara.sym} 3310 360 0 0 {name=CWVSREF model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3310 330 0 1 {name=l50 lab=vsref}
C {lab_pin.sym} 3310 390 0 1 {name=l51 lab=vss}
T {pmos bias lines clamped to vdd in power-down} 2110 -70 0 0 0.2 0.2 {}
T {nmos bias lines clamped to vss in power-down} 2630 -70 0 0 0.2 0.2 {}
T {estimated wiring of each bias line across the macro} 2250 440 0 0 0.2 0.2 {}
C {iopin.sym} -700 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -180 0 0 {name=p3 lab=ibias}
C {ipin.sym} -700 -160 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -700 -140 0 0 {name=p5 lab=bias_en_b}
C {opin.sym} -700 -120 0 0 {name=p6 lab=vbp}
C {opin.sym} -700 -100 0 0 {name=p7 lab=vbpc}
C {opin.sym} -700 -80 0 0 {name=p8 lab=vbnc}
C {opin.sym} -700 -60 0 0 {name=p9 lab=vbcm}
C {opin.sym} -700 -40 0 0 {name=p10 lab=vsref}
