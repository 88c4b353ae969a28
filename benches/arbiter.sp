arbiter decisions at the controller's sampling edge
.param skew=40 lead=-40 swapped=0

* supplies
vdd vdd 0 {vdd}
varbiter vdd_arbiter 0 {vdd}

* clock sources
* Every rising edge at the pins follows a falling source edge through three inverters. a rises
* every nanosecond from 0.3 ns; b is shifted by lead in the first cycle, by skew in the second and
* by -skew in the third, so a positive shift means a comes first.
va_source a_source 0 pwl(0 {vdd}
+ 0.275n {vdd} 0.325n 0 0.775n 0 0.825n {vdd}
+ 1.275n {vdd} 1.325n 0 1.775n 0 1.825n {vdd}
+ 2.275n {vdd} 2.325n 0 2.775n 0 2.825n {vdd})
vb_source b_source 0 pwl(0 {vdd}
+ {0.275e-9+lead*1e-12} {vdd} {0.325e-9+lead*1e-12} 0 {0.775e-9+lead*1e-12} 0 {0.825e-9+lead*1e-12} {vdd}
+ {1.275e-9+skew*1e-12} {vdd} {1.325e-9+skew*1e-12} 0 {1.775e-9+skew*1e-12} 0 {1.825e-9+skew*1e-12} {vdd}
+ {2.275e-9-skew*1e-12} {vdd} {2.325e-9-skew*1e-12} 0 {2.775e-9-skew*1e-12} 0 {2.825e-9-skew*1e-12} {vdd})

* drivers
* The last inverter of each driver has the size of out_stage's output inverter and carries
* its wire load.
ra a_source a_drive 50
xa1 a_shaped a_drive vdd 0 sg13g2_inv_2
xa2 a_mid a_shaped vdd 0 sg13g2_inv_2
xa3n a a_mid 0 0 sg13_lv_nmos w=7u l=0.13u ng=4
xa3p a a_mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xa_wire a 0 cparasitic c=3f
rb b_source b_drive 50
xb1 b_shaped b_drive vdd 0 sg13g2_inv_2
xb2 b_mid b_shaped vdd 0 sg13g2_inv_2
xb3n b b_mid 0 0 sg13_lv_nmos w=7u l=0.13u ng=4
xb3p b b_mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xb_wire b 0 cparasitic c=3f

* loads of the top cell
* b's inverter starts ctrl_clk, which two more inverters delay. a's inverter drives the same
* inv_1 and wire, so both pins carry the same load.
xclk_load clk_load a vdd 0 sg13g2_inv_2
xclk_wire clk_load 0 cparasitic c=10f
xclk_dummy clk_dummy clk_load vdd 0 sg13g2_inv_1
xctrl_clk clk_early b vdd 0 sg13g2_inv_2
xearly_wire clk_early 0 cparasitic c=10f
xctrl_delay1 clk_late_b clk_early vdd 0 sg13g2_inv_1
xctrl_delay2 ctrl_clk clk_late_b vdd 0 sg13g2_inv_2
xctrl_wire ctrl_clk 0 cparasitic c=10f

* swap through the top cell's buffers
vswap_source swap_source 0 {swapped*vdd}
xswap_buffer swap swap_source vdd 0 sg13g2_buf_1
xswap_invert swap_b swap vdd 0 sg13g2_inv_1

* arbiter and the controller's first synchroniser flip-flop
xdut a b swap swap_b early vdd_arbiter 0 arbiter
xsync synced ctrl_clk early vdd vdd 0 sg13g2_dfrbpq_1

* Output is interpolated onto a 1 ps grid, so a time is an index into each vector.
.options method=gear reltol=1e-4 interp

.control
save v(vdd) v(a) v(b) v(ctrl_clk) v(early) i(varbiter)
setplot const
* Read early from 100 ps before ctrl_clk rises. That covers the synchroniser's setup time at ss
* with room for the controller's clock tree.
let margin = 100p
let step = 1p
let errors = 0
let settle_worst_ps = 0
let supply_worst_ua = 0

* compare at each skew, straight and swapped
* The first compare of a run only sets the hold latch. The second and third are judged, so
* every skew is judged after a compare of the other sign.
foreach swapped 0 1
  foreach magnitude 40 10 1 0.2
    alterparam swapped = $swapped
    alterparam skew = $magnitude
    alterparam lead = -$magnitude
    reset
    tran 1p 3.5n 0 1p
    let supply = v(vdd)[0]
    let half = 0.5 * supply
    let k = 1
    while k < 3
      let shift_ps = $magnitude * (3 - 2 * k)

      * find both rising edges and the sampling edge
      let first = floor((0.1n + k * 1n) / step)
      let last = floor((0.7n + k * 1n) / step)
      let a_window = v(a)[first, last]
      let b_window = v(b)[first, last]
      let a_edge = (first + mean(a_window lt half) * length(a_window)) * step
      let b_edge = (first + mean(b_window lt half) * length(b_window)) * step
      let later_edge = a_edge
      if b_edge gt a_edge
        let later_edge = b_edge
      end
      let first = floor((b_edge + 0.2n) / step)
      let last = floor((b_edge + 0.8n) / step)
      let clock_window = v(ctrl_clk)[first, last]
      let sample = (first + mean(clock_window lt half) * length(clock_window)) * step

      * read early from the margin before the sampling edge until the next compare can start
      let expect_high = (shift_ps gt 0) ne $swapped
      let first = floor((sample - margin) / step + 0.5)
      let last = floor((a_edge + 0.96n) / step + 0.5)
      let read_window = v(early)[first, last]
      if expect_high
        let misses = mean(read_window lt 0.9 * supply) * length(read_window)
      else
        let misses = mean(read_window gt 0.1 * supply) * length(read_window)
      end
      let right = misses eq 0
      let errors = errors + (1 - right)

      * time from the later edge until early stays on its rail
      let first = floor(later_edge / step + 0.5)
      let settle_window = v(early)[first, last]
      if expect_high
        let wrong = settle_window lt 0.9 * supply
      else
        let wrong = settle_window gt 0.1 * supply
      end
      let settle_ps = vecmax(wrong * (vector(length(wrong)) + 1)) * step / 1p
      if settle_ps gt settle_worst_ps
        let settle_worst_ps = settle_ps
      end
      let read_ps = (sample - margin - later_edge) / 1p
      echo "skew $&shift_ps ps swap $swapped: settled $&settle_ps ps after the later edge, read from $&read_ps ps, right $&right"
      let k = k + 1
    end

    * average supply current over the judged compares
    let supply_ua = -mean(i(varbiter)[1300, 3300]) / 1u
    if supply_ua gt supply_worst_ua
      let supply_worst_ua = supply_ua
    end
    destroy $curplot
  end
end

* find the flip point after a compare of either sign
* Each run holds one compare at -40 or +40 ps and then one at the trial skew. Six halvings
* from +-1 ps leave 0.03 ps.
alterparam swapped = 0
let flips = vector(2)
let index = 0
foreach lead -40 40
  alterparam lead = $lead
  let low_ps = -1
  let high_ps = 1
  let halving = 0
  while halving < 6
    let trial_ps = (low_ps + high_ps) / 2
    set trial = "$&trial_ps"
    alterparam skew = $trial
    reset
    tran 1p 2.4n 0 1p
    let supply = v(vdd)[0]
    let half = 0.5 * supply
    let first = floor(1.1n / step)
    let last = floor(1.7n / step)
    let b_window = v(b)[first, last]
    let b_edge = (first + mean(b_window lt half) * length(b_window)) * step
    let first = floor((b_edge + 0.2n) / step)
    let last = floor((b_edge + 0.8n) / step)
    let clock_window = v(ctrl_clk)[first, last]
    let sample = (first + mean(clock_window lt half) * length(clock_window)) * step
    let called_first = v(early)[floor((sample - margin) / step + 0.5)] gt half
    if called_first
      let high_ps = trial_ps
    else
      let low_ps = trial_ps
    end
    destroy $curplot
    let halving = halving + 1
  end
  let flips[index] = (low_ps + high_ps) / 2
  let flip_now = flips[index]
  echo "flip point after a compare at $lead ps: $&flip_now ps"
  let index = index + 1
end

* report
let offset_ps = mean(flips)
let hysteresis_ps = flips[0] - flips[1]
echo "errors = $&errors"
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "settle_ps = $&settle_worst_ps"
echo "supply_ua = $&supply_worst_ua"
.endc
.end
