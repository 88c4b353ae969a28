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
C {ipin.sym} -400 -240 0 0 {name=p5 lab=fine[5]}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=fine[4]}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=fine[3]}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=fine[2]}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=fine[1]}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=fine[0]}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l15 sig_type=std_logic lab=out_n}
T {333 ohm sets 0.3 V of swing at 0.9 mA} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=2e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -170 0 1 {name=l17 sig_type=std_logic lab=out_p}
T {2 um wide for matching and current density} 240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l18 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {16u pair leaves 0.23 V on the tail at ss_cold} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l22 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l23 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 30 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=M3 l=0.39u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 150 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 170 180 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 150 0 1 {name=l29 sig_type=std_logic lab=vss}
T {18 tail units (0.9 mA) as one device of 36 fingers of half the unit's 10u width, so it copies the replica unit} 210 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CP0 model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l34 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 430 0 1 {name=l35 sig_type=std_logic lab=plate_p0}
T {unit 1.15 x 1.15 um, 1.3225 um2 clears the 1.30 um2 MIM minimum} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 490 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 460 0 1 {name=l36 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} -40 490 0 0 {name=l37 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 0 520 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 490 0 1 {name=l39 sig_type=std_logic lab=vss}
T {0.5u switch: 1.5 kohm on is 3 ps with the MIM, off it leaves 0.42 fF in series, so a unit moves 1.74 fF} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CP1[1:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l40 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 200 430 0 1 {name=l41 sig_type=std_logic lab=plate_p1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 490 0 0 {name=MP1[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 460 0 1 {name=l42 sig_type=std_logic lab=plate_p1[1:0]}
C {lab_pin.sym} 160 490 0 0 {name=l43 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 200 520 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 490 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CP2[3:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l46 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 400 430 0 1 {name=l47 sig_type=std_logic lab=plate_p2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 490 0 0 {name=MP2[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 460 0 1 {name=l48 sig_type=std_logic lab=plate_p2[3:0]}
C {lab_pin.sym} 360 490 0 0 {name=l49 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 400 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 490 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CP3[7:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l52 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 430 0 1 {name=l53 sig_type=std_logic lab=plate_p3[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 490 0 0 {name=MP3[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 460 0 1 {name=l54 sig_type=std_logic lab=plate_p3[7:0]}
C {lab_pin.sym} 560 490 0 0 {name=l55 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 600 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 490 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CP4[15:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l58 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 430 0 1 {name=l59 sig_type=std_logic lab=plate_p4[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 490 0 0 {name=MP4[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 460 0 1 {name=l60 sig_type=std_logic lab=plate_p4[15:0]}
C {lab_pin.sym} 760 490 0 0 {name=l61 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 800 520 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 490 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CP5[31:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l64 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1000 430 0 1 {name=l65 sig_type=std_logic lab=plate_p5[31:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 490 0 0 {name=MP5[31:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 460 0 1 {name=l66 sig_type=std_logic lab=plate_p5[31:0]}
C {lab_pin.sym} 960 490 0 0 {name=l67 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 1000 520 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 490 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CN0 model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l70 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1400 430 0 1 {name=l71 sig_type=std_logic lab=plate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 490 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 460 0 1 {name=l72 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 1360 490 0 0 {name=l73 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 1400 520 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 490 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CN1[1:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l76 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1600 430 0 1 {name=l77 sig_type=std_logic lab=plate_n1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 490 0 0 {name=MN1[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 460 0 1 {name=l78 sig_type=std_logic lab=plate_n1[1:0]}
C {lab_pin.sym} 1560 490 0 0 {name=l79 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 1600 520 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 490 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CN2[3:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l82 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1800 430 0 1 {name=l83 sig_type=std_logic lab=plate_n2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 490 0 0 {name=MN2[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 460 0 1 {name=l84 sig_type=std_logic lab=plate_n2[3:0]}
C {lab_pin.sym} 1760 490 0 0 {name=l85 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 1800 520 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 490 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CN3[7:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l88 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2000 430 0 1 {name=l89 sig_type=std_logic lab=plate_n3[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 490 0 0 {name=MN3[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 460 0 1 {name=l90 sig_type=std_logic lab=plate_n3[7:0]}
C {lab_pin.sym} 1960 490 0 0 {name=l91 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 2000 520 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 490 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 400 0 0 {name=CN4[15:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 1 {name=l94 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2200 430 0 1 {name=l95 sig_type=std_logic lab=plate_n4[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 490 0 0 {name=MN4[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 460 0 1 {name=l96 sig_type=std_logic lab=plate_n4[15:0]}
C {lab_pin.sym} 2160 490 0 0 {name=l97 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 2200 520 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 490 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CN5[31:0] model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l100 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2400 430 0 1 {name=l101 sig_type=std_logic lab=plate_n5[31:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 490 0 0 {name=MN5[31:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 460 0 1 {name=l102 sig_type=std_logic lab=plate_n5[31:0]}
C {lab_pin.sym} 2360 490 0 0 {name=l103 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 2400 520 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 490 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CDP model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 1 {name=l106 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2800 430 0 1 {name=l107 sig_type=std_logic lab=vss}
T {64th unit of each bank, a dummy under the output's top plate with its bottom plate grounded} 2840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CDN model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=l108 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3000 430 0 1 {name=l109 sig_type=std_logic lab=vss}
