* XP carries more than XN
.subckt cell XP XN VSS
Cw0 XP__a_1_2t0 VSS 3f
Cw1 xp XN 0.5f
Cw2 xn__label2xt0 VSS 1f
.ends cell
