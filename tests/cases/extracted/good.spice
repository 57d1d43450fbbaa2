* a hand-written extraction: SP in three pieces, SPX a net of its own
.subckt cell VDD VSS SP SN
X0 SP__a_10_20t0 INP xp VDD sg13_hv_pmos w=1u l=1u
X1 sp sn cap_cmim w=5u l=5u
Cw0 SP SN 1.5f
Cw1 sp__a_10_20t0 VSS 2e-15
Cw2 SP__label0xt1 SPX 0.25f
Cw3 SPX VSS 7f
Cw4 SN__label1xt0 VSS 3.0e-15
C5 sp__a_10_20t0 sp 1f
+ m=1
.ends cell
