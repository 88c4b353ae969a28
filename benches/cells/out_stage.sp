out_stage delay, duty cycle and supply current

* power the stage on its own source
vsupply vdd 0 dc {vdd}
vstage vdd_stage 0 dc {vdd}

* bias the tail with one unit at 50 uA
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=8u l=0.39u ng=2 m=1

* drive CML levels from 50 ohm with 30 ps edges
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.5n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.5n 50p 50p 450p 1n)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* load with 20 fF and one inv_2
xdut in_p in_n out vbn vdd_stage 0 out_stage
xwire out 0 cparasitic c=20f
xload load out vdd 0 sg13g2_inv_2

.control
echo "running six clock cycles"
tran 0.1p 6n 0 1p
let din = v(in_p) - v(in_n)
let dout = v(out) - 0.5 * v(vdd)

* measure cycles four and five
meas tran rise_in when din=0 rise=4
meas tran rise_out when dout=0 rise=4
meas tran fall_in when din=0 fall=4
meas tran fall_out when dout=0 fall=4
meas tran next_rise when dout=0 rise=5
meas tran supply avg i(vstage) from=3.5n to=5.5n
let delay_ps = (rise_out - rise_in) * 1e12
let delay_fall_ps = (fall_out - fall_in) * 1e12
let duty_pct = 100 * (fall_out - rise_out) / (next_rise - rise_out)
let supply_ma = -supply * 1e3
print delay_ps delay_fall_ps duty_pct supply_ma
.endc
.end
