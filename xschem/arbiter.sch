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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSTRAIGHT1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p8 sig_type=std_logic lab=in_first}
C {lab_pin.sym} -20 0 0 0 {name=p9 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 30 0 1 {name=p10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=p11 sig_type=std_logic lab=vss}
T {all eight devices alike, so a and b see equal loads} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MSTRAIGHT1P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=p12 sig_type=std_logic lab=in_first}
C {lab_pin.sym} -20 -200 0 0 {name=p13 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 -230 0 1 {name=p14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -200 0 1 {name=p15 sig_type=std_logic lab=vdd}
T {wider p half for the top of the edge} 70 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSTRAIGHT2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p16 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 280 0 0 0 {name=p17 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 320 30 0 1 {name=p18 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 0 0 1 {name=p19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MSTRAIGHT2P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=p20 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 280 -200 0 0 {name=p21 sig_type=std_logic lab=swap}
C {lab_pin.sym} 320 -230 0 1 {name=p22 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -200 0 1 {name=p23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCROSS1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p24 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 580 0 0 0 {name=p25 sig_type=std_logic lab=swap}
C {lab_pin.sym} 620 30 0 1 {name=p26 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 1 {name=p27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MCROSS1P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=p28 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 580 -200 0 0 {name=p29 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 620 -230 0 1 {name=p30 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -200 0 1 {name=p31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MCROSS2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p32 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 880 0 0 0 {name=p33 sig_type=std_logic lab=swap}
C {lab_pin.sym} 920 30 0 1 {name=p34 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 0 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MCROSS2P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=p36 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 880 -200 0 0 {name=p37 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 920 -230 0 1 {name=p38 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 -200 0 1 {name=p39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MMUTEX1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=p40 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} -20 400 0 0 {name=p41 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 20 370 0 1 {name=p42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=p43 sig_type=std_logic lab=vdd}
T {precharge only, 1u so the node recovers before the next edge} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MMUTEX1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=p44 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 280 400 0 0 {name=p45 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 320 370 0 1 {name=p46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 1 {name=p47 sig_type=std_logic lab=vdd}
T {cross-coupled pair made wide against the filter load (tau about 30 ps at tt)} 370 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MMUTEX1N1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p48 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} -20 600 0 0 {name=p49 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 20 630 0 1 {name=p50 sig_type=std_logic lab=mutex_first_mid}
C {lab_pin.sym} 20 600 0 1 {name=p51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MMUTEX1N2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=p52 sig_type=std_logic lab=mutex_first_mid}
C {lab_pin.sym} -20 800 0 0 {name=p53 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 20 830 0 1 {name=p54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p55 sig_type=std_logic lab=vss}
T {request device at the bottom} 70 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MMUTEX2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=p56 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 580 400 0 0 {name=p57 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 620 370 0 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=p59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MMUTEX2P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=p60 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 880 400 0 0 {name=p61 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 920 370 0 1 {name=p62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MMUTEX2N1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p64 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 580 600 0 0 {name=p65 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 620 630 0 1 {name=p66 sig_type=std_logic lab=mutex_second_mid}
C {lab_pin.sym} 620 600 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MMUTEX2N2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p68 sig_type=std_logic lab=mutex_second_mid}
C {lab_pin.sym} 580 800 0 0 {name=p69 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 620 830 0 1 {name=p70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=p71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MFILTER1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=p72 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 1180 400 0 0 {name=p73 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 1220 370 0 1 {name=p74 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 1220 400 0 1 {name=p75 sig_type=std_logic lab=vdd}
T {source on the other mutex output, so it conducts only once they part by a threshold} 1270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MFILTER1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p76 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 1180 600 0 0 {name=p77 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 1220 630 0 1 {name=p78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=p79 sig_type=std_logic lab=vss}
T {holds the grant low while the mutex is undecided} 1270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MFILTER2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=p80 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 1480 400 0 0 {name=p81 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 1520 370 0 1 {name=p82 sig_type=std_logic lab=grant_first_b}
C {lab_pin.sym} 1520 400 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MFILTER2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=p84 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 1480 600 0 0 {name=p85 sig_type=std_logic lab=grant_second_b}
C {lab_pin.sym} 1520 630 0 1 {name=p86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=p87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MSET1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=p88 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1780 400 0 0 {name=p89 sig_type=std_logic lab=grant_first}
C {lab_pin.sym} 1820 430 0 1 {name=p90 sig_type=std_logic lab=set_mid1}
C {lab_pin.sym} 1820 400 0 1 {name=p91 sig_type=std_logic lab=vss}
T {grant on top, since it arrives last} 1870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSET2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p92 sig_type=std_logic lab=set_mid1}
C {lab_pin.sym} 1780 600 0 0 {name=p93 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 1820 630 0 1 {name=p94 sig_type=std_logic lab=set_mid2}
C {lab_pin.sym} 1820 600 0 1 {name=p95 sig_type=std_logic lab=vss}
T {in_first and in_second swap places in the reset stack to balance their loads} 1870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MSET3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=p96 sig_type=std_logic lab=set_mid2}
C {lab_pin.sym} 1780 800 0 0 {name=p97 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 1820 830 0 1 {name=p98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=p99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MRESET1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=p100 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2380 400 0 0 {name=p101 sig_type=std_logic lab=grant_second}
C {lab_pin.sym} 2420 430 0 1 {name=p102 sig_type=std_logic lab=reset_mid1}
C {lab_pin.sym} 2420 400 0 1 {name=p103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MRESET2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=p104 sig_type=std_logic lab=reset_mid1}
C {lab_pin.sym} 2380 600 0 0 {name=p105 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 2420 630 0 1 {name=p106 sig_type=std_logic lab=reset_mid2}
C {lab_pin.sym} 2420 600 0 1 {name=p107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MRESET3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=p108 sig_type=std_logic lab=reset_mid2}
C {lab_pin.sym} 2380 800 0 0 {name=p109 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 2420 830 0 1 {name=p110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=p111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MKEEP1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=p112 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 -400 0 0 {name=p113 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1820 -430 0 1 {name=p114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=p115 sig_type=std_logic lab=vdd}
T {weak keeper, overpowered by a 2u stack at ss_cold} 1870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MKEEP1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=p116 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 -200 0 0 {name=p117 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1820 -170 0 1 {name=p118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=p119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MKEEP2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=p120 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2380 -400 0 0 {name=p121 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 -430 0 1 {name=p122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=p123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MKEEP2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=p124 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2380 -200 0 0 {name=p125 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 -170 0 1 {name=p126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -200 0 1 {name=p127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MOUTP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=p128 sig_type=std_logic lab=early}
C {lab_pin.sym} 2980 -400 0 0 {name=p129 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3020 -430 0 1 {name=p130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -400 0 1 {name=p131 sig_type=std_logic lab=vdd}
T {drives the route to the synchroniser} 3070 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=p132 sig_type=std_logic lab=early}
C {lab_pin.sym} 2980 -200 0 0 {name=p133 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3020 -170 0 1 {name=p134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -200 0 1 {name=p135 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 -200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 -230 0 0 {name=p136 sig_type=std_logic lab=early}
C {lab_pin.sym} 3300 -170 0 0 {name=p137 sig_type=std_logic lab=vss}
T {estimated wire load} 3370 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p138 sig_type=std_logic lab=in_first}
C {lab_pin.sym} 1200 30 0 0 {name=p139 sig_type=std_logic lab=vss}
T {estimated wire load} 1270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p140 sig_type=std_logic lab=in_second}
C {lab_pin.sym} 1500 30 0 0 {name=p141 sig_type=std_logic lab=vss}
T {estimated wire load} 1570 -20 0 0 0.2 0.2 {}
T {Arbiter} -400 -700 0 0 0.3 0.3 {}
