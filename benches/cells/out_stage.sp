out_stage delay against input edge rate, duty cycle, current and input capacitance

* power the measured stage on its own source
vsupply vdd 0 dc {vdd}
vstage vdd_stage 0 dc {vdd}

* bias the tails with one unit at 50 uA
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

* drive CML levels from 50 ohm with 30 ps edges
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.5n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.5n 50p 50p 450p 1n)

* load every copy as on the macro
.subckt load out vdd vss
xarbiter out vss vss vdd early vdd vss arbiter
xnext next out vdd vss sg13g2_inv_2
xwire next vss cparasitic c=10f
.ends

* slow the edge with an rppd and cap_cmim like the fine buffer output
.subckt edge source_p source_n in_p in_n vss size=10u
rseries_p source_p series_p 50
rseries_n source_n series_n 50
xres_p series_p in_p vss rppd w=2e-6 l=2.3e-6 m=1 b=0
xres_n series_n in_n vss rppd w=2e-6 l=2.3e-6 m=1 b=0
xcap_p in_p vss cap_cmim w={size} l={size} m=1
xcap_n in_n vss cap_cmim w={size} l={size} m=1
.ends

* drive the measured copy straight from 50 ohm
rsource_p source_p direct_p 50
rsource_n source_n direct_n 50
xdirect direct_p direct_n direct_out vbn vdd_stage 0 out_stage
xload_direct direct_out vdd 0 load

* drive three copies through slower edges
xedge_fast source_p source_n fast_p fast_n 0 edge size=5.5u
xfast fast_p fast_n fast_out vbn vdd 0 out_stage
xload_fast fast_out vdd 0 load
xedge_mid source_p source_n mid_p mid_n 0 edge size=8u
xmid mid_p mid_n mid_out vbn vdd 0 out_stage
xload_mid mid_out vdd 0 load
xedge_slow source_p source_n slow_p slow_n 0 edge size=12u
xslow slow_p slow_n slow_out vbn vdd 0 out_stage
xload_slow slow_out vdd 0 load

* ramp one copy's inputs by 0.3 V in 100 ps for the input charge
vramp_p ramp_p 0 pwl(0 {vdd-0.3} 2.5n {vdd-0.3} 2.6n {vdd})
vramp_n ramp_n 0 pwl(0 {vdd} 2.5n {vdd} 2.6n {vdd-0.3})
xramp ramp_p ramp_n ramp_out vbn vdd 0 out_stage
xload_ramp ramp_out vdd 0 load

.options method=gear reltol=1e-4
.control
save vdd direct_p direct_n direct_out fast_p fast_n fast_out mid_p mid_n mid_out slow_p slow_n slow_out
+ i(vstage) i(vramp_p)
+ @n.xdirect.xm8.nsg13_lv_nmos[vds] @n.xdirect.xm8.nsg13_lv_nmos[vdss]
echo "running four clock cycles"
tran 0.1p 4n 0 0.5p
let half = v(vdd)[0] / 2

* measure each copy in its third cycle
echo "measuring delay against input edge rate"
let input_direct = v(direct_p) - v(direct_n)
let input_fast = v(fast_p) - v(fast_n)
let input_mid = v(mid_p) - v(mid_n)
let input_slow = v(slow_p) - v(slow_n)
let rate_direct = deriv(input_direct) * 1e-9
let rate_fast = deriv(input_fast) * 1e-9
let rate_mid = deriv(input_mid) * 1e-9
let rate_slow = deriv(input_slow) * 1e-9
meas tran edge_direct_mv_per_ps find rate_direct when input_direct=0 rise=3
meas tran edge_fast_mv_per_ps find rate_fast when input_fast=0 rise=3
meas tran edge_mid_mv_per_ps find rate_mid when input_mid=0 rise=3
meas tran edge_slow_mv_per_ps find rate_slow when input_slow=0 rise=3
meas tran delay_direct trig input_direct val=0 rise=3 targ v(direct_out) val=$&half rise=3
meas tran delay_fast trig input_fast val=0 rise=3 targ v(fast_out) val=$&half rise=3
meas tran delay_mid trig input_mid val=0 rise=3 targ v(mid_out) val=$&half rise=3
meas tran delay_slow trig input_slow val=0 rise=3 targ v(slow_out) val=$&half rise=3
meas tran delay_fall trig input_direct val=0 fall=3 targ v(direct_out) val=$&half fall=3
let delay_ps = delay_direct * 1e12
let delay_fast_ps = delay_fast * 1e12
let delay_mid_ps = delay_mid * 1e12
let delay_slow_ps = delay_slow * 1e12
let delay_fall_ps = delay_fall * 1e12
let delay_spread_ps = (delay_slow - delay_direct) * 1e12
print delay_ps delay_fast_ps delay_mid_ps delay_slow_ps delay_fall_ps delay_spread_ps

* measure duty cycle on the direct and slowest copies
echo "measuring duty cycle"
meas tran rise_direct when v(direct_out)=$&half rise=2
meas tran fall_direct when v(direct_out)=$&half fall=2
meas tran next_direct when v(direct_out)=$&half rise=3
meas tran rise_slow when v(slow_out)=$&half rise=2
meas tran fall_slow when v(slow_out)=$&half fall=2
meas tran next_slow when v(slow_out)=$&half rise=3
let duty_pct = 100 * (fall_direct - rise_direct) / (next_direct - rise_direct)
let duty_slow_pct = 100 * (fall_slow - rise_slow) / (next_slow - rise_slow)
print duty_pct duty_slow_pct

* average the supply over two cycles, inverters included
meas tran supply avg i(vstage) from=1.5n to=3.5n
let supply_ma = -supply * 1e3
print supply_ma

* take the input charge over the ramp
* The charge includes the Miller part while the stage switches, which the fine buffer also sees.
meas tran input_charge integ i(vramp_p) from=2.45n to=2.75n
let input_cap_ff = -input_charge / 0.3 * 1e15
print input_cap_ff

* check tail headroom at the crossing
* Away from the crossing the swing node pulls the tail into triode, which does not move the edge.
echo "checking tail headroom"
let margin = @n.xdirect.xm8.nsg13_lv_nmos[vds] - @n.xdirect.xm8.nsg13_lv_nmos[vdss]
meas tran tail_margin find margin when input_direct=0 rise=3
let tail_margin_mv = tail_margin * 1e3
print tail_margin_mv
.endc
.end
