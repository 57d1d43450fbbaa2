* CMFB loop bench of {{ cell }}: the loop broken at the output of the CMFB amplifier
* models, temperature and vdd
.include {{ header }}
* the cell with XCORE's VCMFB pin and CC1, CC2 behind the break (obelta.cmloop.probe)
.include {{ netlist }}
.param vcm={{ vcm }}

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs at VCM, VTUNE mid-range
VCM CM 0 {vcm}
VTUNE TUNE 0 {{ vtune }}

* standard load
RL OUTP OUTN 20k
CL OUTP OUTN 1p

* output parasitics, which load the CMFB loop
COP OUTP VSS 100f
CON OUTN VSS 100f

XDUT VDD VSS CM CM OUTP OUTN CM TUNE DRIVE GATE {{ probed }}

* the break, from the CMFB amplifier's output DRIVE to GATE, the gates of M1 and M1P with CC1, CC2
VBR GATE DRIVE dc 0 ac 0
IBR 0 DRIVE dc 0 ac 0

{% include "guess.inc.j2" %}

.control
* operating point of the ac runs
op
let vocm_error = abs((v(outp) + v(outn)) / 2 - {{ vcm }})
if vocm_error > {{ vocm_limit }}
  echo "error: the outputs' common mode is $&vocm_error V off VCM at the operating point, off the operating region"
end

* Tian's double injection: va and vb from the voltage run, ia, the current from DRIVE into
* GATE per unit injected, from the current run; obelta.cmloop combines them
alter @vbr[acmag] = 1
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let va = v(gate)
let vb = v(drive)
set voltage_plot = $curplot
alter @vbr[acmag] = 0
alter @ibr[acmag] = 1
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let ia = -i(vbr)
let va = {$voltage_plot}.va
let vb = {$voltage_plot}.vb
wrdata {{ record }} va vb ia
quit
.endc
.end
