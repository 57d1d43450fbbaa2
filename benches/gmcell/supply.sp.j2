{{ title }}
* models, temperature and vdd
.include {{ header }}
.include {{ netlist }}
.param vcm={{ vcm }}

* supply, swept and held from the control block
VDD VDD 0 dc {vdd}
VSS VSS 0 0

* inputs at VCM, VTUNE mid-range
VCM CM 0 {vcm}
VTUNE TUNE 0 {{ vtune }}

* standard load, and a common-mode kick of 1 uA for 20 ns into each output
RL OUTP OUTN 20k
CL OUTP OUTN 1p
IKP 0 OUTP dc 0 pulse(0 1u {{ kick_at }} 1n 1n 20n)
IKN 0 OUTN dc 0 pulse(0 1u {{ kick_at }} 1n 1n 20n)

XDUT VDD VSS CM CM OUTP OUTN CM TUNE gmcell

* The up sweep's first points have every supply near 0 V, where every node floats on leakage:
* gmin and source stepping failed there, and with 1 TOhm from every node the sweep still stopped
* at OUTP at four corners. 10 GOhm, 0.1 nA per volt, keeps the matrix regular and is small
* beside the outputs' 50 nA pull-ups.
.option rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(xdut.vcmfb) i(vdd) {{ reference_current }} {{ tail_current }}

* the supply swept up from 0 V and back down, each point from the one before
{%- for start, stop, step, record in sweeps %}
dc vdd {{ start }} {{ stop }} {{ step }}
let idd = -i(vdd)
let iref = abs({{ reference_current }})
let itail = abs({{ tail_current }})
let vcmfb = v(xdut.vcmfb)
let vocm = (v(outp) + v(outn)) / 2
wrdata {{ record }} idd iref itail vcmfb vocm
{%- endfor %}

* held supplies with a common-mode kick, from the operating point at each
{%- for kick in kicks %}
alterparam vdd = {{ kick.supply }}
reset
tran {{ kick_step }} {{ kick_stop }} 0 {{ kick_step }}
let vocm = (v(outp) + v(outn)) / 2
let vcmfb = v(xdut.vcmfb)
let idd = -i(vdd)
wrdata {{ kick.record }} vocm vcmfb idd
{%- endfor %}
quit
.endc
.end
