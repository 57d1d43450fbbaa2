* as extracted_like.spice with a net already named YP_LOOP_GATE
.subckt gmcore VDD VSS INP INN OUTP OUTN SC VBP VBN VBC VBL VBLC VCMFB VTG
X1 sp__w1 yp__t5 OUTP__l2 sp__w1 sg13_hv_pmos w=7.96u l=0.4u
Rclash YP_LOOP_GATE VSS__l1 1meg
X2 sp__w1 yp__t6 OUTP__l0 sp__w1
+ sg13_hv_pmos w=7.96u l=0.4u
X3 sn__w2 yn__t5 OUTN__l2 sn__w2 sg13_hv_pmos w=7.96u l=0.4u
X4 sn__w2 yn OUTN__l0 sn__w2 sg13_hv_pmos w=7.96u l=0.4u
X5 VSS__l1 xp__a yp__t0 VSS__l1 sg13_hv_nmos w=5u l=0.45u
X6 VSS__l1 xn yn__t0 VSS__l1 sg13_hv_nmos w=5u l=0.45u
X7 zp__a yp__t4 VSS__l2 rppd l=23.3u w=1u b=0
X8 zn__a yn__t4 VSS__l2 rppd l=23.3u w=1u b=0
Rw1 yp__t5 yp__t6 57.8
Rw2 yp__t0 yp__t5 12.1
Rw3 yn yn__t5 44.0
Rw4 yn__t0 yn 9.5
C1 yp__t5 VSS__l1 1.2f
C2 yn__t5 VSS__l1 1.1f
.ends
