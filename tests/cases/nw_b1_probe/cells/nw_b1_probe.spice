* nw_b1_probe: two n-wells tied to A and B beside a substrate tie on VSS; the ties are wires
.subckt nw_b1_probe A B VSS
.ends nw_b1_probe
