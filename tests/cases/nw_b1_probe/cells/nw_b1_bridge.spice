* nw_b1_bridge: nw_b1_probe with an nmos from A to B, held off by its gate on VSS
.subckt nw_b1_bridge A B VSS
XM1 A VSS B VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends nw_b1_bridge
