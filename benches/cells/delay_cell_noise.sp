delay_cell output noise at the crossing and edge slope

* supply and tail bias
vsupply vdd 0 dc {vdd}
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xlow select_off vdd 0 sg13g2_tielo

* noise check, 1 kohm of rppd on 1 pF must give 64 uV at 27 C
vcheck check_in 0 dc 0 ac 1
xcheck check_in check 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
ccheck check 0 1p

* cell held at the crossing with its next stage as load
* The 50 ohm hold resistors are noiseless so that only the cell's own noise is counted.
vhold_p hold_p 0 dc {vdd-0.15} ac 1
vhold_n hold_n 0 dc {vdd-0.15}
rhold_p hold_p quiet_in_p 50 noisy=0
rhold_n hold_n quiet_in_n 50 noisy=0
xquiet quiet_in_p quiet_in_n quiet_p quiet_n vbn vdd 0 delay_cell
xquiet_next quiet_p quiet_n quiet_next_p quiet_next_n vbn vdd 0 delay_cell
xquiet_mux quiet_p quiet_n vdd vdd select_off select_off quiet_mux_p quiet_mux_n vbn vdd 0 mux2

* same cell switching in a line, for the slope
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.2n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.2n 50p 50p 450p 1n)
rsource_p source_p tap0_p 50
rsource_n source_n tap0_n 50
xcell1 tap0_p tap0_n tap1_p tap1_n vbn vdd 0 delay_cell
xcell2 tap1_p tap1_n tap2_p tap2_n vbn vdd 0 delay_cell
xcell3 tap2_p tap2_n tap3_p tap3_n vbn vdd 0 delay_cell
xcell4 tap3_p tap3_n tap4_p tap4_n vbn vdd 0 delay_cell
xmux12 tap1_p tap1_n tap2_p tap2_n select_off select_off mux12_p mux12_n vbn vdd 0 mux2
xmux34 tap3_p tap3_n tap4_p tap4_n select_off select_off mux34_p mux34_n vbn vdd 0 mux2

.options sparse
.control
noise v(check) vcheck dec 20 10k 100G
let check_uv = onoise_total * 1e6
print check_uv
echo "delay_cell_noise: check done"

noise v(quiet_p, quiet_n) vhold_p dec 20 10k 10G
let noise_uv = onoise_total * 1e6
print noise_uv
set noise_value = $&noise_uv
echo "delay_cell_noise: noise done"

option method=gear reltol=1e-4
save tap3_p tap3_n
tran 0.1p 3n 0 0.5p
let tap3 = v(tap3_p) - v(tap3_n)
let tap3_slope = deriv(tap3)
meas tran slope find tap3_slope when tap3=0 rise=1 td=2n
let slope_v_per_ps = slope * 1e-12
let jitter_fs = $noise_value * 1e-6 / slope_v_per_ps * 1e3
print slope_v_per_ps jitter_fs
.endc
.end
