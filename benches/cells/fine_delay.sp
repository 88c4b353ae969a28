fine_delay step and range over all 64 codes

* power the cells
vsupply vdd 0 dc {vdd}

* bias the tails with one unit at 50 uA
ibias vdd vbn dc 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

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

* feed the driver from 50 ohm with 30 ps edges
vsource_p source_p 0 pulse({vdd-0.3} {vdd} 0.5n 50p 50p 450p 1n)
vsource_n source_n 0 pulse({vdd} {vdd-0.3} 0.5n 50p 50p 450p 1n)
rsource_p source_p clock_p 50
rsource_n source_n clock_n 50
xdriver clock_p clock_n in_p in_n vbn vdd 0 driver

* count the code up through kit buffers, code k from 1.25 ns + k x 2 ns
vcode0 code0 0 pulse(0 {vdd} 3.25n 50p 50p 1.95n 4n)
vcode1 code1 0 pulse(0 {vdd} 5.25n 50p 50p 3.95n 8n)
vcode2 code2 0 pulse(0 {vdd} 9.25n 50p 50p 7.95n 16n)
vcode3 code3 0 pulse(0 {vdd} 17.25n 50p 50p 15.95n 32n)
vcode4 code4 0 pulse(0 {vdd} 33.25n 50p 50p 31.95n 64n)
vcode5 code5 0 pulse(0 {vdd} 65.25n 50p 50p 63.95n 128n)
xbuffer0 fine0 code0 vdd 0 sg13g2_buf_1
xbuffer1 fine1 code1 vdd 0 sg13g2_buf_1
xbuffer2 fine2 code2 vdd 0 sg13g2_buf_1
xbuffer3 fine3 code3 vdd 0 sg13g2_buf_1
xbuffer4 fine4 code4 vdd 0 sg13g2_buf_1
xbuffer5 fine5 code5 vdd 0 sg13g2_buf_1

* load the cell with an out_stage and its own load
xdut in_p in_n out_p out_n fine5 fine4 fine3 fine2 fine1 fine0 vbn vdd 0 fine_delay
xstage out_p out_n clock_out vbn vdd 0 out_stage
xwire clock_out 0 cparasitic c=20f
xnext next clock_out vdd 0 sg13g2_inv_2

.options method=gear reltol=1e-4
.control
save in_p in_n out_p out_n @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss]
echo "sweeping codes 0 to 63"
tran 0.1p 129.5n 0 1p
let din = v(in_p) - v(in_n)
let dout = v(out_p) - v(out_n)

* measure each code in its second clock cycle
* A trig/targ pair keeps femtosecond resolution, which separate crossing times at 100 ns lose.
let delay = vector(64)
let code = 0
while code < 64
  let start = 2.4e-9 + 2e-9 * code
  meas tran crossing_delay trig din val=0 rise=1 td=$&start targ dout val=0 rise=1 td=$&start
  let delay[code] = crossing_delay * 1e12
  let code = code + 1
end

* reduce to steps and range
let step = delay[1,63] - delay[0,62]
let fine_step_min_ps = vecmin(step)
let fine_step_max_ps = vecmax(step)
let fine_step_31_ps = step[31]
let fine_range_ps = delay[63] - delay[0]
let fine_delay_0_ps = delay[0]
print fine_step_min_ps fine_step_max_ps fine_step_31_ps fine_range_ps fine_delay_0_ps

* check tail headroom
let tail_margin = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss]
let tail_margin_mv = vecmin(tail_margin) * 1e3
print tail_margin_mv
.endc
.end
