* the bias block of gmcore's benches alone, with its replica currents
.include {{ header }}
.param vcm=1.2

VSS VSS 0 0
VSC SC 0 2.1
VTUNE TUNE 0 0.8

{{ bias }}

.control
op
let reference_ua = i(vsens) * 1e6
let ptat_ua = i(vptat) * 1e6
print reference_ua ptat_ua
{%- for name, model in replicas %}
let {{ name }}_ua = abs(@n.{{ name }}.n{{ model }}[ids]) * 1e6
print {{ name }}_ua
{%- endfor %}
quit
.endc
.end
