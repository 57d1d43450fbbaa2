* {{ units }} x {{ model }} of W = {{ w_um }} um at |VGS| = {{ vgs }} V, |VDS| = 1 V, gate capacitance from the AC gate current
{% for line in libraries %}{{ line }}
{% endfor %}.temp {{ temp }}

vsupply s 0 {{ source }}
vd d 0 {{ source + sign * 1.0 }}
vg g 0 dc {{ source + sign * vgs }} ac 1
{% for unit in range(units) %}xm{{ unit + 1 }} d g s s {{ model }} w={{ w_um }}u l={{ l_um }}u ng=1
{% endfor %}
.control
ac lin 1 {{ frequency }} {{ frequency }}
let cgg_ac = abs(imag(i(vg))) / (2 * pi * {{ frequency }})
print cgg_ac
quit
.endc
.end
