* The whole cell's outputs for the core's benches: shorted through VSENSE, whose current is Gm's,
* with 100 fF each, and held in common mode by the CMFB against a VCM source of its own, so that
* only the inputs move in common mode. XDUT takes REF as its VCM.
VSENSE OUTN OUTP 0
VREF REF 0 {vcm}
CLP OUTP 0 100f
CLN OUTN 0 100f

{% include "guess.inc.j2" %}
* 1 TOhm from every node to ground keeps the kit's rppd nodes from leaving the matrix singular
.option rshunt=1e12
