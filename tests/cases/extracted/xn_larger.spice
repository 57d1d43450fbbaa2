* XN carries more than XP
.subckt cell XP XN VSS
Cw0 XN__a_1_2t0 VSS 3f
Cw1 xp XN 0.5f
Cw2 xp__label2xt0 VSS 1f
.ends cell
