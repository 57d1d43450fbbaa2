* gmcore's bench bias, shared by the ac and loop benches of benches/gmcell: replicas fed
* from the reference and its copy proportional to T, the held cascode nodes and the
* translator to MT's gate.
* It reads tune_low from the bench that includes it.
* bias replicas on a supply of their own, one unit each
.param iref={{ core.reference_ua }}u ib1={{ core.ib1_ua }}u ib2={{ core.ib2_ua }}u ib3={{ core.ib3_ua }}u
VDDB VDDB 0 {vdd}

* rppd 1/80 um is 20.623 kOhm at res_typ and 27 C, so the reference is iref there
VREF RR 0 {iref*20.623k}
XRREF RR RS VSS rppd w=1u l=80u b=0
VSENS RS 0 0

* The loops' branches IB1 and IB2 take the whole cell's constant-gm current, which follows T,
* and IB3 and the output sinks the near-zero temperature coefficient of the reference above.
* Both are iref at 27 C.
BPTAT 0 RT I = i(VSENS) * (temper + 273.15) / 300.15
VPTAT RT 0 0

* IB into S, its IB1 share following T
FBP VBP 0 VSENS {ib3/{{ mos.M5.fingers }}/iref}
FBPT VBP 0 VPTAT {ib1/{{ mos.M5.fingers }}/iref}
XBP VBP VBP VDDB VDDB {{ mos.M5.model }} w={{ mos.M5.w_um }}u l={{ mos.M5.l_um }}u ng=1

* IB1 sink and its cascode
FBN VDDB VBN VPTAT {ib1/{{ mos.M7.fingers }}/iref}
XBN VBN VBN VSS VSS {{ mos.M7.model }} w={{ mos.M7.w_um }}u l={{ mos.M7.l_um }}u ng=1
FBC VDDB VBC VPTAT {ib1/{{ mos.M6.fingers }}/iref}
XBC VBC VBC KR VSS {{ mos.M6.model }} w={{ mos.M6.w_um }}u l={{ mos.M6.l_um }}u ng=1
* The replica's source is held, instead of an offset on its gate, so that K sits at
* that voltage despite M6's body effect.
VKR KR VSS {{ bias.cascode_node_v }}

* IB2 load and its cascode
FBL VBL 0 VPTAT {ib2/{{ mos.M8.fingers }}/iref}
XBL VBL VBL VDDB VDDB {{ mos.M8.model }} w={{ mos.M8.w_um }}u l={{ mos.M8.l_um }}u ng=1
FBLC VBLC 0 VPTAT {ib2/{{ mos.M9.fingers }}/iref}
XBLC VBLC VBLC QR VDDB {{ mos.M9.model }} w={{ mos.M9.w_um }}u l={{ mos.M9.l_um }}u ng=1
VQR VDDB QR {{ bias.load_drop_v }}

* IB3 sink
FCM VDDB VCMFB VSENS {ib3/{{ mos.M1.fingers }}/iref}
XCM VCMFB VCMFB VSS VSS {{ mos.M1.model }} w={{ mos.M1.w_um }}u l={{ mos.M1.l_um }}u ng=1

* translator, MT's gate below SC, the law of the cell's own translator
BTG VTG 0 V = v(SC) - ({{ translator.voff_v }} + {{ translator.gain }}*(v(TUNE)-{{ tune_low }}) + ({{ translator.slope_v_per_k }})*(temper-27))

* a guess at SC for the operating points
.nodeset v(SC)={vcm+0.7}
* 1 TOhm from every node to ground keeps the kit's rppd nodes from leaving the matrix
* singular, which is where the operating point found solutions far off the cell's
.option rshunt=1e12
