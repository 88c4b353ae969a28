* Skew-trim macro, analog top

* The replica bias and its join of ota to vbn sit in the top cell, so that a
* bench can open the loop there and load vbn with the whole core.
.subckt skew_trim clk_in_p clk_in_n ref_in_p ref_in_n iref clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd vss
xbias iref vbn vbn vdd vss replica_bias
xcore clk_in_p clk_in_n ref_in_p ref_in_n vbn clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd vss skew_trim_core
.ends skew_trim

* Everything that vbn biases
.subckt skew_trim_core clk_in_p clk_in_n ref_in_p ref_in_n vbn clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd vss

* Mux bias
* The muxes' tails sit on their own stiff line, vbm, which follows vbn.
xmux_bias vbn vbm vdd vss mux_bias

* Main path
xin clk_in_p clk_in_n t0_p t0_n vbn vdd vss input_buffer
xcoarse t0_p t0_n coarse_p coarse_n c2 c1 c0 vbn vbm vdd vss coarse_delay
xfine coarse_p coarse_n fine_p fine_n f5 f4 f3 f2 f1 f0 vbn vdd vss fine_delay
xout fine_p fine_n clk_out vbn vdd vss out_stage

* Reference path
xref ref_in_p ref_in_n ref_clk vbn vdd vss out_stage

* Equal loads on both clocks
* Each out_stage drives one arbiter input and one inverter, so the two edges see
* the same load; the reference's inverter starts the controller's clock.
xarb clk_out ref_clk swap_i swap_b early vdd vss arbiter
xclk_load clk_load clk_out vdd vss sg13g2_inv_2
xclk_wire clk_load vss cparasitic c=10f
xclk_dummy clk_dummy clk_load vdd vss sg13g2_inv_1
xctrl_clk clk_early ref_clk vdd vss sg13g2_inv_2
xearly_wire clk_early vss cparasitic c=10f

* Controller clock
* Two more inverters delay ctrl_clk by about 85 ps at tt and 140 ps at ss_cold, so
* that the arbiter's slowest decisions settle well before the synchroniser samples early.
xctrl_delay1 clk_late_b clk_early vdd vss sg13g2_inv_1
xctrl_delay2 ctrl_clk clk_late_b vdd vss sg13g2_inv_2
xctrl_wire ctrl_clk vss cparasitic c=10f

* Control buffers
* Each fine bit line runs past every column of both banks, about 0.2 pF of wire
* and up to 64 switch gates, so it takes the strongest kit buffer. A buf_4 left
* the switches half on at the next edge after a change of the upper bits.
xb8 c2 code8 vdd vss sg13g2_buf_1
xb7 c1 code7 vdd vss sg13g2_buf_1
xb6 c0 code6 vdd vss sg13g2_buf_1
xb5 f5 code5 vdd vss sg13g2_buf_16
xb4 f4 code4 vdd vss sg13g2_buf_16
xb3 f3 code3 vdd vss sg13g2_buf_16
xb2 f2 code2 vdd vss sg13g2_buf_16
xb1 f1 code1 vdd vss sg13g2_buf_16
xb0 f0 code0 vdd vss sg13g2_buf_16
xbs swap_i swap vdd vss sg13g2_buf_1
xis swap_b swap_i vdd vss sg13g2_inv_1

.ends skew_trim_core
