{{ title }}
{%- if header %}
* models, temperature and vdd
.include {{ header }}
.include {{ netlist }}
{%- endif %}
* Gear integration and a relative tolerance a hundred times tighter than the default, as in the
* startup bench. As the core comes alive near 2 V of supply, MA1 and M1 swing the outputs' common
* mode, which carries little capacitance, by hundreds of mV within nanoseconds, and with the
* default tolerances the startup bench's transient has stopped there on a time step of 1e-19 s.
.option method=gear reltol=1e-5
.param vcm={{ vcm }} ramp={{ ramp }} charged={{ runs[0].charged }}

* supply ramp from 0 V
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSS VSS 0 0

* VCM, VTUNE mid-range
VCM CM 0 {vcm}
VTUNE TUNE 0 {{ vtune }}

* two integrators of a biquad, inverting around the loop
XA VDD VSS BN BP AP AN CM TUNE gmcell
XB VDD VSS AP AN BP BN CM TUNE gmcell

* standard load of each cell
RLA AP AN 20k
CLA AP AN 1p
RLB BP BN 20k
CLB BP BN 1p

* common-mode load of each output
CAP AP VSS 100f
CAN AN VSS 100f
CBP BP VSS 100f
CBN BN VSS 100f

* The outputs start at the final supply, or with charged=0 at 0 V. There is no operating-point
* guess here: under uic ngspice starts the nodes of a .nodeset at their guess, and every node
* other than the outputs is to start discharged.
.ic v(ap)={charged*vdd} v(an)={charged*vdd} v(bp)={charged*vdd} v(bn)={charged*vdd}

.control
set wr_singlescale
set wr_vecnames
{%- for run in runs %}

* outputs starting at {{ run.describe }}
{%- if not loop.first %}
alterparam charged={{ run.charged }}
reset
{%- endif %}
tran {{ step }} {{ stop }} 0 {{ step }} uic
let vocm_a = (v(ap) + v(an)) / 2
let vocm_b = (v(bp) + v(bn)) / 2
let supply = v(vdd)
wrdata {{ run.record }} vocm_a vocm_b supply
{%- endfor %}
quit
.endc
.end
