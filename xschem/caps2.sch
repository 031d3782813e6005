v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 -160 0 0 {name=p19 lab=vss}
C {iopin.sym} -450 -140 0 0 {name=p20 lab=cip_o}
C {iopin.sym} -450 -120 0 0 {name=p21 lab=cip_s}
C {iopin.sym} -450 -100 0 0 {name=p22 lab=cin_o}
C {iopin.sym} -450 -80 0 0 {name=p23 lab=cin_s}
C {iopin.sym} -450 -60 0 0 {name=p24 lab=cdp_o}
C {iopin.sym} -450 -40 0 0 {name=p25 lab=cdp_s}
C {iopin.sym} -450 -20 0 0 {name=p26 lab=cdn_o}
C {iopin.sym} -450 0 0 0 {name=p27 lab=cdn_s}
C {iopin.sym} -450 20 0 0 {name=p28 lab=sum_p}
C {iopin.sym} -450 40 0 0 {name=p29 lab=sum_n}
C {iopin.sym} -450 60 0 0 {name=p30 lab=outp}
C {iopin.sym} -450 80 0 0 {name=p31 lab=outn}
C {iopin.sym} -450 100 0 0 {name=p32 lab=c3p_o}
C {iopin.sym} -450 120 0 0 {name=p33 lab=c3p_s}
C {iopin.sym} -450 140 0 0 {name=p34 lab=c3n_o}
C {iopin.sym} -450 160 0 0 {name=p35 lab=c3n_s}
N 0 -290 0 -220 {}
N 120 -290 120 -220 {}
N 240 -290 240 -220 {}
N 0 -350 0 -420 {}
N 120 -350 120 -420 {}
N 240 -350 240 -420 {}
N 0 -220 120 -220 {}
N 120 -220 240 -220 {}
N 0 -420 120 -420 {}
N 120 -420 240 -420 {}
N 400 -290 400 -220 {}
N 520 -290 520 -220 {}
N 400 -350 400 -420 {}
N 520 -350 520 -420 {}
N 400 -220 520 -220 {}
N 400 -420 520 -420 {}
N 720 -290 720 -220 {}
N 720 -350 720 -420 {}
N 850 -290 850 -220 {}
N 970 -290 970 -220 {}
N 1090 -290 1090 -220 {}
N 1210 -290 1210 -220 {}
N 1330 -290 1330 -220 {}
N 1450 -290 1450 -220 {}
N 850 -350 850 -420 {}
N 970 -350 970 -420 {}
N 1090 -350 1090 -420 {}
N 1210 -350 1210 -420 {}
N 1330 -350 1330 -420 {}
N 1450 -350 1450 -420 {}
N 850 -220 970 -220 {}
N 970 -220 1090 -220 {}
N 1090 -220 1210 -220 {}
N 1210 -220 1330 -220 {}
N 1330 -220 1450 -220 {}
N 850 -420 970 -420 {}
N 970 -420 1090 -420 {}
N 1090 -420 1210 -420 {}
N 1210 -420 1330 -420 {}
N 1330 -420 1450 -420 {}
N 1900 -290 1900 -220 {}
N 2020 -290 2020 -220 {}
N 2140 -290 2140 -220 {}
N 2260 -290 2260 -220 {}
N 2380 -290 2380 -220 {}
N 2500 -290 2500 -220 {}
N 2620 -290 2620 -220 {}
N 2740 -290 2740 -220 {}
N 2860 -290 2860 -220 {}
N 2980 -290 2980 -220 {}
N 3100 -290 3100 -220 {}
N 3220 -290 3220 -220 {}
N 1900 -350 1900 -420 {}
N 2020 -350 2020 -420 {}
N 2140 -350 2140 -420 {}
N 2260 -350 2260 -420 {}
N 2380 -350 2380 -420 {}
N 2500 -350 2500 -420 {}
N 2620 -350 2620 -420 {}
N 2740 -350 2740 -420 {}
N 2860 -350 2860 -420 {}
N 2980 -350 2980 -420 {}
N 3100 -350 3100 -420 {}
N 3220 -350 3220 -420 {}
N 1900 -220 2020 -220 {}
N 2020 -220 2140 -220 {}
N 2140 -220 2260 -220 {}
N 2260 -220 2380 -220 {}
N 2380 -220 2500 -220 {}
N 2500 -220 2620 -220 {}
N 2620 -220 2740 -220 {}
N 2740 -220 2860 -220 {}
N 2860 -220 2980 -220 {}
N 2980 -220 3100 -220 {}
N 3100 -220 3220 -220 {}
N 1900 -420 2020 -420 {}
N 2020 -420 2140 -420 {}
N 2140 -420 2260 -420 {}
N 2260 -420 2380 -420 {}
N 2380 -420 2500 -420 {}
N 2500 -420 2620 -420 {}
N 2620 -420 2740 -420 {}
N 2740 -420 2860 -420 {}
N 2860 -420 2980 -420 {}
N 2980 -420 3100 -420 {}
N 3100 -420 3220 -420 {}
N 0 290 0 220 {}
N 120 290 120 220 {}
N 240 290 240 220 {}
N 0 350 0 420 {}
N 120 350 120 420 {}
N 240 350 240 420 {}
N 0 220 120 220 {}
N 120 220 240 220 {}
N 0 420 120 420 {}
N 120 420 240 420 {}
N 400 290 400 220 {}
N 520 290 520 220 {}
N 400 350 400 420 {}
N 520 350 520 420 {}
N 400 220 520 220 {}
N 400 420 520 420 {}
N 720 290 720 220 {}
N 720 350 720 420 {}
N 850 290 850 220 {}
N 970 290 970 220 {}
N 1090 290 1090 220 {}
N 1210 290 1210 220 {}
N 1330 290 1330 220 {}
N 1450 290 1450 220 {}
N 850 350 850 420 {}
N 970 350 970 420 {}
N 1090 350 1090 420 {}
N 1210 350 1210 420 {}
N 1330 350 1330 420 {}
N 1450 350 1450 420 {}
N 850 220 970 220 {}
N 970 220 1090 220 {}
N 1090 220 1210 220 {}
N 1210 220 1330 220 {}
N 1330 220 1450 220 {}
N 850 420 970 420 {}
N 970 420 1090 420 {}
N 1090 420 1210 420 {}
N 1210 420 1330 420 {}
N 1330 420 1450 420 {}
N 1900 290 1900 220 {}
N 2020 290 2020 220 {}
N 2140 290 2140 220 {}
N 2260 290 2260 220 {}
N 2380 290 2380 220 {}
N 2500 290 2500 220 {}
N 2620 290 2620 220 {}
N 2740 290 2740 220 {}
N 2860 290 2860 220 {}
N 2980 290 2980 220 {}
N 3100 290 3100 220 {}
N 3220 290 3220 220 {}
N 1900 350 1900 420 {}
N 2020 350 2020 420 {}
N 2140 350 2140 420 {}
N 2260 350 2260 420 {}
N 2380 350 2380 420 {}
N 2500 350 2500 420 {}
N 2620 350 2620 420 {}
N 2740 350 2740 420 {}
N 2860 350 2860 420 {}
N 2980 350 2980 420 {}
N 3100 350 3100 420 {}
N 3220 350 3220 420 {}
N 1900 220 2020 220 {}
N 2020 220 2140 220 {}
N 2140 220 2260 220 {}
N 2260 220 2380 220 {}
N 2380 220 2500 220 {}
N 2500 220 2620 220 {}
N 2620 220 2740 220 {}
N 2740 220 2860 220 {}
N 2860 220 2980 220 {}
N 2980 220 3100 220 {}
N 3100 220 3220 220 {}
N 1900 420 2020 420 {}
N 2020 420 2140 420 {}
N 2140 420 2260 420 {}
N 2260 420 2380 420 {}
N 2380 420 2500 420 {}
N 2500 420 2620 420 {}
N 2620 420 2740 420 {}
N 2740 420 2860 420 {}
N 2860 420 2980 420 {}
N 2980 420 3100 420 {}
N 3100 420 3220 420 {}
N 240 -220 240 -150 {}
N 520 -220 520 -150 {}
N 720 -220 720 -150 {}
N -60 -150 240 -150 {}
N 240 -150 520 -150 {}
N 520 -150 720 -150 {}
N 720 -150 1860 -150 {}
N 1900 220 1860 220 {}
N 1860 220 1860 -150 {}
N -60 -420 0 -420 {}
N 520 -420 580 -420 {}
N 1450 -220 1630 -220 {}
N 1540 -220 1540 -250 {}
N 1450 -420 1630 -420 {}
N 1540 -420 1540 -450 {}
N 3220 -420 3320 -420 {}
N 240 220 240 150 {}
N 520 220 520 150 {}
N 720 220 720 150 {}
N -60 150 240 150 {}
N 240 150 520 150 {}
N 520 150 720 150 {}
N 720 150 1820 150 {}
N 1900 -220 1820 -220 {}
N 1820 -220 1820 150 {}
N -60 420 0 420 {}
N 520 420 580 420 {}
N 1450 220 1630 220 {}
N 1540 220 1540 250 {}
N 1450 420 1630 420 {}
N 1540 420 1540 450 {}
N 3220 420 3320 420 {}
T {ports} -470 -220 0 0 0.4 0.4 {}
T {cdp_s, cdn_s, c3p_s and c3n_s connect nothing:} -470 200 0 0 0.2 0.2 {}
T {the dac and C3 top plates sit on the input} -470 222 0 0 0.2 0.2 {}
T {summing node and share its switches} -470 244 0 0 0.2 0.2 {}
T {top plates (PLUS) face the centre line} -470 300 0 0 0.2 0.2 {}
T {operating point at tt: hold2 bench, end of} -470 322 0 0 0.2 0.2 {}
T {phase 1 / end of phase 2, cycles 20 and 21} -470 344 0 0 0.2 0.2 {}
L 8 -100 0 3350 0 {dash=4}
T {centre line} 3200 -30 0 0 0.2 0.2 {}
T {wire loads: estimated routes} -100 -780 0 0 0.2 0.2 {}
T {input 3 Cu2, dac 2 Cu2} -50 -640 0 0 0.4 0.4 {}
T {C2 = 6 Cu2} 800 -640 0 0 0.4 0.4 {}
T {C3 = 12 Cu2, crossed} 1850 -640 0 0 0.4 0.4 {}
T {Cip_0 to Cip_2, Cdp_0, Cdp_1 and the n half, 5.7u square} -50 -600 0 0 0.2 0.2 {}
T {Cu2 50 fF: stage-2 noise is shaped} -50 -578 0 0 0.2 0.2 {}
T {C2p_0 to C2p_5 and C2n_0 to C2n_5, 5.7u square} 800 -600 0 0 0.2 0.2 {}
T {C3p_0 to C3p_11 and C3n_0 to C3n_11, 5.7u square; the top plates of C3p} 1850 -600 0 0 0.2 0.2 {}
T {sit on cin_s and those of C3n on cip_s} 1850 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -320 2 0 {name=Cip_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 120 -320 2 0 {name=Cip_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 -320 2 0 {name=Cip_2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 400 -320 2 0 {name=Cdp_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 520 -320 2 0 {name=Cdp_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 720 -320 2 0 {name=Ccmp model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 850 -320 2 0 {name=C2p_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 970 -320 2 0 {name=C2p_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1090 -320 2 0 {name=C2p_2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1210 -320 2 0 {name=C2p_3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1330 -320 2 0 {name=C2p_4 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1450 -320 2 0 {name=C2p_5 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1900 -320 2 0 {name=C3p_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2020 -320 2 0 {name=C3p_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2140 -320 2 0 {name=C3p_2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2260 -320 2 0 {name=C3p_3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2380 -320 2 0 {name=C3p_4 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2500 -320 2 0 {name=C3p_5 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2620 -320 2 0 {name=C3p_6 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2740 -320 2 0 {name=C3p_7 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2860 -320 2 0 {name=C3p_8 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2980 -320 2 0 {name=C3p_9 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3100 -320 2 0 {name=C3p_10 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3220 -320 2 0 {name=C3p_11 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=Cin_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 120 320 0 0 {name=Cin_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 320 0 0 {name=Cin_2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=Cdn_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=Cdn_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=Ccmn model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 850 320 0 0 {name=C2n_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 970 320 0 0 {name=C2n_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1090 320 0 0 {name=C2n_2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1210 320 0 0 {name=C2n_3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1330 320 0 0 {name=C2n_4 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1450 320 0 0 {name=C2n_5 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1900 320 0 0 {name=C3n_0 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2020 320 0 0 {name=C3n_1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2140 320 0 0 {name=C3n_2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2260 320 0 0 {name=C3n_3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2380 320 0 0 {name=C3n_4 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2500 320 0 0 {name=C3n_5 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2620 320 0 0 {name=C3n_6 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2740 320 0 0 {name=C3n_7 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2860 320 0 0 {name=C3n_8 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2980 320 0 0 {name=C3n_9 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3100 320 0 0 {name=C3n_10 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3220 320 0 0 {name=C3n_11 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} -60 -150 0 0 {name=l1 sig_type=std_logic lab=cip_s}
T {cip_s: 0.33 V / 0.31 V} 80 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -420 0 0 {name=l2 sig_type=std_logic lab=cip_o}
T {0.50 V / 0.50 V} -40 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -420 0 1 {name=l3 sig_type=std_logic lab=cdp_o}
T {0.64 V / 0.40 V (y high)} 400 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
T {common-mode anchor:} 680 -524 0 0 0.2 0.2 {}
T {pulls the summing node} 680 -502 0 0 0.2 0.2 {}
T {to vsref every cycle} 680 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1630 -220 0 1 {name=l5 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/cap_cpara.sym} 1540 -280 2 0 {name=Cw_sum_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1540 -310 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1630 -420 0 1 {name=l7 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 1540 -480 2 0 {name=Cw_outp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1540 -510 0 1 {name=l8 sig_type=std_logic lab=vss}
T {outp: 0.50 V common mode} 870 -480 0 0 0.2 0.2 {}
T {sum_p: 0.30 V / 0.31 V} 1470 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -420 0 1 {name=l9 sig_type=std_logic lab=c3p_o}
T {c3p_o: follows outp / 0.49 V} 1920 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 150 0 0 {name=l10 sig_type=std_logic lab=cin_s}
T {cin_s: 0.33 V / 0.31 V} 80 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 420 0 0 {name=l11 sig_type=std_logic lab=cin_o}
T {0.50 V / 0.50 V} -40 378 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 420 0 1 {name=l12 sig_type=std_logic lab=cdn_o}
T {0.64 V / 0.80 V (y high)} 400 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 420 0 1 {name=l13 sig_type=std_logic lab=vss}
T {common-mode anchor:} 680 480 0 0 0.2 0.2 {}
T {pulls the summing node} 680 502 0 0 0.2 0.2 {}
T {to vsref every cycle} 680 524 0 0 0.2 0.2 {}
C {lab_pin.sym} 1630 220 0 1 {name=l14 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/cap_cpara.sym} 1540 280 0 0 {name=Cw_sum_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1540 310 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1630 420 0 1 {name=l16 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1540 480 0 0 {name=Cw_outn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1540 510 0 1 {name=l17 sig_type=std_logic lab=vss}
T {outn: 0.50 V common mode} 870 460 0 0 0.2 0.2 {}
T {sum_n: 0.30 V / 0.31 V} 1470 178 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 420 0 1 {name=l18 sig_type=std_logic lab=c3n_o}
T {c3n_o: follows outn / 0.49 V} 1920 460 0 0 0.2 0.2 {}
