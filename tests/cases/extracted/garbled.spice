* one capacitor's value is not a number
.subckt cell SP SN VSS
Cw0 SP SN 1.5f
Cw1 SP VSS 2.0x-15
.ends cell
