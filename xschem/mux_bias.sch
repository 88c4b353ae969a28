v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=vbn}
C {opin.sym} -250 -300 0 0 {name=p2 lab=vbm}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -230 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MREF l=0.39u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 100 0 0 {name=p6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 130 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p8 sig_type=std_logic lab=vss}
T {one tail unit, 50 uA} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MMIR l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=p10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -70 0 1 {name=p11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -100 0 1 {name=p12 sig_type=std_logic lab=vdd}
T {mirror input, long L for matching; at 50 uA its Vsg leaves MREF's drain above the knee at ss (at 100 uA it left 0.14 V, and the mux tails 22 % short)} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MOUT l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=p14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -70 0 1 {name=p15 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 320 -100 0 1 {name=p16 sig_type=std_logic lab=vdd}
T {1:6, 300 uA into the diodes} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MDIODE l=0.39u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=p17 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 280 100 0 0 {name=p18 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 320 130 0 1 {name=p19 sig_type=std_logic lab=diode_source}
C {lab_pin.sym} 320 100 0 1 {name=p20 sig_type=std_logic lab=vss}
T {six tail units at 50 uA each; 1/gm near 280 ohm holds vbm while mux tails turn on} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MSWITCH l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p21 sig_type=std_logic lab=diode_source}
C {lab_pin.sym} 280 300 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=p24 sig_type=std_logic lab=vss}
T {always on, 6/16 of a mux source switch, so the diodes see the same source drop as a mux tail} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=CWIRE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=p25 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 600 130 0 0 {name=p26 sig_type=std_logic lab=vss}
T {vbm line to seven muxes, estimate} 620 90 0 0 0.2 0.2 {}
