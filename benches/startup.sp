replica bias start-up, whole macro
* ramp the supply for both power-up orders
* The supply and iref sources carry their final values as DC, so op finds the closed loop's
* operating point, and tran starts from zero along their ramps.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* clocks held with both inputs high, code (3, 32)
.include spice/coarse_delay.spice
.include spice/skew_trim.spice
vclk_n clk_n 0 dc {vdd-0.3} pwl(0 0 1u {vdd-0.3})
vlow low 0 0
rclk_p vdd clk_p 50
rclk_n clk_n clk_m 50

* raise the reference current with the supply
iref_with vdd iref_source_with dc 50u pwl(0 0 1u 50u)
rsource_with iref_source_with iref_with 50
xmacro_with clk_p clk_m clk_p clk_m iref_with clk_out_with ref_clk_with ctrl_clk_with early_with
+ low vdd vdd vdd low low low low low low vdd 0 skew_trim

* raise the reference current 1 us after the supply
iref_after vdd iref_source_after dc 50u pwl(0 0 1u 0 2u 50u)
rsource_after iref_source_after iref_after 50
xmacro_after clk_p clk_m clk_p clk_m iref_after clk_out_after ref_clk_after ctrl_clk_after early_after
+ low vdd vdd vdd low low low low low low vdd 0 skew_trim

.options method=gear
.control
* take the closed loop's operating point at full supply
op
let vbn_target_with = v(xmacro_with.vbn)
let vbn_target_after = v(xmacro_after.vbn)
set target_with = $&vbn_target_with
set target_after = $&vbn_target_after
let vbn_target_mv = vbn_target_with*1000
echo "vbn_target_mv = $&vbn_target_mv"

save v(xmacro_with.vbn) v(xmacro_after.vbn)
tran 2n 4u 0 2n

* fail when vbn ends outside the 2% band around the operating point
let final_with = v(xmacro_with.vbn)[length(v(xmacro_with.vbn))-1]
let final_after = v(xmacro_after.vbn)[length(v(xmacro_after.vbn))-1]
let band_with = abs(v(xmacro_with.vbn)-$target_with)-0.02*$target_with
let band_after = abs(v(xmacro_after.vbn)-$target_after)-0.02*$target_after
let vbn_with_mv = final_with*1000
let vbn_after_mv = final_after*1000
echo "vbn_with_mv = $&vbn_with_mv"
echo "vbn_after_mv = $&vbn_after_mv"
if band_with[length(band_with)-1] > 0
  echo "error: vbn never settles in its band, supply and iref together"
  quit 1
end
if band_after[length(band_after)-1] > 0
  echo "error: vbn never settles in its band, iref after the supply"
  quit 1
end

* find the last entry into the band and count from the end of the later ramp
* A run that is inside the band from the start of its later ramp on reads zero.
meas tran enter_with when band_with=0 cross=last
meas tran enter_after when band_after=0 cross=last
let settle_with_ns = (enter_with-1u)*1e9
let settle_after_ns = (enter_after-2u)*1e9
if settle_with_ns < 0
  let settle_with_ns = 0
end
if settle_after_ns < 0
  let settle_after_ns = 0
end
let settle_ns = settle_with_ns
if settle_after_ns > settle_ns
  let settle_ns = settle_after_ns
end
echo "settle_with_ns = $&settle_with_ns"
echo "settle_after_ns = $&settle_after_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
