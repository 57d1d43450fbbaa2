* two-pole loop per half whose loop gain is known by hand, read through obelta's Tian runs
{%- import "tian.inc.j2" as tian %}
* stage 1 from A into M, stage 2 from M into B, and the break from B back to A; RC couples the
* halves at B, so that the differential loop sees RC/2 and the common-mode loop does not
.param g1=1m r1=100k c1={{ c1 }} g2=1m ra=20k ca=1p rb=20k cb={{ cb }} rc=20k
{%- for side in ("P", "N") %}
RA{{ side }} YA{{ side }} 0 {ra}
CA{{ side }} YA{{ side }} 0 {ca}
G1{{ side }} M{{ side }} 0 YA{{ side }} 0 {g1}
R1{{ side }} M{{ side }} 0 {r1}
C1{{ side }} M{{ side }} 0 {c1}
G2{{ side }} 0 YB{{ side }} M{{ side }} 0 {g2}
RB{{ side }} YB{{ side }} 0 {rb}
CB{{ side }} YB{{ side }} 0 {cb}
{%- endfor %}
RC YBP YBN {rc}

{{ tian.sources() }}

.control
op
{{ tian.runs(40, "1", "1g") }}
quit
.endc
.end
