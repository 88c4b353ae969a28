v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -360 0 0 {name=p2 lab=ota}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREFT l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=p7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=p8 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} 20 0 0 1 {name=p9 sig_type=std_logic lab=vss}
T {self-cascode top, wide so the pin stays near 0.74 V at ss_cold} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MREFB l=3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p10 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} -20 200 0 0 {name=p11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=p13 sig_type=std_logic lab=vss}
T {long self-cascode bottom keeps 1:1 copies within 1%} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MVREFT l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=p14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 0 0 0 {name=p15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 340 30 0 1 {name=p16 sig_type=std_logic lab=vref_mid}
C {lab_pin.sym} 340 0 0 1 {name=p17 sig_type=std_logic lab=vss}
T {copy of MREFT} 390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MVREFB l=3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=p18 sig_type=std_logic lab=vref_mid}
C {lab_pin.sym} 300 200 0 0 {name=p19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 340 230 0 1 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=p21 sig_type=std_logic lab=vss}
T {copy of MREFB, 50 uA} 390 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -250 0 0 {name=RREF w=1e-6 l=23.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -280 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -220 0 0 {name=p23 sig_type=std_logic lab=vref}
T {6 kohm, same shape as RLOAD so they match} 410 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MBIAST l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=p24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 0 0 0 {name=p25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 30 0 1 {name=p26 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 660 0 0 1 {name=p27 sig_type=std_logic lab=vss}
T {quarter copy, 12.5 uA} 710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MBIASB l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=p28 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 620 200 0 0 {name=p29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 230 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=p31 sig_type=std_logic lab=vss}
T {quarter copy} 710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -250 0 0 {name=MPBIAS l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -220 0 1 {name=p32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -250 0 0 {name=p33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 -280 0 1 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -250 0 1 {name=p35 sig_type=std_logic lab=vdd}
T {wide so pbias stays above the copy's knee at ss_cold} 710 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -250 0 0 {name=MPNB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -220 0 1 {name=p36 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 -250 0 0 {name=p37 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 -280 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -250 0 1 {name=p39 sig_type=std_logic lab=vdd}
T {1:1 into MNB} 1030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=p40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 200 0 0 {name=p41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 230 0 1 {name=p42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=p43 sig_type=std_logic lab=vss}
T {simple diode, low Vdsat for the OTA tail} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MTAIL l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=p44 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1260 400 0 0 {name=p45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 430 0 1 {name=p46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=p47 sig_type=std_logic lab=vss}
T {25 uA with 0.31 V of Vds at ss_cold against 0.15 V of Vdsat} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M1 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=p48 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 200 0 0 {name=p49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1300 230 0 1 {name=p50 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1300 200 0 1 {name=p51 sig_type=std_logic lab=vss}
T {long L, near weak inversion to keep the tail node up} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p52 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1580 200 0 0 {name=p53 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1620 230 0 1 {name=p54 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1620 200 0 1 {name=p55 sig_type=std_logic lab=vss}
T {matches M1} 1670 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -250 0 0 {name=MP1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -220 0 1 {name=p56 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 -250 0 0 {name=p57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1300 -280 0 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -250 0 1 {name=p59 sig_type=std_logic lab=vdd}
T {wide for low Vsg at ss_cold} 1350 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -450 0 0 {name=MP3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -420 0 1 {name=p60 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 -450 0 0 {name=p61 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1460 -480 0 1 {name=p62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -450 0 1 {name=p63 sig_type=std_logic lab=vdd}
T {1:1 copy of MP1} 1510 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 450 0 0 {name=MN3 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 420 0 1 {name=p64 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 450 0 0 {name=p65 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1460 480 0 1 {name=p66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 450 0 1 {name=p67 sig_type=std_logic lab=vss}
T {Vgs near vbn, so MN4 copies without offset} 1510 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 450 0 0 {name=MN4 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 420 0 1 {name=p68 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1900 450 0 0 {name=p69 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1940 480 0 1 {name=p70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 450 0 1 {name=p71 sig_type=std_logic lab=vss}
T {copy of MN3} 1990 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MP2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -220 0 1 {name=p72 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1580 -250 0 0 {name=p73 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 -280 0 1 {name=p74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -250 0 1 {name=p75 sig_type=std_logic lab=vdd}
T {matches MP1} 1670 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -250 0 0 {name=MP4 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -220 0 1 {name=p76 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1900 -250 0 0 {name=p77 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1940 -280 0 1 {name=p78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -250 0 1 {name=p79 sig_type=std_logic lab=vdd}
T {1:1 copy of MP2} 1990 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 100 0 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 70 0 0 {name=p80 sig_type=std_logic lab=ota}
C {lab_pin.sym} 2240 130 0 0 {name=p81 sig_type=std_logic lab=vss}
T {about 2.1 pF, so the loop keeps 55 deg of margin even with vbn unloaded} 2310 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 -250 0 0 {name=RLOAD w=1e-6 l=23.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 -280 0 0 {name=p82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -220 0 0 {name=p83 sig_type=std_logic lab=vrep}
T {6 kohm replica load} 2650 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=MPAIR l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=p84 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2540 0 0 0 {name=p85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 30 0 1 {name=p86 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 2580 0 0 1 {name=p87 sig_type=std_logic lab=vss}
T {a 10u two-finger pair over 15 is 0.67u, widened to 0.9u so its tail node matches (narrow-width Vth)} 2630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 200 0 0 {name=MUNIT l=0.39u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 170 0 1 {name=p88 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 2540 200 0 0 {name=p89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2580 230 0 1 {name=p90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 200 0 1 {name=p91 sig_type=std_logic lab=vss}
T {one tail unit, 10u/0.39u: at 8u the tails kept 45 mV of Vds - Vdsat at ss_hot once the line held its full swing} 2630 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -500 0 0 {name=MPOFF l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -530 0 1 {name=p200 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2540 -500 0 0 {name=p201 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2580 -470 0 1 {name=p202 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 2580 -500 0 1 {name=p203 sig_type=std_logic lab=vss}
T {the pair's off side, a copy of MPAIR with its gate at the low input level (vref); its current adds to RREF's, so the loop sets I_on - I_off to iref and a stage that a full swing drives gives a full swing where the off device conducts (slow, hot, low R)} 2630 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=p92 sig_type=std_logic lab=ota}
C {lab_pin.sym} 2240 430 0 0 {name=p93 sig_type=std_logic lab=vss}
T {estimated wire load} 2310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=p94 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2880 30 0 0 {name=p95 sig_type=std_logic lab=vss}
T {estimated wire load} 2950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=p96 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2880 230 0 0 {name=p97 sig_type=std_logic lab=vss}
T {estimated wire load} 2950 180 0 0 0.2 0.2 {}
T {Replica bias} -400 -700 0 0 0.3 0.3 {}
