gmcore transconductance at tt with ideal bias currents
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {{ netlist }}

.param vdd=3.3 vcm=1.2
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM CM 0 {vcm}
VID VD 0 0
EIP INP CM VD 0 0.5
EIN INN CM VD 0 -0.5
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VTG VTG 0 {vdd}

* bias from ideal currents into diode-connected replicas of one unit
IBP VBP 0 {{ ib_unit }}
XBP VBP VBP VDD VDD sg13_hv_pmos w={{ m5_w }}u l={{ m5_l }}u ng=1
IBN VDD VBN {{ ib1_unit }}
XBN VBN VBN VSS VSS sg13_hv_nmos w={{ m7_w }}u l={{ m7_l }}u ng=1
VBC VBC 0 {{ vbc }}

XDUT VDD VSS INP INN OUTP OUTN VBP VBC VBN VTG gmcore

.control
dc VID -0.005 0.005 0.001
let idiff = i(VOP) - i(VON)
let gm = (idiff[10] - idiff[0]) / (2 * 0.01)
let vsp = v(xdut.sp)[5]
let vxp = v(xdut.xp)[5]
let idd = -i(VDD)[5]
print gm vsp vxp idd
.endc
.end
