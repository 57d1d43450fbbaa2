* stand-in for gmcore: {{ law }} Gm law, {{ network }} at 50 MHz
{%- macro filter(name, input, kind, frequency) %}
G{{ name }} VSS {{ name }} {{ input }} VSS 1
R{{ name }} {{ name }} VSS 1
{%- if kind == "pole" %}
C{{ name }} {{ name }} VSS {{ 1 / (2 * 3.141592653589793 * frequency) }}
{%- elif kind == "zero" %}
C{{ name }} {{ input }} {{ name }}Z {{ 1 / (2 * 3.141592653589793 * frequency) }}
V{{ name }}Z {{ name }}Z VSS 0
F{{ name }} VSS {{ name }} V{{ name }}Z 1
{%- endif %}
{%- endmacro %}

.subckt gmcore VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG

* Gm follows the gate drive SC - VTG
VSC SC VSS 1.9
EDI DI VSS INP INN 1
{{- filter("DF", "DI", network, 50e6) }}
{%- if law == "hump" %}
* 50 uS at VTUNE 1.1 and 1.7 V, 60 uS at 1.4 V between
{%- set drive = "((v(SC) - v(VTG) - 1.012) / 0.186)" %}
{%- set gm = "50e-6 * (1.2 - 0.2 * " ~ drive ~ " * " ~ drive ~ ")" %}
{%- elif law == "inverted" %}
{%- set gm = (-scale * 50e-6 / 1.012) ~ " * (v(SC) - v(VTG))" %}
{%- else %}
{%- set gm = (scale * 50e-6 / 1.012) ~ " * (v(SC) - v(VTG))" %}
{%- endif %}
{%- if law == "compressive" %}
* 2 mV of linear range, so that the +-5 mV tuning step reads 0.39 of the slope at zero
BOP OUTP VSS I = {{ gm }} * 2m * tanh(v(DF) / 2m)
BON OUTN VSS I = -{{ gm }} * 2m * tanh(v(DF) / 2m)
{%- else %}
BOP OUTP VSS I = {{ gm }} * v(DF)
BON OUTN VSS I = -{{ gm }} * v(DF)
{%- endif %}

{%- if leak %}
* a leak far beyond any output current of the cell
ILP OUTP VSS 2m
ILN OUTN VSS 2m
{%- endif %}

* input common mode into 100 fF at each output
BCM CMI VSS V = (v(INP) + v(INN)) / 2
{%- if common_mode == "none" %}
CCP CMI OUTP 100f
CCN CMI OUTN 100f
{%- else %}
{{- filter("CMF", "CMI", common_mode, 20e6) }}
CCP CMF OUTP 100f
CCN CMF OUTN 100f
{%- endif %}

* devices of the signal path, a tuning device in triode and a dummy
RD0 VDD D0 {{ "100k" if triode else "20k" }}
XM0 D0 {{ "VDD" if triode else "D0" }} VSS VSS sg13_hv_nmos w=1u l=1u ng=1
VGH GH VSS 1.0
{%- for drain_v in held %}
VDH{{ loop.index0 }} DH{{ loop.index0 }} VSS {{ drain_v }}
XH{{ loop.index0 }} DH{{ loop.index0 }} GH VSS VSS sg13_hv_nmos w=1u l=1u ng=1
{%- endfor %}
* R in one rppd segment a half
XR_A0 SP SC VSS rppd w=0.5u l=13.775u b=0
XR_B0 SC SN VSS rppd w=0.5u l=13.775u b=0
XMT_A0 SP VTG SN SC sg13_hv_pmos w=1u l=1u ng=1
XD_0 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends gmcore
