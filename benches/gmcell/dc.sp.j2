{{ title }}
{%- set output_difference = "2 * i(vsense)" %}
{%- set output_peak = "2 * vecmax(abs(i(vsense)))" %}
{%- if header %}
* models, temperature and vdd
.include {{ header }}
.include {{ netlist }}
{%- endif %}
.param vcm=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs at VCM +- vid/2
VCM CM 0 {vcm}
VID VD 0 0
EIP INP CM VD 0 0.5
EIN INN CM VD 0 -0.5

VTUNE TUNE 0 {{ tune_low }}

* sense short, i(vsense) is the current sunk at OUTP
VSENSE OUTN OUTP 0

XDUT VDD VSS INP INN OUTP OUTN CM TUNE gmcell

{% include "guess.inc.j2" %}
* 1 TOhm from every node to ground keeps the kit's rppd nodes from leaving the matrix singular,
* where the operating point has failed at a crossing and in mismatch samples without it
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
{% include "tune.inc.j2" %}

* Gm and the supply current over the control range, from the tuning sweeps
setplot $tune_gm_plot
let tune_idd_up = -{$tune_plot}.i(vdd)
let tune_idd_down = -i(vdd)
let tune_vtg = v(xdut.vtg)
wrdata {{ records.tuning }} tune_gm tune_idd_up tune_idd_down tune_vtg

* transfer at the tuned point, from vid = 0 outward to either end
dc vid 0 -{{ transfer_span }} -{{ transfer_step }}
let sense = i(vsense)
wrdata {{ records.transfer[0] }} sense
dc vid 0 {{ transfer_span }} {{ transfer_step }}
let sense = i(vsense)
wrdata {{ records.transfer[1] }} sense
quit
.endc
.end
