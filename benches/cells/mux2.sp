mux2 between two taps of a delay_cell line

* supply and tail bias
vsupply vdd 0 dc {vdd}
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

* clock at CML levels from 50 ohm, 30 ps from 20 to 80%
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.2n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.2n 50p 50p 450p 1n)
rsource_p source_p clock_p 50
rsource_n source_n clock_n 50

* taps a and b one delay_cell apart, each with its next cell
xcell0 clock_p clock_n tap0_p tap0_n vbn vdd 0 delay_cell
xcell1 tap0_p tap0_n a_p a_n vbn vdd 0 delay_cell
xcell2 a_p a_n b_p b_n vbn vdd 0 delay_cell
xcell3 b_p b_n after_p after_n vbn vdd 0 delay_cell

* selects through kit buffers: a until 6 ns, b until 26 ns, then off
vselect_a drive_a 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vselect_b drive_b 0 pwl(0 0 6n 0 6.05n {vdd} 26n {vdd} 26.05n 0)
rselect_a drive_a buffer_a 50
rselect_b drive_b buffer_b 50
xbuffer_a sel_a buffer_a vdd 0 sg13g2_buf_1
xbuffer_b sel_b buffer_b vdd 0 sg13g2_buf_1

* mux under test, loaded by the selected input of the next level
xdut a_p a_n b_p b_n sel_a sel_b out_p out_n vbn vdd 0 mux2
xhigh select_on vdd 0 sg13g2_tiehi
xlow select_off vdd 0 sg13g2_tielo
xnext out_p out_n vdd vdd select_on select_off next_p next_n vbn vdd 0 mux2

.options method=gear reltol=1e-4
.control
save a_p a_n b_p b_n out_p out_n vbn vdd
save @n.xdut.xmtaila.nsg13_lv_nmos[vds] @n.xdut.xmtaila.nsg13_lv_nmos[vdss]
save @n.xdut.xmtaila.nsg13_lv_nmos[ids] @n.xdut.xmtailb.nsg13_lv_nmos[ids]
tran 0.1p 30n 0 0.5p
echo "mux2: transient done"
let tap_a = v(a_p) - v(a_n)
let tap_b = v(b_p) - v(b_n)
let output = v(out_p) - v(out_n)

* delay from each input, a in its fifth cycle and b in its twenty-fifth
meas tran rise_a trig tap_a val=0 rise=1 td=4n targ output val=0 rise=1 td=4n
meas tran fall_a trig tap_a val=0 fall=1 td=4n targ output val=0 fall=1 td=4n
meas tran rise_b trig tap_b val=0 rise=1 td=24n targ output val=0 rise=1 td=24n
meas tran fall_b trig tap_b val=0 fall=1 td=24n targ output val=0 fall=1 td=24n
let delay_ps = (rise_a + fall_a) * 0.5e12
let delay_b_ps = (rise_b + fall_b) * 0.5e12
print delay_ps delay_b_ps

* swing per side and slope at the crossing
meas tran high max v(out_p) from=4n to=6n
meas tran low min v(out_p) from=4n to=6n
let output_slope = deriv(output)
meas tran slope find output_slope when output=0 rise=1 td=4n
let swing_mv = (high - low) * 1e3
let slope_mv_per_ps = slope * 1e-9
print swing_mv slope_mv_per_ps

* off tail and headroom while a is selected
* The tails are switched at their sources, so the off tail's current is what its switch leaks.
meas tran off_current avg @n.xdut.xmtailb.nsg13_lv_nmos[ids] from=5n to=6n
meas tran tail_current avg @n.xdut.xmtaila.nsg13_lv_nmos[ids] from=5n to=6n
let margin = @n.xdut.xmtaila.nsg13_lv_nmos[vds] - @n.xdut.xmtaila.nsg13_lv_nmos[vdss]
meas tran margin_min min margin from=4n to=6n
let off_tail_ua = off_current * 1e6
let tail_ma = tail_current * 1e3
let tail_margin_mv = margin_min * 1e3
print off_tail_ua tail_ma tail_margin_mv

* both selects low: outputs rest at vdd
meas tran rest_p min v(out_p) from=29n to=30n
meas tran rest_n min v(out_n) from=29n to=30n
meas tran supply avg v(vdd) from=29n to=30n
let off_drop_mv = (supply - min(rest_p, rest_n)) * 1e3
print off_drop_mv

.endc
.end
