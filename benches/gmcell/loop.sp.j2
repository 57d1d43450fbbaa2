* loop bench of {{ cell }}: the local loops broken at the gates of MA1 and MA1P
{%- set tune_low, tune_high, tune_step = 0.8, 2.0, 0.01 %}
{%- if cell == "gmcore" %}
{%- set output_difference = "i(von) - i(vop)" %}
{%- set output_peak = "vecmax(abs(i(vop))) + vecmax(abs(i(von)))" %}
{%- else %}
{%- set output_difference = "2 * i(vsense)" %}
{%- set output_peak = "2 * vecmax(abs(i(vsense)))" %}
{%- endif %}
{%- import "tian.inc.j2" as tian %}
* models, temperature and vdd
.include {{ header }}
* the cell with the gates of MA1 and MA1P on ports of their own (obelta.loop.probe)
.include {{ netlist }}
.param vcm=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs at VCM +- vid/2, no ac signal
VCM CM 0 {vcm}
VID VD 0 0
EIP INP CM VD 0 0.5
EIN INN CM VD 0 -0.5

VTUNE TUNE 0 {{ tune_low }}
{%- if cell == "gmcore" %}

* outputs held at VCM, as in the ac bench
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}

{% include "bias.inc.j2" %}

XDUT VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG YBP YAP YBN YAN {{ probed }}
{%- else %}

XDUT VDD VSS INP INN OUTP OUTN REF TUNE YBP YAP YBN YAN {{ probed }}

{% include "cell_outputs.inc.j2" %}
{%- endif %}

* the breaks
{{ tian.sources() }}

.control
{% include "tune.inc.j2" %}

* operating point of the ac runs
alter vid dc = 0
op
{%- if cell == "gmcore" %}
let output_current = abs(i(vop)) + abs(i(von))
if output_current > 1m
  echo "error: the outputs carry $&output_current A at the operating point, off the operating region"
end
{%- endif %}

* the loop gains by Tian's double injection
{{ tian.runs(points_per_decade, f_start, f_stop) }}
quit
.endc
.end
