* Coarse delay line

* Seven CML delay cells give taps t1 to t7 (t0 is the input). Every path
* crosses exactly three muxes, and only the three on the selected path have
* tail current, so the supply current and each tap's load do not depend on
* the code. The off muxes keep their inputs' gate capacitance as the tap load.
* The mux tails take vbm, a low-impedance copy of vbn, and are switched at
* their sources, so a code change draws little charge from either line.
.subckt coarse_delay in_p in_n out_p out_n coarse2 coarse1 coarse0 vbn vbm vdd vss

* Delay line
xd1 in_p in_n t1_p t1_n vbn vdd vss delay_cell
xd2 t1_p t1_n t2_p t2_n vbn vdd vss delay_cell
xd3 t2_p t2_n t3_p t3_n vbn vdd vss delay_cell
xd4 t3_p t3_n t4_p t4_n vbn vdd vss delay_cell
xd5 t4_p t4_n t5_p t5_n vbn vdd vss delay_cell
xd6 t5_p t5_n t6_p t6_n vbn vdd vss delay_cell
xd7 t6_p t6_n t7_p t7_n vbn vdd vss delay_cell

* Dummy load on t7
* It stands in for the next cell's input that every other tap drives, so t7's
* step matches the others. Its tail is off, which saves a cell's current.
xdummy t7_p t7_n dummy_p dummy_n vss vdd vss delay_cell

* Tap muxes, level 1 (code bit 0)
xm10 in_p in_n t1_p t1_n sel10_a sel10_b m10_p m10_n vbm vdd vss mux2
xm11 t2_p t2_n t3_p t3_n sel11_a sel11_b m11_p m11_n vbm vdd vss mux2
xm12 t4_p t4_n t5_p t5_n sel12_a sel12_b m12_p m12_n vbm vdd vss mux2
xm13 t6_p t6_n t7_p t7_n sel13_a sel13_b m13_p m13_n vbm vdd vss mux2

* Tap muxes, level 2 (code bit 1)
xm20 m10_p m10_n m11_p m11_n sel20_a sel20_b m20_p m20_n vbm vdd vss mux2
xm21 m12_p m12_n m13_p m13_n sel21_a sel21_b m21_p m21_n vbm vdd vss mux2

* Tap mux, level 3 (code bit 2)
xm30 m20_p m20_n m21_p m21_n sel30_a sel30_b out_p out_n vbm vdd vss mux2

* Code complements
xi0 c0_b coarse0 vdd vss sg13g2_inv_1
xi1 c1_b coarse1 vdd vss sg13g2_inv_1
xi2 c2_b coarse2 vdd vss sg13g2_inv_1

* Level 1 selects: on only when code bits 2 and 1 pick the mux
xs10a sel10_a c0_b c1_b c2_b vdd vss sg13g2_and3_1
xs10b sel10_b coarse0 c1_b c2_b vdd vss sg13g2_and3_1
xs11a sel11_a c0_b coarse1 c2_b vdd vss sg13g2_and3_1
xs11b sel11_b coarse0 coarse1 c2_b vdd vss sg13g2_and3_1
xs12a sel12_a c0_b c1_b coarse2 vdd vss sg13g2_and3_1
xs12b sel12_b coarse0 c1_b coarse2 vdd vss sg13g2_and3_1
xs13a sel13_a c0_b coarse1 coarse2 vdd vss sg13g2_and3_1
xs13b sel13_b coarse0 coarse1 coarse2 vdd vss sg13g2_and3_1

* Level 2 selects: on only when code bit 2 picks the mux
xs20a sel20_a c1_b c2_b vdd vss sg13g2_and2_1
xs20b sel20_b coarse1 c2_b vdd vss sg13g2_and2_1
xs21a sel21_a c1_b coarse2 vdd vss sg13g2_and2_1
xs21b sel21_b coarse1 coarse2 vdd vss sg13g2_and2_1

* Level 3 selects
xs30a sel30_a c2_b vdd vss sg13g2_buf_1
xs30b sel30_b coarse2 vdd vss sg13g2_buf_1

.ends coarse_delay
