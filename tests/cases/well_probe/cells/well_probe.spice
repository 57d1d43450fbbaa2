* well_probe: an n-well tied to W beside a substrate tie on VSS; the ties are wires
.subckt well_probe W VSS
.ends well_probe
