v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=p9 sig_type=std_logic lab=out_n}
T {375 ohm, 0.3 V at 0.8 mA} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=2e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -270 0 1 {name=p11 sig_type=std_logic lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=p12 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -40 -100 0 0 {name=p13 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 -70 0 1 {name=p14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 -100 0 1 {name=p15 sig_type=std_logic lab=vss}
T {widened with the current to keep the first cut's density and gain of about 1.2} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p16 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 260 -100 0 0 {name=p17 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 300 -70 0 1 {name=p18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -100 0 1 {name=p19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 100 0 0 {name=MTAIL l=0.39u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 70 0 1 {name=p20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 110 100 0 0 {name=p21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 150 130 0 1 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 100 0 1 {name=p23 sig_type=std_logic lab=vss}
T {16 tail units of 10u/0.39u, 0.8 mA} 190 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=p24 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 -270 0 1 {name=p25 sig_type=std_logic lab=vss}
T {wire to next cell and mux, estimate} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=p26 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 700 -270 0 1 {name=p27 sig_type=std_logic lab=vss}
