* one capacitor line has no value
.subckt cell SP SN VSS
Cw0 SP SN 1.5f
Cw1 SP VSS
.ends cell
