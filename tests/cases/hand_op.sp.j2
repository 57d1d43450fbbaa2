* rppd segments, MT at VDS near 0 and M4 beside M5, for the hand sizing tests
{% for line in libraries %}{{ line }}
{% endfor %}.temp 27

vr r 0 1
xr1 r 0 0 rppd w={{ r_w_um }}u l={{ r_l_um }}u b=0

vs s 0 {{ source }}
vd d 0 {{ source - 0.001 }}
vg g 0 {{ source - vgt_low }}
xmt1 d g s s sg13_hv_pmos w={{ mt_w_um }}u l={{ mt_l_um }}u ng=1
xmt2 s g d s sg13_hv_pmos w={{ mt_w_um }}u l={{ mt_l_um }}u ng=1

vdd vdd 0 {{ vdd }}
vbp vbp 0 {{ vdd - m5_vgs }}
v5 d5 0 {{ source }}
v4 d4 0 {{ booster_drain }}
{% for unit in range(m5_units) %}xm5_{{ unit }} d5 vbp vdd vdd sg13_hv_pmos w={{ m5_w_um }}u l={{ m5_l_um }}u ng=1
{% endfor %}{% for unit in range(m4_units) %}xm4_{{ unit }} d4 vbp vdd vdd sg13_hv_pmos w={{ m4_w_um }}u l={{ m5_l_um }}u ng=1
{% endfor %}
.control
op
let r_ohm = 1 / abs(i(vr))
let g_low_us = abs(i(vd)) / 1e-3 * 1e6
print r_ohm
print g_low_us
let booster_ratio = abs(i(v4)) / abs(i(v5))
print booster_ratio
alter vg dc = {{ source - vgt_high }}
op
let g_high_us = abs(i(vd)) / 1e-3 * 1e6
print g_high_us
quit
.endc
.end
