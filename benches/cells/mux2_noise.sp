mux2 output noise at the crossing and edge slope

* supply and tail bias
vsupply vdd 0 dc {vdd}
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xhigh select_on vdd 0 sg13g2_tiehi
xlow select_off vdd 0 sg13g2_tielo

* noise check, 1 kohm of rppd on 1 pF must give 64 uV at 27 C
vcheck check_in 0 dc 0 ac 1
xcheck check_in check 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
ccheck check 0 1p

* mux with a selected, both inputs held at the crossing, next level as load
* The 50 ohm hold resistors are noiseless so that only the mux's own noise is counted.
vhold_p hold_p 0 dc {vdd-0.15} ac 1
vhold_n hold_n 0 dc {vdd-0.15}
rhold_ap hold_p quiet_a_p 50 noisy=0
rhold_an hold_n quiet_a_n 50 noisy=0
rhold_bp hold_n quiet_b_p 50 noisy=0
rhold_bn hold_n quiet_b_n 50 noisy=0
xquiet quiet_a_p quiet_a_n quiet_b_p quiet_b_n select_on select_off quiet_p quiet_n vbn vdd 0 mux2
xquiet_next quiet_p quiet_n vdd vdd select_on select_off quiet_next_p quiet_next_n vbn vdd 0 mux2

* same mux switching between two taps of a line, for the slope
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.2n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.2n 50p 50p 450p 1n)
rsource_p source_p clock_p 50
rsource_n source_n clock_n 50
xcell0 clock_p clock_n tap0_p tap0_n vbn vdd 0 delay_cell
xcell1 tap0_p tap0_n a_p a_n vbn vdd 0 delay_cell
xcell2 a_p a_n b_p b_n vbn vdd 0 delay_cell
xcell3 b_p b_n after_p after_n vbn vdd 0 delay_cell
xdut a_p a_n b_p b_n select_on select_off out_p out_n vbn vdd 0 mux2
xnext out_p out_n vdd vdd select_on select_off next_p next_n vbn vdd 0 mux2

.options sparse
.control
noise v(check) vcheck dec 20 10k 100G
let check_uv = onoise_total * 1e6
print check_uv
echo "mux2_noise: check done"

noise v(quiet_p, quiet_n) vhold_p dec 20 10k 10G
let noise_uv = onoise_total * 1e6
print noise_uv
set noise_value = $&noise_uv
echo "mux2_noise: noise done"

option method=gear reltol=1e-4
save out_p out_n
tran 0.1p 3n 0 0.5p
let output = v(out_p) - v(out_n)
let output_slope = deriv(output)
meas tran slope find output_slope when output=0 rise=1 td=2n
let slope_v_per_ps = slope * 1e-12
let jitter_fs = $noise_value * 1e-6 / slope_v_per_ps * 1e3
print slope_v_per_ps jitter_fs
.endc
.end
