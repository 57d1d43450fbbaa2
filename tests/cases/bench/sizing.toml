# sizing for the bench's stand-in cells

[core]
reference_ua = 10.0
ib1_ua = 4.0
ib2_ua = 5.5
ib3_ua = 13.0

[translator]
voff_v = 0.64
gain = 0.62
slope_v_per_k = 0.0

[bias]
cascode_node_v = 0.33
load_drop_v = 0.85

[mos.M5]
model = "sg13_hv_pmos"
w_um = 15.0
l_um = 3.0
fingers = 2

[mos.M6]
model = "sg13_hv_nmos"
w_um = 4.0
l_um = 1.0
fingers = 2

[mos.M7]
model = "sg13_hv_nmos"
w_um = 8.0
l_um = 10.0
fingers = 2

[mos.M8]
model = "sg13_hv_pmos"
w_um = 2.0
l_um = 10.0
fingers = 2

[mos.M9]
model = "sg13_hv_pmos"
w_um = 2.0
l_um = 1.0
fingers = 2

[mos.M1]
model = "sg13_hv_nmos"
w_um = 5.0
l_um = 4.0
fingers = 2
