v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wide pair, so its gate sits low and the shared tail keeps its Vdsat at the crossing} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=swing}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=M8 l=0.39u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 150 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 170 180 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {15 tail units, about 0.83 mA at tt with the replica's share for the pair's off side; the swing node's slope is this current over its load} 210 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M6 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l20 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -170 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {wide diode keeps the mirror node high enough for the pair at ss} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M7 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l24 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -170 0 1 {name=l25 sig_type=std_logic lab=swing}
C {lab_pin.sym} 320 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {1:1 copy of the diode current} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l28 sig_type=std_logic lab=swing}
C {lab_pin.sym} 620 -170 0 1 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 -200 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {first inverter sized against its own kT/C noise, not for the least swing load} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l32 sig_type=std_logic lab=swing}
C {lab_pin.sym} 620 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l36 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 -170 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -200 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {drives the arbiter input and one inv_2, about 54 fF} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M12 l=0.13u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l40 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l43 sig_type=std_logic lab=swing}
C {lab_pin.sym} 1200 -70 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire loads} 1240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1300 -70 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1400 -70 0 1 {name=l48 sig_type=std_logic lab=vss}
