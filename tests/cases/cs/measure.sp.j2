* the C_S parts of side P against the current that an ac drive of the nets that move with S
* draws from SP and half of SC, every still net held
{% for line in libraries %}{{ line }}
{% endfor %}.temp 27
.include {{ netlist }}
.param vs=1.9
VDD VDD 0 3.3
VSS VSS 0 0
VBP VBP 0 2.3
VXP XP 0 0.6
VSP SP 0 {vs} ac 1
VSN SN 0 {vs} ac 1
VSC SC 0 {vs} ac 1
VINP INP 0 1.2 ac 1
VINN INN 0 1.2 ac 1
XDUT VDD VSS INP INN XP SP SN SC VBP gmcore
.control
op
{% for name, expression in drains.items() %}let {{ name }} = {{ expression }}
print {{ name }}
{% endfor %}ac lin 1 1meg 1meg
let side_p_ff = imag(-i(vsp) - i(vsc) / 2) / (2 * pi * 1meg) * 1e15
print side_p_ff
quit
.endc
.end
