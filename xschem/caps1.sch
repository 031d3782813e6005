v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 20 0 0 {name=p2 lab=c1p_i}
C {iopin.sym} -400 40 0 0 {name=p3 lab=c1p_s}
C {iopin.sym} -400 60 0 0 {name=p4 lab=c1n_i}
C {iopin.sym} -400 80 0 0 {name=p5 lab=c1n_s}
C {iopin.sym} -400 100 0 0 {name=p6 lab=sum_p}
C {iopin.sym} -400 120 0 0 {name=p7 lab=sum_n}
C {iopin.sym} -400 140 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 160 0 0 {name=p9 lab=outn}
C {iopin.sym} -400 180 0 0 {name=p10 lab=c3p_o}
C {iopin.sym} -400 200 0 0 {name=p11 lab=c3p_s}
C {iopin.sym} -400 220 0 0 {name=p12 lab=c3n_o}
C {iopin.sym} -400 240 0 0 {name=p13 lab=c3n_s}
C {iopin.sym} -400 260 0 0 {name=p14 lab=cgp_o}
C {iopin.sym} -400 280 0 0 {name=p15 lab=cgp_s}
C {iopin.sym} -400 300 0 0 {name=p16 lab=cgn_o}
C {iopin.sym} -400 320 0 0 {name=p17 lab=cgn_s}
T {C1 = 2 Cu, top plate on the summing side} -60 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1p_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=c1p_s}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=c1p_i}
T {Cu 350 fF: kT/C and C3/C2 matching} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1p_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=c1p_s}
C {lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=c1p_i}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1n_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=c1n_s}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=c1n_i}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1n_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 sig_type=std_logic lab=c1n_s}
C {lab_pin.sym} 900 30 0 1 {name=l8 sig_type=std_logic lab=c1n_i}
T {C2 = 6 Cu} -60 110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2p_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2p_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l11 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 300 230 0 1 {name=l12 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2p_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l13 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 600 230 0 1 {name=l14 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C2p_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l15 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 900 230 0 1 {name=l16 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C2p_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l17 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1200 230 0 1 {name=l18 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C2p_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l19 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1500 230 0 1 {name=l20 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C2n_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l21 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1800 230 0 1 {name=l22 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=C2n_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l23 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2100 230 0 1 {name=l24 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2n_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C2n_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l27 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 430 0 1 {name=l28 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2n_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l29 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 600 430 0 1 {name=l30 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C2n_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l31 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 900 430 0 1 {name=l32 sig_type=std_logic lab=outn}
T {C3 = 12 Cu} -60 510 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3p_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l33 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 0 630 0 1 {name=l34 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C3p_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l35 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 300 630 0 1 {name=l36 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3p_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l37 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 600 630 0 1 {name=l38 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C3p_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l39 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 900 630 0 1 {name=l40 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3p_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l41 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 1200 630 0 1 {name=l42 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C3p_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l43 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 1500 630 0 1 {name=l44 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C3p_6 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l45 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 1800 630 0 1 {name=l46 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C3p_7 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l47 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 2100 630 0 1 {name=l48 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3p_8 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l49 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 0 830 0 1 {name=l50 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C3p_9 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l51 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 300 830 0 1 {name=l52 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C3p_10 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l53 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 600 830 0 1 {name=l54 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C3p_11 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l55 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 900 830 0 1 {name=l56 sig_type=std_logic lab=c3p_o}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C3n_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l57 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 1200 830 0 1 {name=l58 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C3n_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l59 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 1500 830 0 1 {name=l60 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C3n_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l61 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 1800 830 0 1 {name=l62 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=C3n_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l63 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 2100 830 0 1 {name=l64 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C3n_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l65 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 0 1030 0 1 {name=l66 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C3n_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l67 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 300 1030 0 1 {name=l68 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C3n_6 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l69 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 600 1030 0 1 {name=l70 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=C3n_7 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l71 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 900 1030 0 1 {name=l72 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C3n_8 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l73 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 1200 1030 0 1 {name=l74 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C3n_9 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l75 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 1500 1030 0 1 {name=l76 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=C3n_10 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l77 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 1800 1030 0 1 {name=l78 sig_type=std_logic lab=c3n_o}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=C3n_11 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l79 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 2100 1030 0 1 {name=l80 sig_type=std_logic lab=c3n_o}
T {Cg = 0.0064 C2} -60 1110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cgp model=cap_cmim w=2.9u l=2.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l81 sig_type=std_logic lab=cgp_s}
C {lab_pin.sym} 0 1230 0 1 {name=l82 sig_type=std_logic lab=cgp_o}
T {13 fF; 30 % off costs under 1 dB} 20 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=Cgn model=cap_cmim w=2.9u l=2.9u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l83 sig_type=std_logic lab=cgn_s}
C {lab_pin.sym} 300 1230 0 1 {name=l84 sig_type=std_logic lab=cgn_o}
T {wire loads} -60 1310 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=Cw_sum_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l85 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 1430 0 1 {name=l86 sig_type=std_logic lab=vss}
T {estimated route} 20 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=Cw_sum_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l87 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 1430 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cw_outp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 1430 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=Cw_outn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 1430 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=Cw_c3p_o model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l93 sig_type=std_logic lab=c3p_o}
C {lab_pin.sym} 1200 1430 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=Cw_c3n_o model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l95 sig_type=std_logic lab=c3n_o}
C {lab_pin.sym} 1500 1430 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=Cw_c1p_i model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 1 {name=l97 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} 1800 1430 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=Cw_c1n_i model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l99 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 2100 1430 0 1 {name=l100 sig_type=std_logic lab=vss}
