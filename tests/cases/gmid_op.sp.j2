* one {{ model }} of W = 10 um at |VGS| = {{ vgs }} V, |VDS| = 1 V, for the gm/ID table test
{% for line in libraries %}{{ line }}
{% endfor %}.temp {{ temp }}

vsupply s 0 {{ source }}
vd d 0 {{ source + sign * 1.0 }}
vg g 0 {{ source + sign * vgs }}
xm1 d g s s {{ model }} w=10u l={{ l_um }}u ng=1

.control
op
let id_op = abs(i(vd))
print id_op
dc vg {{ source + sign * (vgs - 0.001) }} {{ source + sign * (vgs + 0.001) }} {{ sign * 0.001 }}
let current = abs(i(vd))
let gate = v(g)
let points = length(current)
let gm_fd = abs((current[2] - current[0]) / (gate[2] - gate[0]))
print points
print gm_fd
quit
.endc
.end
