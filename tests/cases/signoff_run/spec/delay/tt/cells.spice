* The cells of bench delay
* fine_delay, extracted by Magic
.subckt fine_delay in_p in_n out_p out_n fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] vbn vdd vss
X0 vss fine[5] net_48_985_6_9 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends fine_delay
.subckt input_buffer in_p in_n out_p out_n vbn vdd vss
XM1 out_n in_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6
.ends input_buffer
