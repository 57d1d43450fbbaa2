* as extracted_like.spice without any piece of yn
.subckt gmcore VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG
X1 sp__w1 yp__t5 OUTP__l2 sp__w1 sg13_hv_pmos w=7.96u l=0.4u
X2 sp__w1 yp__t6 OUTP__l0 sp__w1
+ sg13_hv_pmos w=7.96u l=0.4u
X5 VSS__l1 xp__a yp__t0 VSS__l1 sg13_hv_nmos w=5u l=0.45u
X7 zp__a yp__t4 VSS__l2 rppd l=23.3u w=1u b=0
Rw1 yp__t5 yp__t6 57.8
Rw2 yp__t0 yp__t5 12.1
C1 yp__t5 VSS__l1 1.2f
.ends
