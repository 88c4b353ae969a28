out_stage noise, slope and jitter per gain stage at the trip point

* power the stage
vsupply vdd 0 dc {vdd}

* bias the tails with one unit at 50 uA
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

* check rppd noise, 1 kohm with 1 pF (cap_cmim of 25.8 um square) gives 64 uV rms
vcheck check_in 0 dc 0 ac 1
xcheck_r check_in check 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xcheck_c check 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* hold the inputs at the common mode plus an offset
* The hold resistors are noiseless, so only the stage's own devices reach its nodes.
vcommon common 0 dc {vdd-0.15}
voffset hold_p common dc 0 ac 1
rhold_p hold_p in_p 50 noisy=0
rhold_n common in_n 50 noisy=0
xdut in_p in_n out vbn vdd 0 out_stage
xarbiter out 0 0 vdd early vdd 0 arbiter
xnext next out vdd 0 sg13g2_inv_2
xwire next 0 cparasitic c=10f

* ramp a copy's inputs at 3.5 mV/ps differential from 50 ohm
vramp_p ramp_source_p 0 pwl(0 {vdd-0.3} 0.2n {vdd-0.3} 0.3714n {vdd})
vramp_n ramp_source_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3714n {vdd-0.3})
rramp_p ramp_source_p ramp_p 50
rramp_n ramp_source_n ramp_n 50
xedge ramp_p ramp_n edge_out vbn vdd 0 out_stage
xarbiter_edge edge_out 0 0 vdd early_edge vdd 0 arbiter
xnext_edge next_edge edge_out vdd 0 sg13g2_inv_2
xwire_edge next_edge 0 cparasitic c=10f

* KLU breaks .noise in this ngspice build
.options sparse method=gear reltol=1e-4
.control

* check rppd against kT/C
echo "checking rppd noise"
noise v(check) vcheck dec 20 10k 10G
let check_noise_uv = onoise_total * 1e6
print check_noise_uv

* find the offset that puts out at vdd/2, coarse then fine
echo "finding the trip point"
op
let half = v(vdd) / 2
set half_value = $&half
dc voffset -60m 60m 50u
meas dc trip_coarse when v(out)=$half_value cross=1
let low = trip_coarse - 100u
let high = trip_coarse + 100u
dc voffset $&low $&high 50n
meas dc trip_offset when v(out)=$half_value cross=1
let trip_offset_uv = trip_offset * 1e6
print trip_offset_uv
alter voffset dc = $&trip_offset

* record each stage's level at the trip point
op
let level_swing = v(xdut.swing)
let level_mid = v(xdut.mid)
let level_out = v(out)
print level_swing level_mid level_out
set level_swing_value = $&level_swing
set level_mid_value = $&level_mid
set level_out_value = $&level_out
set generators = ( flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )

* integrate the swing node noise from M4 to M8
echo "integrating swing node noise"
noise v(xdut.swing) voffset dec 20 10k 10G 1
let variance = 0
foreach device onoise_total_n.xdut.xm4.nsg13_lv_nmos_ onoise_total_n.xdut.xm5.nsg13_lv_nmos_ onoise_total_n.xdut.xm8.nsg13_lv_nmos_ onoise_total_n.xdut.xm6.nsg13_lv_pmos_ onoise_total_n.xdut.xm7.nsg13_lv_pmos_
  foreach generator $generators
    let variance = variance + v("$device$generator") ^ 2
  end
end
let noise_swing_v = sqrt(variance)
let noise_swing_node_v = onoise_total
print noise_swing_v noise_swing_node_v
set noise_swing = $&noise_swing_v

* integrate the first inverter noise from M9 and M10
echo "integrating first inverter noise"
noise v(xdut.mid) voffset dec 20 10k 10G 1
let variance = 0
foreach generator $generators
  let variance = variance + v("onoise_total_n.xdut.xm9.nsg13_lv_pmos_$generator") ^ 2
  let variance = variance + v("onoise_total_n.xdut.xm10.nsg13_lv_nmos_$generator") ^ 2
end
let noise_mid_v = sqrt(variance)
let noise_mid_node_v = onoise_total
print noise_mid_v noise_mid_node_v
set noise_mid = $&noise_mid_v

* integrate the output inverter noise from M11 and M12
echo "integrating output inverter noise"
noise v(out) voffset dec 20 10k 10G 1
let variance = 0
foreach generator $generators
  let variance = variance + v("onoise_total_n.xdut.xm11.nsg13_lv_pmos_$generator") ^ 2
  let variance = variance + v("onoise_total_n.xdut.xm12.nsg13_lv_nmos_$generator") ^ 2
end
let noise_out_v = sqrt(variance)
let noise_out_node_v = onoise_total
print noise_out_v noise_out_node_v
set noise_out = $&noise_out_v

* take each node's slope where it crosses its trip-point level
echo "running the 3.5 mV/ps edge"
tran 0.1p 0.8n 0 0.5p
let input = v(ramp_p) - v(ramp_n)
let rate_input = deriv(input) * 1e-9
let rate_swing = deriv(v(xedge.swing)) * 1e-9
let rate_mid = deriv(v(xedge.mid)) * 1e-9
let rate_out = deriv(v(edge_out)) * 1e-9
meas tran slope_input_mv_per_ps find rate_input when input=0 cross=1
meas tran slope_swing_mv_per_ps find rate_swing when v(xedge.swing)=$level_swing_value cross=1
meas tran slope_mid_mv_per_ps find rate_mid when v(xedge.mid)=$level_mid_value cross=1
meas tran slope_out_mv_per_ps find rate_out when v(edge_out)=$level_out_value cross=1

* divide noise by slope and add the stages
let jitter_swing_fs = $noise_swing / abs(slope_swing_mv_per_ps) * 1e6
let jitter_mid_fs = $noise_mid / abs(slope_mid_mv_per_ps) * 1e6
let jitter_out_fs = $noise_out / abs(slope_out_mv_per_ps) * 1e6
let jitter_total_fs = sqrt(jitter_swing_fs^2 + jitter_mid_fs^2 + jitter_out_fs^2)
print jitter_swing_fs jitter_mid_fs jitter_out_fs jitter_total_fs
.endc
.end
