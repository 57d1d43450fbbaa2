{{ title }}
{%- if header %}
* models, temperature and vdd
.include {{ header }}
.include {{ netlist }}
{%- endif %}
* Gear integration and a relative tolerance a hundred times tighter than the default. As the core
* comes alive near 2 V of supply, or as the reference's start-up kick ends on a fast ramp, MA1
* and M1 swing the outputs' common mode, which carries only device capacitance, by hundreds of mV
* within nanoseconds. With the default tolerances the transient has stopped there on a time step
* of 1e-19 s at OUTP at five of the ten corners, and with gear at reltol 1e-4 at one crossing.
.option method=gear reltol=1e-5
.param vcm={{ vcm }} ramp={{ ramps[0].time }} brownout=0

* Supply ramp from 0 V, or with brownout=1 a dip from the final supply; the operating point
* takes the dc value.
VDD VDD DIP dc {vdd} pwl(0 {brownout*vdd} {ramp} {vdd})
VDIP DIP 0 dc 0 pwl(0 0 {{ brownout.start }} 0 {{ brownout.low_from }} {-brownout*(vdd-{{ brownout.low_v }})} {{ brownout.low_to }} {-brownout*(vdd-{{ brownout.low_v }})} {{ brownout.end }} 0)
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
{%- if ramp.brownout %}

* brown-out from the live operating point
alterparam brownout=1
reset
tran {{ ramp.step }} {{ ramp.stop }} 0 {{ ramp.step }}
{%- else %}

* {{ ramp.name }} ramp from discharged nodes
{%- if not loop.first %}
alterparam ramp={{ ramp.time }}
reset
{%- endif %}
tran {{ ramp.step }} {{ ramp.stop }} 0 {{ ramp.step }} uic
{%- endif %}
let idd = -i(vdd)
let supply = v(vdd)
let vocm = (v(outp) + v(outn)) / 2
wrdata {{ ramp.record }} idd supply vocm
{%- endfor %}
quit
.endc
.end
