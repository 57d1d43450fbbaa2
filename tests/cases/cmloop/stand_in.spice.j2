* stand-in gm cell whose CMFB loop gain is known by hand, for obelta.cmloop
* The core sinks gc v(VCMFB) at each output; each output has ro to VCM and co to VSS, to which
* the bench adds 100 fF. The CMFB senses the outputs' mean plus offset, stage 1 puts g1 times
* its error against VCM into r1 || c1 at MID, and stage 2 puts g2 v(MID) into rb || cb at VCMFB.
.subckt gmcore VSS OUTP OUTN VCMFB
GP OUTP VSS VCMFB VSS {{ gc }}
GN OUTN VSS VCMFB VSS {{ gc }}
.ends gmcore

.subckt gmcell VDD VSS INP INN OUTP OUTN VCM VTUNE
XCORE VSS OUTP OUTN VCMFB gmcore
ROP OUTP VCM {{ ro }}
RON OUTN VCM {{ ro }}
COP OUTP VSS {{ co }}
CON OUTN VSS {{ co }}

* outputs' mean and the sense offset
EP HALF VSS OUTP VSS 0.5
EN MEAN HALF OUTN VSS 0.5
VOFFSET SENSED MEAN {{ offset }}

G1 VSS MID SENSED VCM {{ g1 }}
R1 MID VSS {{ r1 }}
C1 MID VSS {{ c1 }}
G2 VSS VCMFB MID VSS {{ g2 }}
RB VCMFB VSS {{ rb }}
{%- if cb %}
CB VCMFB VSS {{ cb }}
{%- endif %}

* the nodes that the benches' guess at the operating point names
RNG NG VSS 1k
RG5 G5 VSS 1k
RPD PD VSS 1k
RCD CD VSS 1k
RVBP VBP VSS 1k
RSC SC VSS 1k
.ends gmcell
