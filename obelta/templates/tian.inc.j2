{#- Tian's double injection at two breaks, one per half, for obelta.loop. Each break runs from
    the driving side B (YBP, YBN) to the loaded side A (YAP, YAN). sources() writes a voltage
    source of v(A) - v(B) and a current source into B per half, all zero at dc; runs() drives
    the voltage sources, then the current sources, for the differential mode (halves in
    antiphase) and the common mode (in phase), and writes dm_record.txt and cm_record.txt, which
    obelta.loop.read_record reads. -#}
{%- macro sources() -%}
VBRP YAP YBP dc 0 ac 0
VBRN YAN YBN dc 0 ac 0
IBRP 0 YBP dc 0 ac 0
IBRN 0 YBN dc 0 ac 0
{%- endmacro %}

{%- macro runs(points_per_decade, f_start, f_stop) -%}
* Per mode: va and vb are the half-difference or half-sum of v(A) and v(B) with the voltage
* sources driven, and ia that of the current from B into A through them with the current
* sources driven. obelta.loop combines them into the loop gain.
{%- for mode, sign in (("dm", -1), ("cm", 1)) %}
alter @vbrp[acmag] = 1
alter @vbrn[acmag] = {{ sign }}
alter @ibrp[acmag] = 0
alter @ibrn[acmag] = 0
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let va = (v(yap) {{ "-" if sign < 0 else "+" }} v(yan)) / 2
let vb = (v(ybp) {{ "-" if sign < 0 else "+" }} v(ybn)) / 2
set {{ mode }}_voltage = $curplot
alter @vbrp[acmag] = 0
alter @vbrn[acmag] = 0
alter @ibrp[acmag] = 1
alter @ibrn[acmag] = {{ sign }}
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let ia = (-i(vbrp) {{ "+" if sign < 0 else "-" }} i(vbrn)) / 2
let va = {${{ mode }}_voltage}.va
let vb = {${{ mode }}_voltage}.vb
wrdata {{ mode }}_record.txt va vb ia
alter @ibrp[acmag] = 0
alter @ibrn[acmag] = 0
{%- endfor %}
{%- endmacro %}
