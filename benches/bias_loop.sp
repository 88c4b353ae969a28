replica bias loop gain, whole core as load
* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref_source 50u
rsource iref_source iref 50

* break the loop between ota and vbn
xdut iref ota vbn vdd 0 replica_bias
vinject vbn ota dc 0 ac 1
iinject 0 vbn dc 0 ac 0

* load vbn with the whole core at code (3, 32)
* The clocks are held with both inputs high, so every tail is in the state
* that a mid code gives it.
.include spice/coarse_delay.spice
.include spice/skew_trim.spice
vclk_p clk_src_p 0 {vdd}
vclk_n clk_src_n 0 {vdd-0.3}
vref_p ref_src_p 0 {vdd}
vref_n ref_src_n 0 {vdd-0.3}
rclk_p clk_src_p clk_in_p 50
rclk_n clk_src_n clk_in_n 50
rref_p ref_src_p ref_in_p 50
rref_n ref_src_n ref_in_n 50
vhigh high 0 {vdd}
vlow low 0 0
xcore clk_in_p clk_in_n ref_in_p ref_in_n vbn clk_out ref_clk ctrl_clk early
+ low high high high low low low low low low vdd 0 skew_trim_core

.control
op

* inject a voltage
ac dec 40 1k 10G
let loop_voltage = -v(ota)/v(vbn)

* inject a current and combine both runs by Tian's method
* The 1 A injection splits between vinject (back into ota) and the vbn side.
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1k 10G
let loop_current = i(vinject)/(1-i(vinject))
let loop_voltage = ac1.loop_voltage
let loop = (loop_voltage*loop_current-1)/(loop_voltage+loop_current+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* report the crossover
* A loop phase near 0 at low frequency shows that the feedback is negative.
meas ac unity_gain_hz when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let phase_margin_deg = 180+phase_at_unity
let unity_gain_mhz = unity_gain_hz/1e6
let dc_loop_gain_db = loop_db[0]
let dc_loop_phase_deg = loop_phase[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "dc_loop_phase_deg = $&dc_loop_phase_deg"
.endc
.end
