v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1, first-stage folded cascode} -1000 -260 0 0 0.4 0.4 {}
T {folded cascode} -700 -170 0 0 0.3 0.3 {}
T {switched-capacitor common-mode feedback} 1150 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -30 0 0 {name=MLN l=1u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N -520 -30 -520 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 120 0 0 {name=MPCN l=1u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N -520 120 -430 120 {}
C {lab_pin.sym} -430 120 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 240 0 0 {name=MNCN l=6u w=63u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 240 -430 240 {}
C {lab_pin.sym} -430 240 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 420 0 0 {name=MSN l=8u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 420 -520 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 420 0 0 {name=MFN l=8u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 420 -330 450 {}
T {branch source, 7 fingers of the vbp mirror,
two thirds of half the tail so both outputs slew
tt: 7.5 uA, branch sources 1.02 V} -980 -70 0 0 0.2 0.2 {}
T {pmos cascode, fingers 4u/1u at the vbpc density} -980 80 0 0 0.2 0.2 {}
T {nmos cascode, fingers 9u/6u at the vbnc density,
short for a folding-node pole far above
the unity-gain frequency
tt: folding nodes 0.20 V, outputs 0.50 V} -980 220 0 0 0.2 0.2 {}
T {fixed sink, 12 of the 18 fingers 8u/8u
that carry the whole tail
tt: 12.9 uA} -980 450 0 0 0.2 0.2 {}
N -520 0 -520 90 {lab=pn}
N -520 150 -520 180 {lab=outn}
N -520 180 -520 210 {lab=outn}
N -520 270 -520 330 {lab=xn}
N -520 330 -520 390 {lab=xn}
N -520 450 -520 600 {}
N -330 390 -330 330 {lab=xn}
N -330 450 -330 600 {}
C {lab_pin.sym} -560 -30 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -560 120 0 0 {name=l4 lab=vbpc}
C {lab_pin.sym} -560 240 0 0 {name=l5 lab=vbnc}
C {lab_pin.sym} -560 420 0 0 {name=l6 lab=vbcm}
C {lab_pin.sym} -370 420 0 0 {name=l7 lab=cmfb}
N -740 180 -660 180 {lab=outn}
N -660 180 -520 180 {lab=outn}
C {lab_pin.sym} -740 180 0 0 {name=l8 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 210 0 0 {name=M1 l=0.5u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -90 210 -90 180 {}
C {lab_pin.sym} -130 210 0 0 {name=l9 lab=inp}
N -90 240 -90 330 {lab=xn}
N -520 330 -330 330 {lab=xn}
N -330 330 -90 330 {lab=xn}
T {input pair, weak inversion, l 0.5u keeps
the summing-node load low
tt: 11.7 uA each, summing nodes 0.28 V} -460 270 0 0 0.2 0.2 {}
T {cmfb sink, 6 of the 18 fingers,
same finger as the vbcm replica
tt: 6.3 uA} -460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -30 0 1 {name=MLP l=1u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -30 520 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 120 0 1 {name=MPCP l=1u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 120 430 120 {}
C {lab_pin.sym} 430 120 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 240 0 1 {name=MNCP l=6u w=63u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 240 430 240 {}
C {lab_pin.sym} 430 240 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 420 0 1 {name=MSP l=8u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 420 520 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 420 0 1 {name=MFP l=8u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 330 420 330 450 {}
N 520 0 520 90 {lab=pp}
N 520 150 520 180 {lab=outp}
N 520 180 520 210 {lab=outp}
N 520 270 520 330 {lab=xp}
N 520 330 520 390 {lab=xp}
N 520 450 520 600 {}
N 330 390 330 330 {lab=xp}
N 330 450 330 600 {}
C {lab_pin.sym} 560 -30 0 1 {name=l12 lab=vbp}
C {lab_pin.sym} 560 120 0 1 {name=l13 lab=vbpc}
C {lab_pin.sym} 560 240 0 1 {name=l14 lab=vbnc}
C {lab_pin.sym} 560 420 0 1 {name=l15 lab=vbcm}
C {lab_pin.sym} 370 420 0 1 {name=l16 lab=cmfb}
N 520 180 660 180 {lab=outp}
N 660 180 740 180 {lab=outp}
C {lab_pin.sym} 740 180 0 1 {name=l17 lab=outp}
T {estimated output wiring} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 210 0 1 {name=M2 l=0.5u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 90 210 90 180 {}
C {lab_pin.sym} 130 210 0 1 {name=l18 lab=inn}
N 90 240 90 330 {lab=xp}
N 90 330 330 330 {lab=xp}
N 330 330 520 330 {lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -30 0 0 {name=MT l=1u w=84u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -30 0 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 90 0 0 {name=MTS l=0.3u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 90 90 90 {}
C {lab_pin.sym} 90 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -40 -30 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} -40 90 0 0 {name=l21 lab=bias_en_b}
N 0 0 0 60 {lab=ts}
N 0 120 0 180 {lab=tail}
N -90 180 0 180 {lab=tail}
N 0 180 90 180 {lab=tail}
T {tail, 21 unit fingers of the vbp mirror
tt: 23.5 uA, tail node 0.65 V} 40 -150 0 0 0.2 0.2 {}
T {tail switch at the tail drain, opens in power-down} 60 70 0 0 0.2 0.2 {}
N -660 -60 -520 -60 {}
N -520 -60 0 -60 {}
N 0 -60 520 -60 {}
C {lab_pin.sym} -660 -60 0 0 {name=l22 lab=vdd}
N -660 600 -520 600 {}
N -520 600 -330 600 {}
N -330 600 330 600 {}
N 330 600 520 600 {}
N 520 600 660 600 {}
C {lab_pin.sym} -660 600 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 230 0 0 {name=CSP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 230 0 0 {name=CSN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 1300 140 1300 200 {}
C {lab_pin.sym} 1300 140 0 0 {name=l24 lab=outp}
N 1460 140 1460 200 {}
C {lab_pin.sym} 1460 140 0 1 {name=l25 lab=outn}
N 1300 260 1300 420 {}
N 1460 260 1460 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 450 1620 480 {}
C {lab_pin.sym} 1580 450 0 0 {name=l26 lab=bias_en_b}
C {lab_pin.sym} 1620 480 0 0 {name=l27 lab=vss}
T {sense caps 200 fF, always on the outputs
tt: cmfb 0.234 V against vbcm 0.236 V} 1220 480 0 0 0.2 0.2 {}
T {holds cmfb at vss in power-down} 1680 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 370 0 0 {name=MRB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 370 2030 370 {}
C {lab_pin.sym} 2030 370 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1900 370 0 0 {name=l29 lab=ph1}
N 1260 420 1300 420 {}
N 1300 420 1460 420 {}
N 1460 420 1620 420 {}
N 1620 420 1940 420 {}
N 1940 400 1940 420 {}
C {lab_pin.sym} 1260 420 0 0 {name=l30 lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 370 0 0 {name=MRB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 370 2310 370 {}
C {lab_pin.sym} 2310 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2180 370 0 0 {name=l32 lab=ph2}
C {lab_pin.sym} 2220 400 0 0 {name=l33 lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 370 0 0 {name=MCRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 370 2500 400 {}
C {lab_pin.sym} 2460 370 0 0 {name=l34 lab=bias_en_b}
C {lab_pin.sym} 2500 400 0 0 {name=l35 lab=vss}
T {refresh plates to cmfb in phase 1 and
to vbcm in phase 2, early phases} 1860 470 0 0 0.2 0.2 {}
T {power-down clamps of the refresh plates} 2440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 110 0 0 {name=MRPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 110 2990 110 {}
C {lab_pin.sym} 2990 110 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 110 0 1 {name=MRPP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3260 110 3170 110 {}
C {lab_pin.sym} 3170 110 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2860 110 0 0 {name=l38 lab=ph1d}
C {lab_pin.sym} 3300 110 0 1 {name=l39 lab=ph1d_b}
N 2900 140 3080 140 {}
N 3080 140 3260 140 {}
N 3080 140 3080 190 {}
C {lab_pin.sym} 3080 190 0 1 {name=l40 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 110 0 1 {name=MRPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3540 110 3450 110 {}
C {lab_pin.sym} 3450 110 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 3580 110 0 1 {name=l42 lab=ph2d}
C {lab_pin.sym} 3540 140 0 1 {name=l43 lab=refn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 110 0 1 {name=MCRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3840 110 3840 140 {}
C {lab_pin.sym} 3880 110 0 1 {name=l44 lab=bias_en_b}
C {lab_pin.sym} 3840 140 0 1 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3460 230 0 0 {name=CRP1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 3460 80 3460 200 {}
N 3460 260 3460 340 {}
C {sg13g2_pr/cap_cmim.sym} 4080 230 0 0 {name=CRP2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 4080 80 4080 200 {}
N 4080 260 4080 340 {}
N 2900 80 3260 80 {}
N 3260 80 3460 80 {}
N 3460 80 3540 80 {}
N 3540 80 3840 80 {}
N 3840 80 4080 80 {}
T {refresh units to the outputs in phase 1} 2860 -10 0 0 0.2 0.2 {}
T {two refresh units 200 fF charged to refn} 3300 380 0 0 0.2 0.2 {}
T {two units to refn in phase 2} 3520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 110 0 0 {name=MRNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5200 110 5290 110 {}
C {lab_pin.sym} 5290 110 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 110 0 1 {name=MRNP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5560 110 5470 110 {}
C {lab_pin.sym} 5470 110 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 5160 110 0 0 {name=l48 lab=ph1d}
C {lab_pin.sym} 5600 110 0 1 {name=l49 lab=ph1d_b}
N 5200 140 5380 140 {}
N 5380 140 5560 140 {}
N 5380 140 5380 190 {}
C {lab_pin.sym} 5380 190 0 1 {name=l50 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 110 0 1 {name=MRNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5840 110 5750 110 {}
C {lab_pin.sym} 5750 110 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 5880 110 0 1 {name=l52 lab=ph2d}
C {lab_pin.sym} 5840 140 0 1 {name=l53 lab=refn}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 110 0 1 {name=MCRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6140 110 6140 140 {}
C {lab_pin.sym} 6180 110 0 1 {name=l54 lab=bias_en_b}
C {lab_pin.sym} 6140 140 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5760 230 0 0 {name=CRN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 5760 80 5760 200 {}
N 5760 260 5760 340 {}
N 5200 80 5560 80 {}
N 5560 80 5760 80 {}
N 5760 80 5840 80 {}
N 5840 80 6140 80 {}
T {refresh unit to outn in phase 1} 5160 -10 0 0 0.2 0.2 {}
T {refresh unit charged to refn} 5600 380 0 0 0.2 0.2 {}
T {one unit to refn} 5820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6860 110 0 0 {name=MRQN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6880 110 6970 110 {}
C {lab_pin.sym} 6970 110 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7260 110 0 1 {name=MRQP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7240 110 7150 110 {}
C {lab_pin.sym} 7150 110 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 6840 110 0 0 {name=l58 lab=ph1d}
C {lab_pin.sym} 7280 110 0 1 {name=l59 lab=ph1d_b}
N 6880 140 7060 140 {}
N 7060 140 7240 140 {}
N 7060 140 7060 190 {}
C {lab_pin.sym} 7060 190 0 1 {name=l60 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 110 0 1 {name=MRQR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7520 110 7430 110 {}
C {lab_pin.sym} 7430 110 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 7560 110 0 1 {name=l62 lab=ph2d_b}
C {lab_pin.sym} 7520 140 0 1 {name=l63 lab=refp}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 110 0 1 {name=MCRQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7820 110 7820 140 {}
C {lab_pin.sym} 7860 110 0 1 {name=l64 lab=bias_en_b}
C {lab_pin.sym} 7820 140 0 1 {name=l65 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 7440 230 0 0 {name=CRQ model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 7440 80 7440 200 {}
N 7440 260 7440 340 {}
N 6880 80 7240 80 {}
N 7240 80 7440 80 {}
N 7440 80 7520 80 {}
N 7520 80 7820 80 {}
T {refresh unit to outn in phase 1} 6840 -10 0 0 0.2 0.2 {}
T {the only unit charged to refp,
so the four average 0.5 V} 7280 380 0 0 0.2 0.2 {}
T {pmos passes 0.8 V to the unit} 7500 -10 0 0 0.2 0.2 {}
N 1940 340 2220 340 {}
N 2220 340 2500 340 {}
N 2500 340 3460 340 {}
N 3460 340 4080 340 {}
N 4080 340 5760 340 {}
N 5760 340 7440 340 {}
C {iopin.sym} -1300 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1300 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -1300 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -1300 -200 0 0 {name=p4 lab=inn}
C {opin.sym} -1300 -180 0 0 {name=p5 lab=outp}
C {opin.sym} -1300 -160 0 0 {name=p6 lab=outn}
C {ipin.sym} -1300 -140 0 0 {name=p7 lab=ph1}
C {ipin.sym} -1300 -120 0 0 {name=p8 lab=ph2}
C {ipin.sym} -1300 -100 0 0 {name=p9 lab=ph1d}
C {ipin.sym} -1300 -80 0 0 {name=p10 lab=ph1d_b}
C {ipin.sym} -1300 -60 0 0 {name=p11 lab=ph2d}
C {ipin.sym} -1300 -40 0 0 {name=p12 lab=ph2d_b}
C {ipin.sym} -1300 -20 0 0 {name=p13 lab=cmfb_init}
C {ipin.sym} -1300 0 0 0 {name=p14 lab=cmfb_init_b}
C {ipin.sym} -1300 20 0 0 {name=p15 lab=bias_en_b}
C {ipin.sym} -1300 40 0 0 {name=p16 lab=refp}
C {ipin.sym} -1300 60 0 0 {name=p17 lab=refn}
C {ipin.sym} -1300 80 0 0 {name=p18 lab=vbp}
C {ipin.sym} -1300 100 0 0 {name=p19 lab=vbpc}
C {ipin.sym} -1300 120 0 0 {name=p20 lab=vbnc}
C {ipin.sym} -1300 140 0 0 {name=p21 lab=vbcm}
