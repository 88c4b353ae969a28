#!/usr/bin/env python3
"""Arbiter bench generator"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1.0
FIRST = 0.3
RAMP = 0.05
COARSE = [100, -100, 40, -40, 10, -10, 1, -1, 0.2, -0.2, -100, 100, -40, 40, -10, 10, -1, 1, -0.2, 0.2]
FINE = [round(-1 + 0.05 * j, 2) for j in range(41)]


def default_compares():
    compares = [(skew, 0, 0) for skew in COARSE] + [(skew, 1, 0) for skew in COARSE]
    compares += [(skew, 0, 1) for skew in FINE] + [(skew, 1, 2) for skew in FINE]
    return compares


def clock(name, shifts, low="0", high="{vdd}"):
    points = [f"0 {low}"]
    for k, shift in enumerate(shifts):
        rise = FIRST + PERIOD * k + shift
        fall = rise + PERIOD / 2
        for time, level in ((rise - RAMP / 2, low), (rise + RAMP / 2, high),
                            (fall - RAMP / 2, high), (fall + RAMP / 2, low)):
            points.append(f"{time:.5f}n {level}")
    lines = [f"v{name}_source {name}_source 0 pwl("]
    for i in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[i:i + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def driver(name, label, shifts):
    return f"""* drive the {label}
{clock(name, shifts, low="{vdd}", high="0")}
r{name} {name}_source {name}_drive 50
x{name}1 {name}_shaped {name}_drive vdd 0 sg13g2_inv_2
x{name}2 {name}_mid {name}_shaped vdd 0 sg13g2_inv_2
x{name}3n {name} {name}_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
x{name}3p {name} {name}_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
x{name}wire {name} 0 cparasitic C=2f"""


def swap_source(compares):
    points = ["0 0"]
    level = 0
    for k, (_, swap, _) in enumerate(compares):
        if swap != level:
            time = FIRST + PERIOD * (k - 1) + 0.75 * PERIOD
            points.append(f"{time - RAMP / 2:.5f}n {'0' if swap else '{vdd}'}")
            points.append(f"{time + RAMP / 2:.5f}n {'{vdd}' if swap else '0'}")
            level = swap
    return "vswap_source swap_source 0 pwl(" + " ".join(points) + ")"


def number_list(values):
    return " ".join(f"({value:g})" if value < 0 else f"{value:g}" for value in values)


def deck(compares, cell="arbiter", note=None):
    skews = [compare[0] for compare in compares]
    stop = FIRST + PERIOD * len(compares) + 0.2
    text = "arbiter decisions\n"
    if note:
        text += f"* {note}\n"
    text += f"""
* supply
vdd vdd 0 {{vdd}}

* Each driver's last inverter has the size of out_stage's output inverter (4u/2u) and drives
* the same load; a bench source stands in front of it so that every skew reaches the pins as set.

{driver("a", "main clock a", [0.0] * len(compares))}

{driver("b", "reference clock b, late by each compare's skew", [skew / 1000 for skew in skews])}

* load each clock with the inverter and wire that it drives in the top cell
xa_load a_load a vdd 0 sg13g2_inv_2
xa_wire a_load 0 cparasitic C=10f
xb_load b_load b vdd 0 sg13g2_inv_2
xb_wire b_load 0 cparasitic C=10f

* change swap while both clocks are low, through the top cell's buffers
{swap_source(compares)}
rswap swap_source swap_drive 50
xswap_buffer swap swap_drive vdd 0 sg13g2_buf_1
xswap_invert swap_b swap vdd 0 sg13g2_inv_1

* load early with the controller's first synchroniser flip-flop
* Its clock comes from its own source, close to b's falling edge. Clocked through an inverter on b,
* as in the top cell, it moved the flip point by 0.36 ps at ss_cold.
xdut a b swap swap_b early vdd 0 {cell}
vsample_source sample_source 0 pulse(0 {{vdd}} {FIRST + 0.5 - RAMP / 2:.4f}n {RAMP}n {RAMP}n {PERIOD / 2 - RAMP:.4f}n {PERIOD}n)
rsample sample_source sample_drive 50
xsample1 sample_b sample_drive vdd 0 sg13g2_inv_2
xsample2 sample sample_b vdd 0 sg13g2_inv_2
xsync synced sample early vdd vdd 0 sg13g2_dfrbpq_1

* Output is interpolated onto a 1 ps grid, so a time is an index into each vector.
.options method=gear reltol=1e-4 interp
.control
save v(early) v(a) v(b) v(vdd)
tran 1p {stop:.2f}n 0 1p

* list the compares: skew in ps, swap, group (0 counted, 1 straight sweep, 2 swapped sweep)
compose skew_ps values {number_list(skews)}
compose swapped values {" ".join(str(compare[1]) for compare in compares)}
compose group values {" ".join(str(compare[2]) for compare in compares)}

let supply = v(vdd)[0]
let high = 0.9*supply
let low = 0.1*supply
let middle = 0.5*supply
let step = time[1]-time[0]
let errors = 0
let fine_low = 0
let swapped_high = 0
let settle_worst = 0
let settle_compare = 0
let reads = 5
let k = 0
while k < length(skew_ps)
  let skew_now = skew_ps[k]
  let swap_now = swapped[k]
  let expect_high = (skew_now gt 0) ne swap_now
  let start = {FIRST}n+k*{PERIOD}n
  let finish = start+{PERIOD}n

  * find both rising edges at the arbiter pins
  let first_index = floor((start-0.2n)/step)
  let last_index = floor((start+0.45n)/step)
  let a_window = v(a)[first_index,last_index]
  let b_window = v(b)[first_index,last_index]
  let a_edge = (first_index+mean(a_window lt middle)*length(a_window))*step
  let b_edge = (first_index+mean(b_window lt middle)*length(b_window))*step
  let later_edge = a_edge
  if b_edge gt a_edge
    let later_edge = b_edge
  end

  * time early takes to reach its final rail after the later edge
  let first_index = floor(later_edge/step+0.5)
  let last_index = floor(finish/step+0.5)-1
  let early_window = v(early)[first_index,last_index]
  if expect_high
    let wrong = early_window lt high
  else
    let wrong = early_window gt low
  end
  let settle = vecmax(wrong*(vector(length(wrong))+1))*step
  if abs(skew_now) ge 0.2
    if settle gt settle_worst
      let settle_worst = settle
      let settle_compare = k
    end
  end

  * read early from 50 ps before b falls, where the controller samples, to the next compare
  let misses = 0
  let r = 0
  while r < reads
    let index = floor((b_edge+0.45n+r*(finish-b_edge-0.45n)/(reads-1))/step+0.5)
    let level = v(early)[index]
    if expect_high
      if level lt high
        let misses = misses+1
      end
    else
      if level gt low
        let misses = misses+1
      end
    end
    if group[k] eq 1
      if level lt middle
        let fine_low = fine_low+1
      end
    end
    if group[k] eq 2
      if level gt middle
        let swapped_high = swapped_high+1
      end
    end
    let r = r+1
  end
  if group[k] eq 0
    let errors = errors+misses
    if misses gt 0
      echo "wrong read: compare $&k skew $&skew_now ps swap $&swap_now, $&misses of $&reads reads"
    end
  end
  let settle_now = settle/1p
  echo "compare $&k skew $&skew_now ps swap $&swap_now settled after $&settle_now ps"
  let k = k+1
end

* place each flip midway between the sweep's compares on either side of it
let offset_ps = {FINE[0]}-0.025+0.05*fine_low/reads
let offset_swapped_ps = {FINE[0]}-0.025+0.05*swapped_high/reads
let settle_ps = settle_worst/1p
echo "slowest settling: compare $&settle_compare"
echo "errors = $&errors"
echo "offset_ps = $&offset_ps"
echo "offset_swapped_ps = $&offset_swapped_ps"
echo "settle_ps = $&settle_ps"
.endc
.end
"""
    return text


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "arbiter.sp"
    compares = default_compares()
    target.write_text(deck(compares, note="generated by scripts/generate/arbiter_bench.py, edit the script rather than this file"))
    print(f"wrote {target}: {len(compares)} compares")


if __name__ == "__main__":
    main()
