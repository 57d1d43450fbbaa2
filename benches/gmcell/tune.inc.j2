* The tuning step of the benches of benches/gmcell: sweeps VTUNE, sets it where Gm is 50 uS
* and measures Gm there by two operating points.
* It needs the sources VID and VTUNE, the node TUNE, tune_low, tune_high and tune_step, and from
* the bench output_difference, the current sunk at OUTP less that at OUTN, and output_peak, the
* sum of the largest output currents of a sweep.
* Gm = output_difference / (2 vid) is positive: the cell sinks more current at OUTP as INP
* rises. A step of vid from -5 to +5 mV thus gives Gm as the difference over 20 mV.

* tune to 50 uS
* Gmin stepping on the extracted netlist has landed on solutions far off the cell's operating
* region (SC near 18 V through the ideal translator), so a sweep that leaves the region is run
* once more by source stepping, which has found the right one where gmin stepping did not.
set tune_off = 1
{%- for stepping in ("gmin", "source") %}
if $tune_off > 0
{%- if stepping == "source" %}
  option gminsteps=0
{%- endif %}
  alter vid dc = 5m
  dc vtune {{ tune_low }} {{ tune_high }} {{ tune_step }}
  let tune_up = {{ output_difference }}
  let tune_up_peak = {{ output_peak }}
  set tune_plot = $curplot
  alter vid dc = -5m
  dc vtune {{ tune_low }} {{ tune_high }} {{ tune_step }}
  let tune_gm = ({$tune_plot}.tune_up - ({{ output_difference }})) / 20m
  set tune_gm_plot = $curplot
  let tune_least = vecmin(tune_gm)
  let tune_most = vecmax(tune_gm)
  let tune_peak = {$tune_plot}.tune_up_peak + {{ output_peak }}
  set tune_off = 0
  if tune_least <= 0
    set tune_off = 1
  end
  if tune_most > 1m
    set tune_off = 1
  end
  if tune_peak > 1m
    set tune_off = 1
  end
end
{%- endfor %}
if $tune_off > 0
  echo "error: the tuning sweep is off the operating region, Gm from $&tune_least to $&tune_most S, output currents up to $&tune_peak A"
end
let tune_scale = v(tune)
let tune_last = length(tune_gm) - 1

* nearer end unless Gm crosses
let tune_clamped = 1
let vtune_v = tune_scale[tune_last]
if abs(tune_gm[0] - 50u) < abs(tune_gm[tune_last] - 50u)
  let vtune_v = tune_scale[0]
end
let k = 0
while k < tune_last
  let gm_left = tune_gm[k]
  let gm_right = tune_gm[k + 1]
  if (gm_left - 50u) * (gm_right - 50u) <= 0
    let tune_clamped = 0
    let vtune_v = tune_scale[k]
    if gm_right <> gm_left
      let vtune_v = tune_scale[k] + (50u - gm_left) * (tune_scale[k + 1] - tune_scale[k]) / (gm_right - gm_left)
    end
    break
  end
  let k = k + 1
end
print tune_clamped vtune_v
alter vtune dc = $&vtune_v

* Gm at the tuned point
alter vid dc = 5m
op
let tuned_up = {{ output_difference }}
set tuned_plot = $curplot
alter vid dc = -5m
op
let gm_tuned_us = ({$tuned_plot}.tuned_up - ({{ output_difference }})) / 20m * 1e6
set gm_tuned_plot = $curplot
print gm_tuned_us
if gm_tuned_us <= 0
  echo "error: Gm at the tuned point is $&gm_tuned_us uS, off the operating region"
end
if gm_tuned_us > 1000
  echo "error: Gm at the tuned point is $&gm_tuned_us uS, off the operating region"
end
