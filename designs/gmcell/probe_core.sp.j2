* gmcore probe: Gm at 100 kHz and its phase at 5 MHz, ideal bias currents (designs/gmcell/probe_core.py)
.lib cornerMOShv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include {{ netlist }}

.param vdd=3.3 vcm=1.2
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM CM 0 {vcm}
VID VD 0 0 ac 1
EIP INP CM VD 0 0.5
EIN INN CM VD 0 -0.5
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VTG VTG 0 {{ vtg }}

* bias from ideal currents into diode-connected replicas of one unit, as in the DC test
IBP VBP 0 {{ ib_unit }}
XBP VBP VBP VDD VDD sg13_hv_pmos w={{ m5_w }}u l={{ m5_l }}u ng=1
IBN VDD VBN {{ ib1_unit }}
XBN VBN VBN VSS VSS sg13_hv_nmos w={{ m7_w }}u l={{ m7_l }}u ng=1
VBC VBC 0 1.0

XDUT VDD VSS INP INN OUTP OUTN VBP VBC VBN VTG gmcore

.control
ac lin 50 100k 5meg
* i(VOP) - i(VON) is twice the output current of a differential Gm
let idiff = (i(VOP) - i(VON)) / 2
let phase = cph(idiff) * 57.2957795
let magnitude = mag(idiff)
let gm_us = magnitude[0] * 1e6
let phase_5meg_deg = phase[49] - phase[0]
print gm_us phase_5meg_deg
.endc
.end
