v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=swap_b}
C {opin.sym} -400 -240 0 0 {name=p5 lab=early}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {crossbar} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSTRAIGHT1N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=in_first}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {all eight gates alike, so a and b carry equal loads} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSTRAIGHT1P l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=in_first}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 170 0 1 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {3u/4.5u keeps the request edge close behind the pin} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCROSS1N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l16 sig_type=std_logic lab=in_first}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 430 0 1 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {as MSTRAIGHT1N} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MCROSS1P l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=in_first}
C {lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 570 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {as MSTRAIGHT1P} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSTRAIGHT2N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l24 sig_type=std_logic lab=in_second}
C {lab_pin.sym} -20 800 0 0 {name=l25 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 830 0 1 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 800 0 1 {name=l27 sig_type=std_logic lab=vss}
T {as MSTRAIGHT1N} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSTRAIGHT2P l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l28 sig_type=std_logic lab=in_second}
C {lab_pin.sym} -20 1000 0 0 {name=l29 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 970 0 1 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1000 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {as MSTRAIGHT1P} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MCROSS2N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l32 sig_type=std_logic lab=in_second}
C {lab_pin.sym} -20 1200 0 0 {name=l33 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 1230 0 1 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {as MSTRAIGHT1N} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MCROSS2P l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l36 sig_type=std_logic lab=in_second}
C {lab_pin.sym} -20 1400 0 0 {name=l37 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 1370 0 1 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1400 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {as MSTRAIGHT1P} 60 1380 0 0 0.2 0.2 {}
T {request buffers} 1060 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MBUFFER1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l40 sig_type=std_logic lab=request_first_b}
C {lab_pin.sym} 1080 0 0 0 {name=l41 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 1120 30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l43 sig_type=std_logic lab=vss}
T {small, light load on the request} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MBUFFER1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l44 sig_type=std_logic lab=request_first_b}
C {lab_pin.sym} 1080 200 0 0 {name=l45 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 1120 170 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 200 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {drives the filter clear and first_on} 1160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MENABLE1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l48 sig_type=std_logic lab=first_on}
C {lab_pin.sym} 1080 400 0 0 {name=l49 sig_type=std_logic lab=request_first_b}
C {lab_pin.sym} 1120 430 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l51 sig_type=std_logic lab=vss}
T {enables the reset side of the hold latch} 1160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MENABLE1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 1 {name=l52 sig_type=std_logic lab=first_on}
C {lab_pin.sym} 1080 600 0 0 {name=l53 sig_type=std_logic lab=request_first_b}
C {lab_pin.sym} 1120 570 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {2:1 for even edges at ss} 1160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MBUFFER2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l56 sig_type=std_logic lab=request_second_b}
C {lab_pin.sym} 1080 800 0 0 {name=l57 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 1120 830 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l59 sig_type=std_logic lab=vss}
T {as MBUFFER1N} 1160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MBUFFER2P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l60 sig_type=std_logic lab=request_second_b}
C {lab_pin.sym} 1080 1000 0 0 {name=l61 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 1120 970 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1000 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {as MBUFFER1P} 1160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MENABLE2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l64 sig_type=std_logic lab=second_on}
C {lab_pin.sym} 1080 1200 0 0 {name=l65 sig_type=std_logic lab=request_second_b}
C {lab_pin.sym} 1120 1230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1200 0 1 {name=l67 sig_type=std_logic lab=vss}
T {as MENABLE1N} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MENABLE2P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1430 0 1 {name=l68 sig_type=std_logic lab=second_on}
C {lab_pin.sym} 1080 1400 0 0 {name=l69 sig_type=std_logic lab=request_second_b}
C {lab_pin.sym} 1120 1370 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1400 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {as MENABLE1P} 1160 1380 0 0 0.2 0.2 {}
T {mutex} 2160 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MMUTEX1PRE l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l72 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 2180 0 0 0 {name=l73 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 2220 -30 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {restores the node fully between compares, half size left 0.19 ps of hysteresis at ss_cold} 2260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MMUTEX1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l76 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 2180 200 0 0 {name=l77 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 2220 170 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 200 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {completes the NAND and holds the losing node high} 2260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MMUTEX1LOAD l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l80 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 2180 400 0 0 {name=l81 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 2220 370 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 400 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {ratioed load lifts the metastable point to 0.70-0.79 V, into strong inversion, and turns off once granted} 2260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MMUTEX1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l84 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 2180 600 0 0 {name=l85 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 2220 630 0 1 {name=l86 sig_type=std_logic lab=mutex_first_mid}
C {lab_pin.sym} 2220 600 0 1 {name=l87 sig_type=std_logic lab=vss}
T {cross-coupled device stays saturated, tau 23 ps at tt and 34 ps at ss_hot} 2260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MMUTEX1REQ l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l88 sig_type=std_logic lab=mutex_first_mid}
C {lab_pin.sym} 2180 800 0 0 {name=l89 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 2220 830 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 800 0 1 {name=l91 sig_type=std_logic lab=vss}
T {wide, so it barely degenerates the device above} 2260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=MMUTEX1MID l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 1 {name=l92 sig_type=std_logic lab=mutex_first_mid}
C {lab_pin.sym} 2180 1000 0 0 {name=l93 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 2220 970 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1000 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {resets the stack node each cycle, else it carries the last decision} 2260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=MMUTEX2PRE l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1230 0 1 {name=l96 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 2180 1200 0 0 {name=l97 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 2220 1170 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1200 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {as MMUTEX1PRE} 2260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MMUTEX2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 1 {name=l100 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 2180 1400 0 0 {name=l101 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 2220 1370 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1400 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {as MMUTEX1P} 2260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=MMUTEX2LOAD l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1630 0 1 {name=l104 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 2180 1600 0 0 {name=l105 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 2220 1570 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1600 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {as MMUTEX1LOAD} 2260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=MMUTEX2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=l108 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 2180 1800 0 0 {name=l109 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 2220 1830 0 1 {name=l110 sig_type=std_logic lab=mutex_second_mid}
C {lab_pin.sym} 2220 1800 0 1 {name=l111 sig_type=std_logic lab=vss}
T {as MMUTEX1N} 2260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=MMUTEX2REQ l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l112 sig_type=std_logic lab=mutex_second_mid}
C {lab_pin.sym} 2180 2000 0 0 {name=l113 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 2220 2030 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 2000 0 1 {name=l115 sig_type=std_logic lab=vss}
T {as MMUTEX1REQ} 2260 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2200 0 0 {name=MMUTEX2MID l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2230 0 1 {name=l116 sig_type=std_logic lab=mutex_second_mid}
C {lab_pin.sym} 2180 2200 0 0 {name=l117 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 2220 2170 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2200 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {as MMUTEX1MID} 2260 2180 0 0 0.2 0.2 {}
T {metastability filters} 3260 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MFILTER1P l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l120 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 3280 0 0 0 {name=l121 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 3320 -30 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {trips near 0.54 V at ss_cold, well below the metastable point} 3360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MFILTER1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l124 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 3280 200 0 0 {name=l125 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 3320 230 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l127 sig_type=std_logic lab=vss}
T {weak pull-down keeps the trip point low} 3360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MFILTER1CLEAR l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l128 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 3280 400 0 0 {name=l129 sig_type=std_logic lab=request_first_b}
C {lab_pin.sym} 3320 430 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 400 0 1 {name=l131 sig_type=std_logic lab=vss}
T {drops the grant with the request, so the load is on again for the next compare} 3360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=MFILTER2P l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 630 0 1 {name=l132 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 3280 600 0 0 {name=l133 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 3320 570 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 600 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {as MFILTER1P} 3360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MFILTER2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l136 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 3280 800 0 0 {name=l137 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 3320 830 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 800 0 1 {name=l139 sig_type=std_logic lab=vss}
T {as MFILTER1N} 3360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=MFILTER2CLEAR l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l140 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 3280 1000 0 0 {name=l141 sig_type=std_logic lab=request_second_b}
C {lab_pin.sym} 3320 1030 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1000 0 1 {name=l143 sig_type=std_logic lab=vss}
T {as MFILTER1CLEAR} 3360 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1200 0 0 {name=MDECIDE1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=l144 sig_type=std_logic lab=decided_first_b}
C {lab_pin.sym} 3280 1200 0 0 {name=l145 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 3320 1230 0 1 {name=l146 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 3320 1200 0 1 {name=l147 sig_type=std_logic lab=vss}
T {fires only when grant_second_b stands a threshold above grant_first_b, never while metastable} 3360 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1400 0 0 {name=MDECIDE1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1430 0 1 {name=l148 sig_type=std_logic lab=decided_first_b}
C {lab_pin.sym} 3280 1400 0 0 {name=l149 sig_type=std_logic lab=first_on}
C {lab_pin.sym} 3320 1370 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 1400 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {precharge while the request is low} 3360 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1600 0 0 {name=MDECIDE2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 1 {name=l152 sig_type=std_logic lab=decided_second_b}
C {lab_pin.sym} 3280 1600 0 0 {name=l153 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 3320 1630 0 1 {name=l154 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 3320 1600 0 1 {name=l155 sig_type=std_logic lab=vss}
T {as MDECIDE1N} 3360 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1800 0 0 {name=MDECIDE2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1830 0 1 {name=l156 sig_type=std_logic lab=decided_second_b}
C {lab_pin.sym} 3280 1800 0 0 {name=l157 sig_type=std_logic lab=second_on}
C {lab_pin.sym} 3320 1770 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 1800 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {as MDECIDE1P} 3360 1780 0 0 0.2 0.2 {}
T {hold latch} 4360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MHOLD1NA l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l160 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 4380 0 0 0 {name=l161 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 4420 30 0 1 {name=l162 sig_type=std_logic lab=hold_first_mid}
C {lab_pin.sym} 4420 0 0 1 {name=l163 sig_type=std_logic lab=vss}
T {two-high stack, so hold_b falls only while both inputs are high} 4460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=MHOLD1NB l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 1 {name=l164 sig_type=std_logic lab=hold_first_mid}
C {lab_pin.sym} 4380 200 0 0 {name=l165 sig_type=std_logic lab=second_on}
C {lab_pin.sym} 4420 230 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 200 0 1 {name=l167 sig_type=std_logic lab=vss}
T {as MHOLD1NA} 4460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 400 0 0 {name=MHOLD1NK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=l168 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 4380 400 0 0 {name=l169 sig_type=std_logic lab=early}
C {lab_pin.sym} 4420 430 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 400 0 1 {name=l171 sig_type=std_logic lab=vss}
T {keeper branch, small so the set path wins} 4460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 600 0 0 {name=MHOLD1PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 630 0 1 {name=l172 sig_type=std_logic lab=hold_first_top}
C {lab_pin.sym} 4380 600 0 0 {name=l173 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 4420 570 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 600 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {AOI21 pull-up, sized with MHOLD1PK} 4460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 800 0 0 {name=MHOLD1PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 830 0 1 {name=l176 sig_type=std_logic lab=hold_first_top}
C {lab_pin.sym} 4380 800 0 0 {name=l177 sig_type=std_logic lab=second_on}
C {lab_pin.sym} 4420 770 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 800 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {as MHOLD1PA} 4460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1000 0 0 {name=MHOLD1PK l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1030 0 1 {name=l180 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 4380 1000 0 0 {name=l181 sig_type=std_logic lab=early}
C {lab_pin.sym} 4420 970 0 1 {name=l182 sig_type=std_logic lab=hold_first_top}
C {lab_pin.sym} 4420 1000 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {as MHOLD1PA} 4460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1200 0 0 {name=MHOLD2NA l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 1 {name=l184 sig_type=std_logic lab=early}
C {lab_pin.sym} 4380 1200 0 0 {name=l185 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 4420 1230 0 1 {name=l186 sig_type=std_logic lab=hold_second_mid}
C {lab_pin.sym} 4420 1200 0 1 {name=l187 sig_type=std_logic lab=vss}
T {as MHOLD1NA} 4460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1400 0 0 {name=MHOLD2NB l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1370 0 1 {name=l188 sig_type=std_logic lab=hold_second_mid}
C {lab_pin.sym} 4380 1400 0 0 {name=l189 sig_type=std_logic lab=first_on}
C {lab_pin.sym} 4420 1430 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1400 0 1 {name=l191 sig_type=std_logic lab=vss}
T {as MHOLD1NA} 4460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1600 0 0 {name=MHOLD2NK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1570 0 1 {name=l192 sig_type=std_logic lab=early}
C {lab_pin.sym} 4380 1600 0 0 {name=l193 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 4420 1630 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1600 0 1 {name=l195 sig_type=std_logic lab=vss}
T {as MHOLD1NK} 4460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1800 0 0 {name=MHOLD2PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1830 0 1 {name=l196 sig_type=std_logic lab=hold_second_top}
C {lab_pin.sym} 4380 1800 0 0 {name=l197 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 4420 1770 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 1800 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {as MHOLD1PA} 4460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2000 0 0 {name=MHOLD2PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2030 0 1 {name=l200 sig_type=std_logic lab=hold_second_top}
C {lab_pin.sym} 4380 2000 0 0 {name=l201 sig_type=std_logic lab=first_on}
C {lab_pin.sym} 4420 1970 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 2000 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {as MHOLD1PA} 4460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2200 0 0 {name=MHOLD2PK l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2230 0 1 {name=l204 sig_type=std_logic lab=early}
C {lab_pin.sym} 4380 2200 0 0 {name=l205 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 4420 2170 0 1 {name=l206 sig_type=std_logic lab=hold_second_top}
C {lab_pin.sym} 4420 2200 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {as MHOLD1PA} 4460 2180 0 0 0.2 0.2 {}
T {set assist and wire loads} 5460 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=MASSIST1A l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 30 0 1 {name=l208 sig_type=std_logic lab=assist_first_mid}
C {lab_pin.sym} 5480 0 0 0 {name=l209 sig_type=std_logic lab=decided_first_b}
C {lab_pin.sym} 5520 -30 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 0 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {sets early one stage ahead of the hold latch} 5560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 200 0 0 {name=MASSIST1B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 230 0 1 {name=l212 sig_type=std_logic lab=early}
C {lab_pin.sym} 5480 200 0 0 {name=l213 sig_type=std_logic lab=request_second_b}
C {lab_pin.sym} 5520 170 0 1 {name=l214 sig_type=std_logic lab=assist_first_mid}
C {lab_pin.sym} 5520 200 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {enabled only while the other input is high} 5560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 400 0 0 {name=MASSIST2A l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 430 0 1 {name=l216 sig_type=std_logic lab=assist_second_mid}
C {lab_pin.sym} 5480 400 0 0 {name=l217 sig_type=std_logic lab=decided_second_b}
C {lab_pin.sym} 5520 370 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 400 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {sets hold_b, as MASSIST1A} 5560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 600 0 0 {name=MASSIST2B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 630 0 1 {name=l220 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 5480 600 0 0 {name=l221 sig_type=std_logic lab=request_first_b}
C {lab_pin.sym} 5520 570 0 1 {name=l222 sig_type=std_logic lab=assist_second_mid}
C {lab_pin.sym} 5520 600 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {as MASSIST1B} 5560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5500 800 0 0 {name=CWIRE1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5500 770 0 1 {name=l224 sig_type=std_logic lab=early}
C {lab_pin.sym} 5500 830 0 1 {name=l225 sig_type=std_logic lab=vss}
T {estimated route to the synchroniser} 5560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5500 1000 0 0 {name=CWIRE2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5500 970 0 1 {name=l226 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 5500 1030 0 1 {name=l227 sig_type=std_logic lab=vss}
T {estimated wire load} 5560 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5500 1200 0 0 {name=CWIRE3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5500 1170 0 1 {name=l228 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 5500 1230 0 1 {name=l229 sig_type=std_logic lab=vss}
T {estimated wire load} 5560 1180 0 0 0.2 0.2 {}
