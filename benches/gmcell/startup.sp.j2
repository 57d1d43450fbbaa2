{{ title }}
{%- if header %}
* models, temperature and vdd
.include {{ header }}
.include {{ netlist }}
{%- endif %}
* More Newton iterations per time point and looser absolute tolerances (0.1 nA, 10 uV): with the
* defaults the transient has stopped on a time step of 1e-19 s at OUTP, where the outputs slew
* as the bias comes up, at half of the corners.
.option itl4=200 abstol=1e-10 vntol=1e-5
.param vcm=1.2 ramp={{ ramps[0].time }}

* supply ramp; the operating point takes the dc value
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSS VSS 0 0

* inputs at VCM, VTUNE mid-range
VCM CM 0 {vcm}
VTUNE TUNE 0 {{ vtune }}

* standard load
RL OUTP OUTN 20k
CL OUTP OUTN 1p

XDUT VDD VSS CM CM OUTP OUTN CM TUNE gmcell

{% include "guess.inc.j2" %}

.control
set wr_singlescale
set wr_vecnames

* live operating point at the final supply
op
let idd_op = -i(vdd)
wrdata {{ op_record }} idd_op
{%- for ramp in ramps %}

* {{ ramp.name }} ramp from discharged nodes
{%- if not loop.first %}
alterparam ramp={{ ramp.time }}
reset
{%- endif %}
tran {{ ramp.step }} {{ ramp.stop }} 0 {{ ramp.step }} uic
let idd = -i(vdd)
let supply = v(vdd)
wrdata {{ ramp.record }} idd supply
{%- endfor %}
quit
.endc
.end
