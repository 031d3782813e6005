v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 -160 0 0 {name=p21 lab=vss}
C {iopin.sym} -450 -140 0 0 {name=p22 lab=c1p_i}
C {iopin.sym} -450 -120 0 0 {name=p23 lab=c1p_s}
C {iopin.sym} -450 -100 0 0 {name=p24 lab=c1n_i}
C {iopin.sym} -450 -80 0 0 {name=p25 lab=c1n_s}
C {iopin.sym} -450 -60 0 0 {name=p26 lab=sum_p}
C {iopin.sym} -450 -40 0 0 {name=p27 lab=sum_n}
C {iopin.sym} -450 -20 0 0 {name=p28 lab=outp}
C {iopin.sym} -450 0 0 0 {name=p29 lab=outn}
C {iopin.sym} -450 20 0 0 {name=p30 lab=c3p_o}
C {iopin.sym} -450 40 0 0 {name=p31 lab=c3p_s}
C {iopin.sym} -450 60 0 0 {name=p32 lab=c3n_o}
C {iopin.sym} -450 80 0 0 {name=p33 lab=c3n_s}
C {iopin.sym} -450 100 0 0 {name=p34 lab=cgp_o}
C {iopin.sym} -450 120 0 0 {name=p35 lab=cgp_s}
C {iopin.sym} -450 140 0 0 {name=p36 lab=cgn_o}
C {iopin.sym} -450 160 0 0 {name=p37 lab=cgn_s}
N 0 -290 0 -220 {}
N 120 -290 120 -220 {}
N 0 -350 0 -420 {}
N 120 -350 120 -420 {}
N 0 -220 120 -220 {}
N 0 -420 120 -420 {}
N 400 -290 400 -220 {}
N 520 -290 520 -220 {}
N 640 -290 640 -220 {}
N 760 -290 760 -220 {}
N 880 -290 880 -220 {}
N 1000 -290 1000 -220 {}
N 400 -350 400 -420 {}
N 520 -350 520 -420 {}
N 640 -350 640 -420 {}
N 760 -350 760 -420 {}
N 880 -350 880 -420 {}
N 1000 -350 1000 -420 {}
N 400 -220 520 -220 {}
N 520 -220 640 -220 {}
N 640 -220 760 -220 {}
N 760 -220 880 -220 {}
N 880 -220 1000 -220 {}
N 400 -420 520 -420 {}
N 520 -420 640 -420 {}
N 640 -420 760 -420 {}
N 760 -420 880 -420 {}
N 880 -420 1000 -420 {}
N 1400 -290 1400 -220 {}
N 1520 -290 1520 -220 {}
N 1640 -290 1640 -220 {}
N 1760 -290 1760 -220 {}
N 1880 -290 1880 -220 {}
N 2000 -290 2000 -220 {}
N 2120 -290 2120 -220 {}
N 2240 -290 2240 -220 {}
N 2360 -290 2360 -220 {}
N 2480 -290 2480 -220 {}
N 2600 -290 2600 -220 {}
N 2720 -290 2720 -220 {}
N 1400 -350 1400 -420 {}
N 1520 -350 1520 -420 {}
N 1640 -350 1640 -420 {}
N 1760 -350 1760 -420 {}
N 1880 -350 1880 -420 {}
N 2000 -350 2000 -420 {}
N 2120 -350 2120 -420 {}
N 2240 -350 2240 -420 {}
N 2360 -350 2360 -420 {}
N 2480 -350 2480 -420 {}
N 2600 -350 2600 -420 {}
N 2720 -350 2720 -420 {}
N 1400 -220 1520 -220 {}
N 1520 -220 1640 -220 {}
N 1640 -220 1760 -220 {}
N 1760 -220 1880 -220 {}
N 1880 -220 2000 -220 {}
N 2000 -220 2120 -220 {}
N 2120 -220 2240 -220 {}
N 2240 -220 2360 -220 {}
N 2360 -220 2480 -220 {}
N 2480 -220 2600 -220 {}
N 2600 -220 2720 -220 {}
N 1400 -420 1520 -420 {}
N 1520 -420 1640 -420 {}
N 1640 -420 1760 -420 {}
N 1760 -420 1880 -420 {}
N 1880 -420 2000 -420 {}
N 2000 -420 2120 -420 {}
N 2120 -420 2240 -420 {}
N 2240 -420 2360 -420 {}
N 2360 -420 2480 -420 {}
N 2480 -420 2600 -420 {}
N 2600 -420 2720 -420 {}
N 3000 -290 3000 -220 {}
N 3000 -350 3000 -420 {}
N 0 290 0 220 {}
N 120 290 120 220 {}
N 0 350 0 420 {}
N 120 350 120 420 {}
N 0 220 120 220 {}
N 0 420 120 420 {}
N 400 290 400 220 {}
N 520 290 520 220 {}
N 640 290 640 220 {}
N 760 290 760 220 {}
N 880 290 880 220 {}
N 1000 290 1000 220 {}
N 400 350 400 420 {}
N 520 350 520 420 {}
N 640 350 640 420 {}
N 760 350 760 420 {}
N 880 350 880 420 {}
N 1000 350 1000 420 {}
N 400 220 520 220 {}
N 520 220 640 220 {}
N 640 220 760 220 {}
N 760 220 880 220 {}
N 880 220 1000 220 {}
N 400 420 520 420 {}
N 520 420 640 420 {}
N 640 420 760 420 {}
N 760 420 880 420 {}
N 880 420 1000 420 {}
N 1400 290 1400 220 {}
N 1520 290 1520 220 {}
N 1640 290 1640 220 {}
N 1760 290 1760 220 {}
N 1880 290 1880 220 {}
N 2000 290 2000 220 {}
N 2120 290 2120 220 {}
N 2240 290 2240 220 {}
N 2360 290 2360 220 {}
N 2480 290 2480 220 {}
N 2600 290 2600 220 {}
N 2720 290 2720 220 {}
N 1400 350 1400 420 {}
N 1520 350 1520 420 {}
N 1640 350 1640 420 {}
N 1760 350 1760 420 {}
N 1880 350 1880 420 {}
N 2000 350 2000 420 {}
N 2120 350 2120 420 {}
N 2240 350 2240 420 {}
N 2360 350 2360 420 {}
N 2480 350 2480 420 {}
N 2600 350 2600 420 {}
N 2720 350 2720 420 {}
N 1400 220 1520 220 {}
N 1520 220 1640 220 {}
N 1640 220 1760 220 {}
N 1760 220 1880 220 {}
N 1880 220 2000 220 {}
N 2000 220 2120 220 {}
N 2120 220 2240 220 {}
N 2240 220 2360 220 {}
N 2360 220 2480 220 {}
N 2480 220 2600 220 {}
N 2600 220 2720 220 {}
N 1400 420 1520 420 {}
N 1520 420 1640 420 {}
N 1640 420 1760 420 {}
N 1760 420 1880 420 {}
N 1880 420 2000 420 {}
N 2000 420 2120 420 {}
N 2120 420 2240 420 {}
N 2240 420 2360 420 {}
N 2360 420 2480 420 {}
N 2480 420 2600 420 {}
N 2600 420 2720 420 {}
N 3000 290 3000 220 {}
N 3000 350 3000 420 {}
N 120 -220 120 -150 {}
N 120 -150 1360 -150 {}
N 1360 -150 2960 -150 {}
N 1400 220 1360 220 {}
N 1360 220 1360 -150 {}
N 3000 220 2960 220 {}
N 2960 220 2960 -150 {}
N -60 -150 120 -150 {}
N 120 220 120 150 {}
N 120 150 1320 150 {}
N 1320 150 2920 150 {}
N 1400 -220 1320 -220 {}
N 1320 -220 1320 150 {}
N 3000 -220 2920 -220 {}
N 2920 -220 2920 150 {}
N -60 150 120 150 {}
N -60 -420 0 -420 {}
N 1000 -220 1180 -220 {}
N 1000 -420 1180 -420 {}
N 2720 -420 2900 -420 {}
N 3000 -420 3100 -420 {}
N -60 420 0 420 {}
N 1000 220 1180 220 {}
N 1000 420 1180 420 {}
N 2720 420 2900 420 {}
N 3000 420 3100 420 {}
T {ports} -470 -220 0 0 0.4 0.4 {}
T {c3p_s, c3n_s, cgp_s and cgn_s connect nothing:} -470 200 0 0 0.2 0.2 {}
T {the C3 and Cg top plates sit on the crossed} -470 222 0 0 0.2 0.2 {}
T {C1 summing node and share its switches} -470 244 0 0 0.2 0.2 {}
T {top plates (PLUS) face the centre line} -470 300 0 0 0.2 0.2 {}
T {operating point at tt: hold bench, end of} -470 322 0 0 0.2 0.2 {}
T {phase 1 / end of phase 2, cycles 12 and 13} -470 344 0 0 0.2 0.2 {}
L 8 -100 0 3300 0 {dash=4}
T {centre line} 3150 -30 0 0 0.2 0.2 {}
T {C1 = 2 Cu} -50 -640 0 0 0.4 0.4 {}
T {C2 = 6 Cu} 350 -640 0 0 0.4 0.4 {}
T {C3 = 12 Cu, crossed} 1350 -640 0 0 0.4 0.4 {}
T {Cg = 0.0064 C2} 2950 -640 0 0 0.4 0.4 {}
T {C1p_0, C1p_1 and C1n_0, C1n_1, 15.2u square} -50 -600 0 0 0.2 0.2 {}
T {Cu 350 fF: kT/C and C3/C2 matching} -50 -578 0 0 0.2 0.2 {}
T {C2p_0 to C2p_5 and C2n_0 to C2n_5, 15.2u square} 350 -600 0 0 0.2 0.2 {}
T {C3p_0 to C3p_11 and C3n_0 to C3n_11, 15.2u square; the top plates of C3p} 1350 -600 0 0 0.2 0.2 {}
T {sit on c1n_s and those of C3n on c1p_s, so C3 subtracts twice the held state} 1350 -578 0 0 0.2 0.2 {}
T {Cgp and Cgn, 2.9u square, 13 fF:} 2950 -600 0 0 0.2 0.2 {}
T {30 % off costs under 1 dB; crossed for -g v2} 2950 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -320 2 0 {name=C1p_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 120 -320 2 0 {name=C1p_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 400 -320 2 0 {name=C2p_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 520 -320 2 0 {name=C2p_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 640 -320 2 0 {name=C2p_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 760 -320 2 0 {name=C2p_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 880 -320 2 0 {name=C2p_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1000 -320 2 0 {name=C2p_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1400 -320 2 0 {name=C3p_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1520 -320 2 0 {name=C3p_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1640 -320 2 0 {name=C3p_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1760 -320 2 0 {name=C3p_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1880 -320 2 0 {name=C3p_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2000 -320 2 0 {name=C3p_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2120 -320 2 0 {name=C3p_6 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2240 -320 2 0 {name=C3p_7 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2360 -320 2 0 {name=C3p_8 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2480 -320 2 0 {name=C3p_9 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2600 -320 2 0 {name=C3p_10 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2720 -320 2 0 {name=C3p_11 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3000 -320 2 0 {name=Cgp model=cap_cmim w=2.9u l=2.9u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1n_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 120 320 0 0 {name=C1n_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=C2n_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=C2n_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 640 320 0 0 {name=C2n_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 760 320 0 0 {name=C2n_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 880 320 0 0 {name=C2n_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=C2n_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=C3n_0 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1520 320 0 0 {name=C3n_1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1640 320 0 0 {name=C3n_2 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1760 320 0 0 {name=C3n_3 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1880 320 0 0 {name=C3n_4 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2000 320 0 0 {name=C3n_5 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2120 320 0 0 {name=C3n_6 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2240 320 0 0 {name=C3n_7 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2360 320 0 0 {name=C3n_8 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2480 320 0 0 {name=C3n_9 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=C3n_10 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2720 320 0 0 {name=C3n_11 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3000 320 0 0 {name=Cgn model=cap_cmim w=2.9u l=2.9u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} -60 -150 0 0 {name=l1 sig_type=std_logic lab=c1p_s}
T {c1p_s: 0.28 V / 0.31 V} 150 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 150 0 0 {name=l2 sig_type=std_logic lab=c1n_s}
T {c1n_s: 0.28 V / 0.31 V} 150 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -420 0 0 {name=l3 sig_type=std_logic lab=c1p_i}
T {0.60 V / 0.80 V (y high)} -40 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -220 0 1 {name=l5 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1180 -420 0 1 {name=l7 sig_type=std_logic lab=outp}
T {outp: 0.41 to 0.61 V held, 0.50 V common mode} 420 -480 0 0 0.2 0.2 {}
T {sum_p: 0.31 V} 1020 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 -420 0 1 {name=l9 sig_type=std_logic lab=c3p_o}
T {c3p_o: follows outp / 0.53 V} 1420 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 -420 0 1 {name=l11 sig_type=std_logic lab=cgp_o}
C {lab_pin.sym} -60 420 0 0 {name=l12 sig_type=std_logic lab=c1n_i}
T {0.60 V / 0.40 V (y high)} -40 378 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 220 0 1 {name=l14 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1180 420 0 1 {name=l16 sig_type=std_logic lab=outn}
T {outn: 0.41 to 0.61 V held, 0.50 V common mode} 420 460 0 0 0.2 0.2 {}
T {sum_n: 0.31 V} 1020 178 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 420 0 1 {name=l18 sig_type=std_logic lab=c3n_o}
T {c3n_o: follows outn / 0.53 V} 1420 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 420 0 1 {name=l20 sig_type=std_logic lab=cgn_o}
