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

* standard load
RL OUTP OUTN 20k
CL OUTP OUTN 1p

* sense short for the tuning, i(vsense) is the current sunk at OUTP; RSHORT opens it afterwards
VSENSE OUTN SHORT 0
RSHORT SHORT OUTP 1m

XDUT VDD VSS INP INN OUTP OUTN CM TUNE gmcell

{% include "guess.inc.j2" %}
* 1 TOhm from every node to ground keeps the kit's rppd nodes from leaving the matrix singular,
* where the operating point has failed at a crossing and in mismatch samples without it
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
{% include "tune.inc.j2" %}

* output common mode into the load
alter rshort resistance = 1e15
{%- for sign, record in (("-", records[0]), ("", records[1])) %}
dc vid 0 {{ sign }}{{ span }} {{ sign }}{{ step }}
let outp = v(outp)
let outn = v(outn)
let vcm = v(cm)
wrdata {{ record }} outp outn vcm
{%- endfor %}
quit
.endc
.end
