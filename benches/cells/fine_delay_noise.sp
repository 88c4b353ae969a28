fine_delay and out_stage noise over edge slope at fine code 63

* power the cells
vsupply vdd 0 dc {vdd}

* bias the tails with one unit at 50 uA
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

* check rppd noise, 1 kohm with 1 pF (cap_cmim of 25.8 um square) gives 64 uV rms
vcheck check_in 0 dc 0 ac 1
xcheck_r check_in check 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xcheck_c check 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* set code 63 through a kit buffer
vcode code 0 dc {vdd}
xbuffer fine code vdd 0 sg13g2_buf_1

* hold fine_delay at the crossing, loaded by an out_stage
* The inputs are held by the sources alone, so only the cell's own noise reaches its output.
vhold_p hold_p 0 dc {vdd-0.15} ac 1
vhold_n hold_n 0 dc {vdd-0.15}
xdut hold_p hold_n out_p out_n fine fine fine fine fine fine vbn vdd 0 fine_delay
xstage out_p out_n clock_out vbn vdd 0 out_stage
xwire clock_out 0 cparasitic c=20f
xnext next clock_out vdd 0 sg13g2_inv_2

* hold a second out_stage at the crossing
vstage_p stage_p 0 dc {vdd-0.15} ac 1
vstage_n stage_n 0 dc {vdd-0.15}
xstage_alone stage_p stage_n alone_out vbn vdd 0 out_stage
xwire_alone alone_out 0 cparasitic c=20f
xnext_alone next_alone alone_out vdd 0 sg13g2_inv_2

* build a driver like the mux2 ahead of fine_delay
.subckt driver in_p in_n out_p out_n vbn vdd vss
xload_p vdd out_p vss rppd w=2e-6 l=2.82e-6 m=1 b=0
xload_n vdd out_n vss rppd w=2e-6 l=2.82e-6 m=1 b=0
xpair_p out_n in_p tail vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
xpair_n out_p in_n tail vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
xtail tail vbn vss vss sg13_lv_nmos w=150u l=0.39u ng=30 m=1
xwire_p out_p vss cparasitic c=5f
xwire_n out_n vss cparasitic c=5f
.ends

* drive a copy at code 63 for the slopes
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.5n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.5n 50p 50p 450p 1n)
rsource_p source_p clock_p 50
rsource_n source_n clock_n 50
xdriver clock_p clock_n edge_in_p edge_in_n vbn vdd 0 driver
xdut_edge edge_in_p edge_in_n edge_p edge_n fine fine fine fine fine fine vbn vdd 0 fine_delay
xstage_edge edge_p edge_n edge_out vbn vdd 0 out_stage
xwire_edge edge_out 0 cparasitic c=20f
xnext_edge next_edge edge_out vdd 0 sg13g2_inv_2

* KLU breaks .noise in this ngspice build
.options sparse
.control

* check rppd against kT/C
echo "checking rppd noise"
noise v(check) vcheck dec 20 10k 10G
let check_noise_uv = onoise_total * 1e6
print check_noise_uv

* integrate fine_delay output noise
echo "integrating fine_delay noise"
noise v(out_p, out_n) vhold_p dec 20 10k 10G
let fine_noise_uv = onoise_total * 1e6
print fine_noise_uv
set fine_noise = $&fine_noise_uv

* refer out_stage noise to its input
echo "integrating out_stage noise"
noise v(xstage_alone.swing) vstage_p dec 20 10k 10G
let stage_input_noise_uv = inoise_total * 1e6
let stage_swing_noise_uv = onoise_total * 1e6
print stage_input_noise_uv stage_swing_noise_uv
set stage_input_noise = $&stage_input_noise_uv
set stage_swing_noise = $&stage_swing_noise_uv

* take slopes at the third rising crossing
echo "running the edge"
tran 0.1p 4n 0 1p
let dout = v(edge_p) - v(edge_n)
let slope = deriv(dout) * 1e-12
let swing_slope = deriv(v(xstage_edge.swing)) * 1e-12
let swing_mid = v(xstage_edge.swing) - 0.5 * v(vdd)
meas tran fine_slope_v_per_ps find slope when dout=0 rise=3
meas tran swing_slope_v_per_ps find swing_slope when swing_mid=0 rise=3

* divide noise by slope
let fine_jitter_fs = $fine_noise * 1e-3 / fine_slope_v_per_ps
let stage_jitter_fs = $stage_input_noise * 1e-3 / fine_slope_v_per_ps
let stage_swing_jitter_fs = $stage_swing_noise * 1e-3 / swing_slope_v_per_ps
print fine_jitter_fs stage_jitter_fs stage_swing_jitter_fs
.endc
.end
