* a small cell for the C_S parts: R's halves in two segments each around SC, one source device
* on SP (bulk at VDD), one input device in SP's well, wiring to still and to moving nets
.subckt gmcore VDD VSS INP INN XP SP SN SC VBP
XR_A0 SP RA1 VSS rppd w=0.5u l=13.775u b=0
XR_A1 RA1 SC VSS rppd w=0.5u l=13.775u b=0
XR_B0 SC RB1 VSS rppd w=0.5u l=13.775u b=0
XR_B1 RB1 SN VSS rppd w=0.5u l=13.775u b=0
XDR_0 VSS VSS VSS rppd w=0.5u l=13.775u b=0
XM5 SP VBP VDD VDD sg13_hv_pmos w=15.27u l=3u ng=1
XMA XP INP SP SP sg13_hv_pmos w=9.92u l=1u ng=1
XCP SP SN cap_cmim w=4.83u l=4.83u
* to still nets: 10 fF to VSS, 2 fF to XP, 3 fF from RA1 to VDD, 4 fF from SC to VSS
CW1 SP VSS 10f
CW2 XP SP 2f
CW3 RA1 VDD 3f
CW4 SC VSS 4f
* to moving nets: none of these loads S
CW5 SP INP 5f
CW6 SP SN 6f
CW7 RA1 SC 7f
.ends gmcore
