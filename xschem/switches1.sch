v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=refp}
C {ipin.sym} -400 100 0 0 {name=p6 lab=refn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=vsref}
C {ipin.sym} -400 140 0 0 {name=p8 lab=ph1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=ph2}
C {ipin.sym} -400 180 0 0 {name=p10 lab=ph1d}
C {ipin.sym} -400 200 0 0 {name=p11 lab=ph2d}
C {ipin.sym} -400 220 0 0 {name=p12 lab=ph1d_b}
C {ipin.sym} -400 240 0 0 {name=p13 lab=ph2d_b}
C {ipin.sym} -400 260 0 0 {name=p14 lab=chop}
C {ipin.sym} -400 280 0 0 {name=p15 lab=y}
C {ipin.sym} -400 300 0 0 {name=p16 lab=y_b}
C {ipin.sym} -400 320 0 0 {name=p17 lab=reset}
C {iopin.sym} -400 340 0 0 {name=p18 lab=c1p_i}
C {iopin.sym} -400 360 0 0 {name=p19 lab=c1p_s}
C {iopin.sym} -400 380 0 0 {name=p20 lab=c1n_i}
C {iopin.sym} -400 400 0 0 {name=p21 lab=c1n_s}
C {iopin.sym} -400 420 0 0 {name=p22 lab=sum_p}
C {iopin.sym} -400 440 0 0 {name=p23 lab=sum_n}
C {iopin.sym} -400 460 0 0 {name=p24 lab=outp}
C {iopin.sym} -400 480 0 0 {name=p25 lab=outn}
C {iopin.sym} -400 500 0 0 {name=p26 lab=c3p_o}
C {iopin.sym} -400 520 0 0 {name=p27 lab=c3p_s}
C {iopin.sym} -400 540 0 0 {name=p28 lab=c3n_o}
C {iopin.sym} -400 560 0 0 {name=p29 lab=c3n_s}
C {iopin.sym} -400 580 0 0 {name=p30 lab=cgp_o}
C {iopin.sym} -400 600 0 0 {name=p31 lab=cgp_s}
C {iopin.sym} -400 620 0 0 {name=p32 lab=cgn_o}
C {iopin.sym} -400 640 0 0 {name=p33 lab=cgn_s}
C {ipin.sym} -400 660 0 0 {name=p34 lab=outp2}
C {ipin.sym} -400 680 0 0 {name=p35 lab=outn2}
T {chopper and dac decoding, always on} -60 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mchopp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=chop}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {always on: inputs clamped low in power-down, so every pmos gate below is high; minimum-length nmos leak least at ff_hot} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mchopn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=chop}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mstrpa l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mstrpb l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mstrna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=str_s}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mstrnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=str_s}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mstrp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=str}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mstrn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=str}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mcrspa l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=Mcrspb l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l38 sig_type=std_logic lab=chop}
C {lab_pin.sym} 320 230 0 1 {name=l39 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 320 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mcrsna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=crs_s}
C {lab_pin.sym} 620 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mcrsnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l45 sig_type=std_logic lab=crs_s}
C {lab_pin.sym} 880 200 0 0 {name=l46 sig_type=std_logic lab=chop}
C {lab_pin.sym} 920 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mcrsp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 1220 230 0 1 {name=l51 sig_type=std_logic lab=crs}
C {lab_pin.sym} 1220 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mcrsn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 sig_type=std_logic lab=crs}
C {lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 1520 230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=Mdypa l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l58 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1820 230 0 1 {name=l59 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 1820 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mdypb l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l62 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 230 0 1 {name=l63 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 2120 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mdyna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=dy_s}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mdynb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l69 sig_type=std_logic lab=dy_s}
C {lab_pin.sym} 280 400 0 0 {name=l70 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mdyp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l74 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 620 430 0 1 {name=l75 sig_type=std_logic lab=dy}
C {lab_pin.sym} 620 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Mdyn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l77 sig_type=std_logic lab=dy}
C {lab_pin.sym} 880 400 0 0 {name=l78 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 920 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mdnypa l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l82 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1220 430 0 1 {name=l83 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 1220 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=Mdnypb l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l86 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1520 430 0 1 {name=l87 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 1520 400 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mdnyna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 1780 400 0 0 {name=l90 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1820 430 0 1 {name=l91 sig_type=std_logic lab=dny_s}
C {lab_pin.sym} 1820 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=Mdnynb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l93 sig_type=std_logic lab=dny_s}
C {lab_pin.sym} 2080 400 0 0 {name=l94 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2120 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mdnyp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=dny}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mdnyn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l101 sig_type=std_logic lab=dny}
C {lab_pin.sym} 280 600 0 0 {name=l102 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 320 630 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {input chopper, straight and crossed} -60 710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Minspn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} -20 800 0 0 {name=l106 sig_type=std_logic lab=str}
C {lab_pin.sym} 20 830 0 1 {name=l107 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 800 0 1 {name=l108 sig_type=std_logic lab=vss}
T {r about 3k with C1, tau 2 ns; L 0.3u for mid-rail at ss_cold} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Minspp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l109 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} 280 800 0 0 {name=l110 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 320 830 0 1 {name=l111 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mincpn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l113 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} 580 800 0 0 {name=l114 sig_type=std_logic lab=crs}
C {lab_pin.sym} 620 830 0 1 {name=l115 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mincpp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l117 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} 880 800 0 0 {name=l118 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 920 830 0 1 {name=l119 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Minsnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l121 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 1180 800 0 0 {name=l122 sig_type=std_logic lab=str}
C {lab_pin.sym} 1220 830 0 1 {name=l123 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 800 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=Minsnp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l125 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 1480 800 0 0 {name=l126 sig_type=std_logic lab=str_b}
C {lab_pin.sym} 1520 830 0 1 {name=l127 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 800 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mincnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l129 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 1780 800 0 0 {name=l130 sig_type=std_logic lab=crs}
C {lab_pin.sym} 1820 830 0 1 {name=l131 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=Mincnp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l133 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 2080 800 0 0 {name=l134 sig_type=std_logic lab=crs_b}
C {lab_pin.sym} 2120 830 0 1 {name=l135 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {dac: refp on the p side when y is high} -60 910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mdacpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l137 sig_type=std_logic lab=refp}
C {lab_pin.sym} -20 1000 0 0 {name=l138 sig_type=std_logic lab=dy_b}
C {lab_pin.sym} 20 1030 0 1 {name=l139 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} 20 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {pmos alone on refp: 0.8 V leaves it 0.33 V of overdrive at ss_cold} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mdacpn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l141 sig_type=std_logic lab=c1p_i}
C {lab_pin.sym} 280 1000 0 0 {name=l142 sig_type=std_logic lab=dny}
C {lab_pin.sym} 320 1030 0 1 {name=l143 sig_type=std_logic lab=refn}
C {lab_pin.sym} 320 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
T {nmos alone on refn} 360 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mdacnn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l145 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 580 1000 0 0 {name=l146 sig_type=std_logic lab=dy}
C {lab_pin.sym} 620 1030 0 1 {name=l147 sig_type=std_logic lab=refn}
C {lab_pin.sym} 620 1000 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mdacnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l149 sig_type=std_logic lab=refp}
C {lab_pin.sym} 880 1000 0 0 {name=l150 sig_type=std_logic lab=dny_b}
C {lab_pin.sym} 920 1030 0 1 {name=l151 sig_type=std_logic lab=c1n_i}
C {lab_pin.sym} 920 1000 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {C1 summing side} -60 1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mc1ps1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l153 sig_type=std_logic lab=c1p_s}
C {lab_pin.sym} -20 1200 0 0 {name=l154 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 20 1230 0 1 {name=l155 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 20 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {at 0.25 V, strong; opens first} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mc1ps2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l157 sig_type=std_logic lab=c1p_s}
C {lab_pin.sym} 280 1200 0 0 {name=l158 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 320 1230 0 1 {name=l159 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 320 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mc1ns1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l161 sig_type=std_logic lab=c1n_s}
C {lab_pin.sym} 580 1200 0 0 {name=l162 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 620 1230 0 1 {name=l163 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 620 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Mc1ns2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l165 sig_type=std_logic lab=c1n_s}
C {lab_pin.sym} 880 1200 0 0 {name=l166 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 920 1230 0 1 {name=l167 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 920 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {C3: samples its own output, then dumps cross-coupled} -60 1310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mc3pon l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 sig_type=std_logic lab=c3p_o}
C {lab_pin.sym} -20 1400 0 0 {name=l170 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 20 1430 0 1 {name=l171 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1400 0 1 {name=l172 sig_type=std_logic lab=vss}
T {4.2 pF load, under 3k over the swing at ss_cold, where L 0.13u is nearly off at mid-rail} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=Mc3pop l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l173 sig_type=std_logic lab=c3p_o}
C {lab_pin.sym} 280 1400 0 0 {name=l174 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 320 1430 0 1 {name=l175 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1400 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=Mc3non l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l177 sig_type=std_logic lab=c3n_o}
C {lab_pin.sym} 580 1400 0 0 {name=l178 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 620 1430 0 1 {name=l179 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=Mc3nop l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l181 sig_type=std_logic lab=c3n_o}
C {lab_pin.sym} 880 1400 0 0 {name=l182 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 920 1430 0 1 {name=l183 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 1400 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=Mc3sh l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l185 sig_type=std_logic lab=c3p_o}
C {lab_pin.sym} 1180 1400 0 0 {name=l186 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1220 1430 0 1 {name=l187 sig_type=std_logic lab=c3n_o}
C {lab_pin.sym} 1220 1400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {output plates shorted at the common mode (no common-mode charge), L 0.5u for plates near 0.6 V, kept at about 1k because its resistance with C3 adds phase margin} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=Mc3ps1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l189 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 1480 1400 0 0 {name=l190 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1520 1430 0 1 {name=l191 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 1520 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=Mc3ps2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l193 sig_type=std_logic lab=c3p_s}
C {lab_pin.sym} 1780 1400 0 0 {name=l194 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1820 1430 0 1 {name=l195 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1820 1400 0 1 {name=l196 sig_type=std_logic lab=vss}
T {crossed: subtracts 2 v each cycle} 1860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=Mc3ns1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l197 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} 2080 1400 0 0 {name=l198 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2120 1430 0 1 {name=l199 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 2120 1400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mc3ns2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l201 sig_type=std_logic lab=c3n_s}
C {lab_pin.sym} -20 1600 0 0 {name=l202 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 1630 0 1 {name=l203 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 20 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
T {resonator Cg from stage 2, crossed for -g v2} -60 1710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mcgpon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l205 sig_type=std_logic lab=cgp_o}
C {lab_pin.sym} -20 1800 0 0 {name=l206 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 20 1830 0 1 {name=l207 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 20 1800 0 1 {name=l208 sig_type=std_logic lab=vss}
T {13 fF, small switches keep the kick on v2 low} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=Mcgpop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l209 sig_type=std_logic lab=cgp_o}
C {lab_pin.sym} 280 1800 0 0 {name=l210 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 320 1830 0 1 {name=l211 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 320 1800 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Mcgnon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l213 sig_type=std_logic lab=cgn_o}
C {lab_pin.sym} 580 1800 0 0 {name=l214 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 620 1830 0 1 {name=l215 sig_type=std_logic lab=outn2}
C {lab_pin.sym} 620 1800 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=Mcgnop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l217 sig_type=std_logic lab=cgn_o}
C {lab_pin.sym} 880 1800 0 0 {name=l218 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} 920 1830 0 1 {name=l219 sig_type=std_logic lab=outn2}
C {lab_pin.sym} 920 1800 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Mcgsh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l221 sig_type=std_logic lab=cgp_o}
C {lab_pin.sym} 1180 1800 0 0 {name=l222 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1220 1830 0 1 {name=l223 sig_type=std_logic lab=cgn_o}
C {lab_pin.sym} 1220 1800 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=Mcgps1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l225 sig_type=std_logic lab=cgp_s}
C {lab_pin.sym} 1480 1800 0 0 {name=l226 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1520 1830 0 1 {name=l227 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 1520 1800 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=Mcgps2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l229 sig_type=std_logic lab=cgp_s}
C {lab_pin.sym} 1780 1800 0 0 {name=l230 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1820 1830 0 1 {name=l231 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1820 1800 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=Mcgns1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l233 sig_type=std_logic lab=cgn_s}
C {lab_pin.sym} 2080 1800 0 0 {name=l234 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2120 1830 0 1 {name=l235 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 2120 1800 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Mcgns2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l237 sig_type=std_logic lab=cgn_s}
C {lab_pin.sym} -20 2000 0 0 {name=l238 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 2030 0 1 {name=l239 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 20 2000 0 1 {name=l240 sig_type=std_logic lab=vss}
T {reset of C2} -60 2110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=Mrstp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l241 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 2200 0 0 {name=l242 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 2230 0 1 {name=l243 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 20 2200 0 1 {name=l244 sig_type=std_logic lab=vss}
T {long: its leakage integrates on C2} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=Mrstn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l245 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 2200 0 0 {name=l246 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 2230 0 1 {name=l247 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 320 2200 0 1 {name=l248 sig_type=std_logic lab=vss}
