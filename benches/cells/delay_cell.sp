delay_cell in a line of seven with mux2 loads

* supply and tail bias
vsupply vdd 0 dc {vdd}
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

* clock at CML levels from 50 ohm, 30 ps from 20 to 80%
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.2n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.2n 50p 50p 450p 1n)
rsource_p source_p tap0_p 50
rsource_n source_n tap0_n 50

* line of seven cells and a dummy on the last tap
xcell1 tap0_p tap0_n tap1_p tap1_n vbn vdd 0 delay_cell
xcell2 tap1_p tap1_n tap2_p tap2_n vbn vdd 0 delay_cell
xcell3 tap2_p tap2_n tap3_p tap3_n vbn vdd 0 delay_cell
xcell4 tap3_p tap3_n tap4_p tap4_n vbn vdd 0 delay_cell
xcell5 tap4_p tap4_n tap5_p tap5_n vbn vdd 0 delay_cell
xcell6 tap5_p tap5_n tap6_p tap6_n vbn vdd 0 delay_cell
xcell7 tap6_p tap6_n tap7_p tap7_n vbn vdd 0 delay_cell
xdummy tap7_p tap7_n dummy_p dummy_n vbn vdd 0 delay_cell

* one mux2 input on every tap, tap 5 selected and every other input off
xlow select_off vdd 0 sg13g2_tielo
xhigh select_on vdd 0 sg13g2_tiehi
xmux12 tap1_p tap1_n tap2_p tap2_n select_off select_off mux12_p mux12_n vbn vdd 0 mux2
xmux34 tap3_p tap3_n tap4_p tap4_n select_off select_off mux34_p mux34_n vbn vdd 0 mux2
xmux56 tap5_p tap5_n tap6_p tap6_n select_on select_off mux56_p mux56_n vbn vdd 0 mux2
xmux7 tap7_p tap7_n vdd vdd select_off select_off mux7_p mux7_n vbn vdd 0 mux2
xnext mux56_p mux56_n vdd vdd select_on select_off next_p next_n vbn vdd 0 mux2

.options method=gear reltol=1e-4
.control
save tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n
save @n.xcell4.xmtail.nsg13_lv_nmos[vds] @n.xcell4.xmtail.nsg13_lv_nmos[vdss] @n.xcell4.xmtail.nsg13_lv_nmos[ids]
tran 0.1p 4n 0 0.5p
echo "delay_cell: transient done"

* delay of every cell from its input crossing to its output crossing
let tap1 = v(tap1_p) - v(tap1_n)
let tap2 = v(tap2_p) - v(tap2_n)
let tap3 = v(tap3_p) - v(tap3_n)
let tap4 = v(tap4_p) - v(tap4_n)
let tap5 = v(tap5_p) - v(tap5_n)
let tap6 = v(tap6_p) - v(tap6_n)
let tap7 = v(tap7_p) - v(tap7_n)
meas tran rise2 trig tap1 val=0 rise=1 td=2n targ tap2 val=0 rise=1 td=2n
meas tran fall2 trig tap1 val=0 fall=1 td=2n targ tap2 val=0 fall=1 td=2n
meas tran rise3 trig tap2 val=0 rise=1 td=2n targ tap3 val=0 rise=1 td=2n
meas tran fall3 trig tap2 val=0 fall=1 td=2n targ tap3 val=0 fall=1 td=2n
meas tran rise4 trig tap3 val=0 rise=1 td=2n targ tap4 val=0 rise=1 td=2n
meas tran fall4 trig tap3 val=0 fall=1 td=2n targ tap4 val=0 fall=1 td=2n
meas tran rise5 trig tap4 val=0 rise=1 td=2n targ tap5 val=0 rise=1 td=2n
meas tran fall5 trig tap4 val=0 fall=1 td=2n targ tap5 val=0 fall=1 td=2n
meas tran rise6 trig tap5 val=0 rise=1 td=2n targ tap6 val=0 rise=1 td=2n
meas tran fall6 trig tap5 val=0 fall=1 td=2n targ tap6 val=0 fall=1 td=2n
meas tran rise7 trig tap6 val=0 rise=1 td=2n targ tap7 val=0 rise=1 td=2n
meas tran fall7 trig tap6 val=0 fall=1 td=2n targ tap7 val=0 fall=1 td=2n

* middle cell, the selected tap's cell and the spread of the others
let delay_ps = (rise4 + fall4) * 0.5e12
let delay_selected_ps = (rise5 + fall5) * 0.5e12
let unselected = vector(4)
let unselected[0] = (rise2 + fall2) * 0.5e12
let unselected[1] = (rise3 + fall3) * 0.5e12
let unselected[2] = (rise6 + fall6) * 0.5e12
let unselected[3] = (rise7 + fall7) * 0.5e12
let delay_min_ps = vecmin(unselected)
let delay_max_ps = vecmax(unselected)
print delay_ps delay_selected_ps delay_min_ps delay_max_ps

* swing per side and slope at the crossing
meas tran high max v(tap4_p) from=2n to=4n
meas tran low min v(tap4_p) from=2n to=4n
let tap4_slope = deriv(tap4)
meas tran slope find tap4_slope when tap4=0 rise=1 td=2n
let swing_mv = (high - low) * 1e3
let slope_mv_per_ps = slope * 1e-9
print swing_mv slope_mv_per_ps

* tail current and headroom of the middle cell
let margin = @n.xcell4.xmtail.nsg13_lv_nmos[vds] - @n.xcell4.xmtail.nsg13_lv_nmos[vdss]
meas tran tail_current avg @n.xcell4.xmtail.nsg13_lv_nmos[ids] from=2n to=4n
let tail_ma = tail_current * 1e3
let tail_margin_mv = vecmin(margin) * 1e3
print tail_ma tail_margin_mv
.endc
.end
