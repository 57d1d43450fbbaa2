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

* The outputs are held at VDD (charged=1) or at VSS (charged=0) through switches while the
* supply ramps, and let go as it arrives, so that the CMFB must bring them back from the rail. An
* initial condition on the outputs alone does not do that: their charge shares at once with the
* discharged nodes that CC, CS and the devices couple to them, and the outputs began near 1.3 V.
* Every other node starts discharged under uic, with no operating-point guess.
.model HOLD sw vt=0.5 vh=0.1 ron=10 roff=1e12
VHIGH HIGH 0 pwl(0 {charged} {ramp} {charged} {ramp+1n} 0)
VLOW LOW 0 pwl(0 {1-charged} {ramp} {1-charged} {ramp+1n} 0)
SAPH AP VDD HIGH 0 HOLD
SANH AN VDD HIGH 0 HOLD
SBPH BP VDD HIGH 0 HOLD
SBNH BN VDD HIGH 0 HOLD
SAPL AP VSS LOW 0 HOLD
SANL AN VSS LOW 0 HOLD
SBPL BP VSS LOW 0 HOLD
SBNL BN VSS LOW 0 HOLD

.control
set wr_singlescale
set wr_vecnames
{%- for run in runs %}

* outputs held at {{ run.describe }} through the ramp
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
