* stand-in for gmcell: Gm {{ gm_low_us }} to {{ gm_high_us }} uS over the control range
{%- set smooth_step = "0.5 * (1 + tanh((%s) / %s))" %}

.subckt gmcell VDD VSS INP INN OUTP OUTN VCM VTUNE

* Gm in uS over the control range: linear with bow 0, least slope at 0.8 V with bow > 0, at 2.0 V with bow < 0
BT T VSS V = (v(VTUNE) - 0.8) / 1.2
BG G VSS V = {{ gm_low_us }} + ({{ gm_high_us }} - {{ gm_low_us }}) * (v(T) + {{ bow }} * v(T) * (v(T) - 1))

* output currents in uA: Gm with a tanh limit, and the common-mode servo, which sinks more as the sensed
* common mode rises above VCM; sense weight 1 is a CMFB that senses OUTP alone
BVID VI VSS V = v(INP) - v(INN) + {{ offset_mv }}m
BCS CS VSS V = {{ (1 + sense) / 2 }} * v(OUTP) + {{ (1 - sense) / 2 }} * v(OUTN)
BCM CM VSS V = {{ servo_us }} * (v(CS) - v(VCM)) - {{ imbalance_ua }}
BOP OUTP VSS I = 1e-6 * (v(G) * {{ vlin_v }} * tanh(v(VI) / {{ vlin_v }}) + v(CM))
BON OUTN VSS I = 1e-6 * (-v(G) * {{ vlin_v }} * tanh(v(VI) / {{ vlin_v }}) + v(CM))
COP OUTP VSS 0.1p
CON OUTN VSS 0.1p

* bias latch: ALIVE holds near 0 or near 1, and a kick of the start-up element lifts it
{%- if ramp_kick %}
BK K VSS V = min({{ smooth_step % ("v(KR) - 0.5", "0.02") }} + {{ smooth_step % ("v(KD) - 0.5", "0.001") }}, 1)
{%- else %}
BK K VSS V = {{ smooth_step % ("v(KD) - 0.5", "0.001") }}
{%- endif %}
BL VSS ALIVE I = 1m * ({{ smooth_step % ("v(ALIVE) - 0.5", "0.1") }} - v(ALIVE) + v(K) * (1 - {{ smooth_step % ("v(ALIVE) - 0.5", "0.1") }}))
CL ALIVE VSS 1p

* start-up element: a delay from VDD crossing the threshold, and a kick while VDD ramps fast
{%- if delay_us is none %}
VKD KD VSS 0
{%- else %}
BKC KC VSS V = {{ smooth_step % ("v(VDD) - " ~ threshold_v, "0.0005") }}
RKD KC KD {{ delay_us / 0.6931471805599453 }}Meg
CKD KD VSS 1p
{%- endif %}
{%- if ramp_kick %}
BKR KR VSS V = 5u * ddt(v(VDD))
{%- endif %}

* supply current over the control range, live or dead
BDD VDD VSS I = v(ALIVE) * 1e-6 * ({{ idd_low_ua }} + ({{ idd_high_ua }} - {{ idd_low_ua }}) * v(T))
RIN INP INN 1G
RCM VCM VSS 1G
* the nets that the benches' operating-point guess names in the real cell
* MT's gate, falling with VTUNE as the translator's does
BVTG VTG VSS V = 1.3 - 0.7 * (v(VTUNE) - 0.8)
{%- for net in ("NG", "G5", "PD", "CD", "VBP", "SC") %}
RGUESS{{ net }} {{ net }} VSS 1meg
{%- endfor %}
.ends gmcell
