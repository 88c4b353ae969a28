input_buffer driving tap t0 of the delay line

* supply and tail bias
vsupply vdd 0 dc {vdd}
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

* chip clock at CML levels from 50 ohm, 30 ps from 20 to 80%
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.2n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.2n 50p 50p 450p 1n)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* buffer under test and the first two cells of the line
xdut in_p in_n tap0_p tap0_n vbn vdd 0 input_buffer
xcell1 tap0_p tap0_n tap1_p tap1_n vbn vdd 0 delay_cell
xcell2 tap1_p tap1_n tap2_p tap2_n vbn vdd 0 delay_cell

* first mux2 with tap t0 selected, and its next level
xhigh select_on vdd 0 sg13g2_tiehi
xlow select_off vdd 0 sg13g2_tielo
xmux01 tap0_p tap0_n tap1_p tap1_n select_on select_off mux01_p mux01_n vbn vdd 0 mux2
xmux2 tap2_p tap2_n vdd vdd select_off select_off mux2_p mux2_n vbn vdd 0 mux2
xnext mux01_p mux01_n vdd vdd select_on select_off next_p next_n vbn vdd 0 mux2

.options method=gear reltol=1e-4
.control
save in_p in_n tap0_p tap0_n tap1_p tap1_n
save @n.xdut.xmtail.nsg13_lv_nmos[vds] @n.xdut.xmtail.nsg13_lv_nmos[vdss] @n.xdut.xmtail.nsg13_lv_nmos[ids]
tran 0.1p 4n 0 0.5p
echo "input_buffer: transient done"
let input = v(in_p) - v(in_n)
let tap0 = v(tap0_p) - v(tap0_n)
let tap1 = v(tap1_p) - v(tap1_n)

* buffer delay and the first step of the line
meas tran rise_buffer trig input val=0 rise=1 td=2n targ tap0 val=0 rise=1 td=2n
meas tran fall_buffer trig input val=0 fall=1 td=2n targ tap0 val=0 fall=1 td=2n
meas tran rise_cell trig tap0 val=0 rise=1 td=2n targ tap1 val=0 rise=1 td=2n
meas tran fall_cell trig tap0 val=0 fall=1 td=2n targ tap1 val=0 fall=1 td=2n
let delay_ps = (rise_buffer + fall_buffer) * 0.5e12
let first_step_ps = (rise_cell + fall_cell) * 0.5e12
print delay_ps first_step_ps

* swing per side and slope at the crossing
meas tran high max v(tap0_p) from=2n to=4n
meas tran low min v(tap0_p) from=2n to=4n
let tap0_slope = deriv(tap0)
meas tran slope find tap0_slope when tap0=0 rise=1 td=2n
let swing_mv = (high - low) * 1e3
let slope_mv_per_ps = slope * 1e-9
print swing_mv slope_mv_per_ps

* tail current and headroom
let margin = @n.xdut.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xmtail.nsg13_lv_nmos[vdss]
meas tran tail_current avg @n.xdut.xmtail.nsg13_lv_nmos[ids] from=2n to=4n
let tail_ma = tail_current * 1e3
let tail_margin_mv = vecmin(margin) * 1e3
print tail_ma tail_margin_mv
.endc
.end
