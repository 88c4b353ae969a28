v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a_p}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=a_n}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=b_p}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=b_n}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=sel_a}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=sel_b}
C {opin.sym} -600 -160 0 0 {name=p7 lab=out_p}
C {opin.sym} -600 -120 0 0 {name=p8 lab=out_n}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=p13 sig_type=std_logic lab=out_n}
T {375 ohm, 0.3 V at 0.8 mA} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=2e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -270 0 1 {name=p15 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=p16 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 -270 0 1 {name=p17 sig_type=std_logic lab=vss}
T {wire to the next mux, estimate} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=p18 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 700 -270 0 1 {name=p19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MA1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=p20 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -220 -100 0 0 {name=p21 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -180 -70 0 1 {name=p22 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -180 -100 0 1 {name=p23 sig_type=std_logic lab=vss}
T {same pair as delay_cell, so every tap sees one cell input} -140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MA2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p24 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 -100 0 0 {name=p25 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 20 -70 0 1 {name=p26 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 -100 0 1 {name=p27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=MNA1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=p28 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -220 -250 0 0 {name=p29 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -180 -220 0 1 {name=p30 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -180 -250 0 1 {name=p31 sig_type=std_logic lab=vss}
T {drain and source on the opposite output cancel the pair's Cgd, so a tap sees the same load whether this mux is off or passing the other tap} -140 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNA2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=p32 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 -250 0 0 {name=p33 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 20 -220 0 1 {name=p34 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 20 -250 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MTAILA l=0.39u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=p36 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -120 100 0 0 {name=p37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 130 0 1 {name=p38 sig_type=std_logic lab=src_a}
C {lab_pin.sym} -80 100 0 1 {name=p39 sig_type=std_logic lab=vss}
T {16 tail units of 10u/0.39u on the mux bias line, 0.8 mA} -40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MB1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=p56 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 480 -100 0 0 {name=p57 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 520 -70 0 1 {name=p58 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 520 -100 0 1 {name=p59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MB2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=p60 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 680 -100 0 0 {name=p61 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 720 -70 0 1 {name=p62 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 720 -100 0 1 {name=p63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MNB1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=p64 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 480 -250 0 0 {name=p65 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 520 -220 0 1 {name=p66 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 520 -250 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MNB2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=p68 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 -250 0 0 {name=p69 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 720 -220 0 1 {name=p70 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 720 -250 0 1 {name=p71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MTAILB l=0.39u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p72 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 580 100 0 0 {name=p73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 130 0 1 {name=p74 sig_type=std_logic lab=src_b}
C {lab_pin.sym} 620 100 0 1 {name=p75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MSWA l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=p140 sig_type=std_logic lab=src_a}
C {lab_pin.sym} -120 300 0 0 {name=p141 sig_type=std_logic lab=sel_a}
C {lab_pin.sym} -80 330 0 1 {name=p142 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=p143 sig_type=std_logic lab=vss}
T {source switch, about 21 mV at 0.8 mA; a switched tail gate would draw charge from the bias line at every code change} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MSWB l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p144 sig_type=std_logic lab=src_b}
C {lab_pin.sym} 580 300 0 0 {name=p145 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 620 330 0 1 {name=p146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=p147 sig_type=std_logic lab=vss}
T {source switch, about 21 mV at 0.8 mA; a switched tail gate would draw charge from the bias line at every code change} 660 280 0 0 0.2 0.2 {}
