* ac bench of {{ cell }}
{%- set tune_low, tune_high, tune_step = 0.8, 2.0, 0.01 %}
{%- for line in libraries %}
{{ line }}
{%- endfor %}
.include {{ netlist }}
.temp {{ temp }}
.param vdd={{ vdd }} vcm=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs at VCM +- vid/2
VCM CM 0 {vcm}
VID VD 0 0 ac 1
EIP INP CM VD 0 0.5
EIN INN CM VD 0 -0.5

* outputs held at VCM
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}

VTUNE TUNE 0 {{ tune_low }}
{%- if cell == "gmcore" %}

* bias replicas on a supply of their own, one unit each
.param iref={{ core.reference_ua }}u ib1={{ core.ib1_ua }}u ib2={{ core.ib2_ua }}u ib3={{ core.ib3_ua }}u
VDDB VDDB 0 {vdd}

* rppd 1/80 um is 20.623 kOhm at res_typ and 27 C, so the reference is iref there
VREF RR 0 {iref*20.623k}
XRREF RR RS VSS rppd w=1u l=80u b=0
VSENS RS 0 0

* IB into S
FBP VBP 0 VSENS {(ib1+ib3)/{{ mos.M5.fingers }}/iref}
XBP VBP VBP VDDB VDDB {{ mos.M5.model }} w={{ mos.M5.w_um }}u l={{ mos.M5.l_um }}u ng=1

* IB1 sink and its cascode
FBN VDDB VBN VSENS {ib1/{{ mos.M7.fingers }}/iref}
XBN VBN VBN VSS VSS {{ mos.M7.model }} w={{ mos.M7.w_um }}u l={{ mos.M7.l_um }}u ng=1
FBC VDDB VBC VSENS {ib1/{{ mos.M6.fingers }}/iref}
XBC VBC VBC KR VSS {{ mos.M6.model }} w={{ mos.M6.w_um }}u l={{ mos.M6.l_um }}u ng=1
* The replica's source is held, instead of an offset on its gate, so that K sits at
* that voltage despite M6's body effect.
VKR KR VSS {{ bias.cascode_node_v }}

* IB2 load and its cascode
FBL VBL 0 VSENS {ib2/{{ mos.M8.fingers }}/iref}
XBL VBL VBL VDDB VDDB {{ mos.M8.model }} w={{ mos.M8.w_um }}u l={{ mos.M8.l_um }}u ng=1
FBLC VBLC 0 VSENS {ib2/{{ mos.M9.fingers }}/iref}
XBLC VBLC VBLC QR VDDB {{ mos.M9.model }} w={{ mos.M9.w_um }}u l={{ mos.M9.l_um }}u ng=1
VQR VDDB QR {{ bias.load_drop_v }}

* IB3 sink
FCM VDDB VCMFB VSENS {ib3/{{ mos.M1.fingers }}/iref}
XCM VCMFB VCMFB VSS VSS {{ mos.M1.model }} w={{ mos.M1.w_um }}u l={{ mos.M1.l_um }}u ng=1

* translator, MT's gate below SC
BTG VTG 0 V = v(SC) - ({{ translator.voff_v }} + {{ translator.gain }}*(v(TUNE)-{{ tune_low }}))

* a guess at SC for the operating points
.nodeset v(SC)={vcm+0.7}
* 1 TOhm from every node to ground keeps the kit's rppd nodes from leaving the matrix
* singular, which is where the operating point found solutions far off the cell's
.option rshunt=1e12

XDUT VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG {{ cell }}
{%- endif %}

.control
* Gm = (i(VON) - i(VOP)) / (2 vid) is positive: the cell sinks more current at OUTP as INP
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
  let tune_up = i(von) - i(vop)
  let tune_up_peak = vecmax(abs(i(vop))) + vecmax(abs(i(von)))
  set tune_plot = $curplot
  alter vid dc = -5m
  dc vtune {{ tune_low }} {{ tune_high }} {{ tune_step }}
  let tune_gm = ({$tune_plot}.tune_up - (i(von) - i(vop))) / 20m
  let tune_least = vecmin(tune_gm)
  let tune_most = vecmax(tune_gm)
  let tune_peak = {$tune_plot}.tune_up_peak + vecmax(abs(i(vop))) + vecmax(abs(i(von)))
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
let tuned_up = i(von) - i(vop)
set tuned_plot = $curplot
alter vid dc = -5m
op
let gm_tuned_us = ({$tuned_plot}.tuned_up - (i(von) - i(vop))) / 20m * 1e6
set gm_tuned_plot = $curplot
print gm_tuned_us
if gm_tuned_us <= 0
  echo "error: Gm at the tuned point is $&gm_tuned_us uS, off the operating region"
end
if gm_tuned_us > 1000
  echo "error: Gm at the tuned point is $&gm_tuned_us uS, off the operating region"
end

* operating point and saturation
alter vid dc = 0
op
let output_current = abs(i(vop)) + abs(i(von))
if output_current > 1m
  echo "error: the outputs carry $&output_current A at the operating point, off the operating region"
end
let idd_ua = -i(vdd) * 1e6
print idd_ua
{%- for device in devices %}
let sat_{{ device.name }} = abs(@n.xdut.{{ device.name }}.n{{ device.model }}[vds]) - abs(@n.xdut.{{ device.name }}.n{{ device.model }}[vdss])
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

* Gm at 10 kHz, 100 kHz and 5 MHz, and its peak
ac lin 1 10k 10k
let gm = (i(von) - i(vop)) / 2
set plot_10k = $curplot
ac lin 1 100k 100k
let gm = (i(von) - i(vop)) / 2
set plot_100k = $curplot
ac lin 1 5meg 5meg
let gm = (i(von) - i(vop)) / 2
set plot_5meg = $curplot
ac dec 20 1meg 1g
let gm = (i(von) - i(vop)) / 2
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

* common-mode current into 100 fF per output
alter vid ac = 0
alter vcm ac = 1
ac dec 20 1meg 200meg
let icm = (i(vop) + i(von)) / 2
let cm_gain = vecmax(mag(icm) / (2 * pi * real(frequency) * 100f))
print cm_gain
quit
.endc
.end
