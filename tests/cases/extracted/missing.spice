* SN is only just missing: there are SNX and sn2, but no SN nor SN__*
.subckt cell SP SNX VSS
Cw0 SP SNX 1.5f
Cw1 sn2 VSS 2f
Cw2 SP_1 VSS 4f
.ends cell
