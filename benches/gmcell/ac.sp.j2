* ac bench of {{ cell }}
{%- set tune_low, tune_high, tune_step = 0.8, 2.0, 0.01 %}
{%- if cell == "gmcore" %}
{%- set output_difference = "i(von) - i(vop)" %}
{%- set output_peak = "vecmax(abs(i(vop))) + vecmax(abs(i(von)))" %}
{%- set gm_ac = "(i(von) - i(vop)) / 2" %}
{%- else %}
{%- set output_difference = "2 * i(vsense)" %}
{%- set output_peak = "2 * vecmax(abs(i(vsense)))" %}
{%- set gm_ac = "i(vsense)" %}
{%- endif %}
* models, temperature and vdd
.include {{ header }}
.include {{ netlist }}
.param vcm=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs at VCM +- vid/2
VCM CM 0 {vcm}
VID VD 0 0 ac 1
EIP INP CM VD 0 0.5
EIN INN CM VD 0 -0.5

VTUNE TUNE 0 {{ tune_low }}
{%- if cell == "gmcore" %}

* outputs held at VCM
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}

{% include "bias.inc.j2" %}

XDUT VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG {{ cell }}
{%- else %}

XDUT VDD VSS INP INN OUTP OUTN REF TUNE {{ cell }}

{% include "cell_outputs.inc.j2" %}
{%- endif %}

.control
{% include "tune.inc.j2" %}

* operating point and saturation
alter vid dc = 0
op
{%- if cell == "gmcore" %}
let output_current = abs(i(vop)) + abs(i(von))
if output_current > 1m
  echo "error: the outputs carry $&output_current A at the operating point, off the operating region"
end
{%- endif %}
let idd_ua = -i(vdd) * 1e6
print idd_ua
{%- for device in devices %}
let sat_{{ device.name }} = abs(@n.xdut.{{ inner }}{{ device.name }}.n{{ device.model }}[vds]) - abs(@n.xdut.{{ inner }}{{ device.name }}.n{{ device.model }}[vdss])
{%- endfor %}
let sat_min_v = sat_{{ devices[0].name }}
{%- for device in devices %}
print sat_{{ device.name }}
if sat_{{ device.name }} < 0
  echo "error: {{ device.name }} is out of saturation, margin $&sat_{{ device.name }} V"
end
if sat_{{ device.name }} < sat_min_v
  let sat_min_v = sat_{{ device.name }}
end
{%- endfor %}
print sat_min_v
{%- if wells %}

* the well junctions' capacitance at the operating point, fF per net
{%- for name, expression in wells.items() %}
let {{ name }} = {{ expression }}
print {{ name }}
{%- endfor %}
{%- endif %}

* the common-mode capacitance at each S part by part, fF (obelta/cs.py)
{%- for name, expression in parts %}
let {{ name }} = {{ expression }}
print {{ name }}
{%- endfor %}

* Gm at 10 kHz, 100 kHz and 5 MHz, and its peak
ac lin 1 10k 10k
let gm = {{ gm_ac }}
set plot_10k = $curplot
ac lin 1 100k 100k
let gm = {{ gm_ac }}
set plot_100k = $curplot
ac lin 1 5meg 5meg
let gm = {{ gm_ac }}
set plot_5meg = $curplot
ac dec 20 1meg 1g
let gm = {{ gm_ac }}
let gm_ac_us = mag({$plot_10k}.gm) * 1e6
* ph() is atan2 of the complex Gm, so a phase near zero cannot wrap
let phase_5meg_deg = ph({$plot_5meg}.gm) * 180 / pi
let phase_excess_deg = abs(phase_5meg_deg)
let gm_ratio_5meg = mag({$plot_5meg}.gm) / mag({$plot_100k}.gm)
let gm_peak_ratio = vecmax(mag(gm)) / mag({$plot_10k}.gm)
print gm_ac_us phase_5meg_deg phase_excess_deg gm_ratio_5meg gm_peak_ratio
* The small-signal Gm must be the tuned one, or the op of the ac runs is another solution.
let gm_set = {$gm_tuned_plot}.gm_tuned_us
let gm_apart = abs(gm_ac_us - gm_set) / gm_set
if gm_apart > 0.05
  echo "error: Gm at 10 kHz is $&gm_ac_us uS against $&gm_set uS at the tuned point"
end

alter vid ac = 0
alter vcm ac = 1
ac dec 20 1meg 200meg
{%- if cell == "gmcore" %}
* common-mode current into 100 fF per output
let icm = (i(vop) + i(von)) / 2
let cm_gain = vecmax(mag(icm) / (2 * pi * real(frequency) * 100f))
{%- else %}
* the outputs' common mode over the inputs', into 100 fF at each output and the CMFB
let cm_gain = vecmax(mag(v(outp)))
{%- endif %}
print cm_gain
quit
.endc
.end
