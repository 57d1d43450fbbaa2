* one unit of MA with its bulk at VDD: S's response to a gate signal while its current is held
{% for line in libraries %}{{ line }}
{% endfor %}.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vg g 0 {{ gate_v }} ac 1
vd d 0 {{ drain_v }}
is vdd s {{ current_ua }}u
xma d g s vdd sg13_hv_pmos w={{ w_um }}u l={{ l_um }}u ng=1

.control
ac lin 1 100k 100k
let follow = mag(v(s))
let follow_deg = ph(v(s)) * 180 / pi
print follow
print follow_deg
quit
.endc
.end
