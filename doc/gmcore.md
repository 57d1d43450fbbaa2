# gmcore: the two-stage core, its layout and its ac bench

gmcore is the central cell of the transconductor. Each half is the thesis' two-stage
supertransistor: the input device MA (pMOS, bulk at VDD) is fed by M5 and loaded at X
by the cascoded sink M6 over M7, X drives the second stage MA2, whose drain Y is loaded by the
cascoded source M8 over M9, and Y drives the output device MA1, whose source is S and whose
drain is the output. The output is held down by the regulated cascode M1 to M4, with M1's gate
left to the CMFB. The degeneration R sits between SP and SN in two halves around SC, and the
tuning device MT sits across it in an n-well of its own tied to SC. Rz and Cz from Y to VSS
make the local loop stable, Csx from SC to each X compensates its common mode, and CP across SP
and SN trims the phase. There is no capacitor from SC to VSS. Every figure below names the
command and the commit that made it. Unless a section says otherwise, that is commit efb73c0,
run from a clean clone of it, when MA and MA1 still had their bulk at S. The sections The input
devices' bulk at VDD and The layout for the bulk at VDD have the figures of today's core.

## Ports

| Port | Function |
|---|---|
| VDD, VSS | Supply and substrate |
| INP, INN | Inputs, VCM ± vid/2 |
| OUTP, OUTN | Drains of MA1 and M2 |
| SC | Midpoint of R, the translator's reference |
| VBP | Gate of M5 and of the booster loads M4 |
| VBN, VBC | Gates of M7 and of the cascode M6 |
| VBL, VBLC | Gates of M8 and of the cascode M9 |
| VCMFB | Gate of M1, driven by the CMFB of the whole cell |
| VTG | Gate of MT, driven by the translator of the whole cell |

The bias gates, VTG and VCMFB are ports until the whole cell makes them.

## Hand sizing

`python3 designs/gmcell/hand.py` sizes every group from the gm/ID tables at tt and writes
designs/gmcell/sizing.toml. The currents are multiples of the 10 µA reference: IB1, IB2 and
IB3 are 0.4, 0.55 and 1.3 of it per half. We took the study's IB2 of 5.5 µA instead of 7 µA,
because 4, 7 and 13 µA drew 48 µA in the core and left too little for the overheads.

| Group | Units × W/L (µm) | gm/ID | Study, per half | Note |
|---|---|---|---|---|
| M5 | 2 × 15.27/3 | 5.5 | 30/3 | |
| MA | 2 × 9.92/1 | 13.2 | 20/1 | |
| M6 | 2 × 4.14/1 | 15 | 8/1 | |
| M7 | 2 × 8.13/10 | 7.7 | 16/10 | |
| MA2 | 2 × 5/0.45 | 19.7 | 10/0.45 | |
| M8 | 2 × 2.03/10 | 1.9 | 4/10 | |
| M9 | 2 × 1.99/1 | 6.2 | | new, the study's M8 had no cascode |
| MA1 | 2 × 7.96/0.4 | 11.4 | 16/0.4 | |
| M1 | 2 × 8.26/6 | 6 | | new, 99 µm² per half for matching |
| M2 | 2 × 16.5/1 | 16 | | new, near weak inversion |
| M3 | 2 × 2.27/2 | 20 | | new, weak inversion, sets M1's drain at 0.59 V |
| M4 | 2 × 0.31/3 | 5.5 | | new, 2% of M5 at M5's L and gate |
| MT | 2 × 2/2 | | 4/2 | halves in opposite directions |

The study's sizes come back within 2% from the tables. M1 to M4 are new, because the study's IB3
sinks were ideal. hand.py first put M2 at gm/ID 20 in four units of 18.27 µm, which would load
M2's gate with about 200 fF and slow the booster to about 5.5 MHz, so we took gm/ID 16. The
passives are the studies' values: R of 57.08 kΩ typical, drawn since commit 0e6e484 as 110.2 µm
of rppd 0.5 µm wide in eight segments of 13.775 µm (the studies' 220 µm at 1 µm wide, see the
section R drawn narrow), Rz of 6.06 kΩ, Cz of 2.51 pF per half in four units, Csx of 50.9 fF and
CP of 71.5 fF in two units. The translator law is VGT = 0.64 V + 0.62 (VTUNE - 0.8 V).

The script prints this budget:

| Item | Value | Limit |
|---|---|---|
| Supply per half, IB1 + IB3 + IB2 | 22.5 µA | |
| Core | 45.0 µA | |
| Boosters M3, M4 | 0.69 µA | |
| Overheads, boosters and allocations for reference, CMFB, translator and start-up | 4.69 µA | 5 µA |
| Supply all in at tt, 3.3 V | 49.69 µA | 50 µA |
| Supply at ff_hi, scaled by 1.11 × 1.01 | 55.7 µA | 60 µA |
| Modulation m = 8.75 µA / IB3 | 0.673 | 0.75 |
| Local loop unity gain, without junction or wiring capacitance | 41.3 MHz | above 35 MHz |
| R for the tuning rows, rppd 0.5 µm wide | 70.8 to 180.0 µm, chosen 110.2 µm | |
| MT's gate over the ten corners | 0.485 V (ff) to 1.338 V (ss) | 0.3 V from a rail |
| Input noise at 1 MHz, white | 44.4 nV/√Hz | 120 nV/√Hz |
| Offset sigma | 1.88 mV | 4 mV |

The allocations for the reference, CMFB, translator and start-up (1.8, 1.2, 0.8 and 0.2 µA)
are budgets for blocks that are not drawn yet. M4 sits at the kit's least width, where it draws
about a third more than its 10 µm table says (0.46 against 0.35 µA per half in an ngspice check
of the kit at tt), and the allocations leave room for that.

The node capacitances in hand.py take the whole gate capacitance of each device at its
operating point, the PSP model's cgg with the overlaps cgsol and cgdol added. We checked that
against the gate current of the kit's device in an AC run at 100 kHz, biased at the hand
sizing's VGS with VDS of 1 V at tt_lo (tests/test_gate_cap.py, at ee19ae2):

| Device | Hand (fF) | AC run (fF) | cgg alone (fF) |
|---|---|---|---|
| MA1, 2 × 7.96/0.4 | 21.91 | 21.93 | 16.48 |
| MA2, 2 × 5/0.45 | 15.09 | 15.32 | 7.23 |

The test allows 10%. MA2 reads 1.5% low, about 0.1 fF per unit that the three variables leave
out. The kit's nMOS sets a gate-bulk overlap, which may be that part, but we have not
confirmed it.

## The ac bench

benches/gmcell/ac.sp.j2 runs gmcore with bias from the bench. A fixed 0.206 V across an rppd
replica gives the 10 µA reference at typical rppd, so the reference follows 1/R of the rppd
corner and stays nearly constant over temperature. It feeds IB3 and the output sinks, and a copy
of it scaled by T/300.15 K feeds IB1 and IB2, the currents of the local loops' branches. These
are the two laws of the whole cell's reference (subsection The bias laws), and at 27 °C they
give the same currents. F sources copy them into diode replicas of one unit of M5, M7, M8 and
M1, where M5's replica takes its IB1 share from the copy and its IB3 share from the reference.
The cascode gates come from replicas of M6 and M9 whose sources are held, so
that M7's drain sits at 0.30 V and M8's drain 0.85 V below VDD (the [bias] section of the
sizing). An ideal translator drives VTG at VGT below SC. Each output is held at VCM by a source
of its own, and Gm = (i(VON) - i(VOP)) / (2 vid), which is positive at low frequency.

Before its analyses the bench tunes. It sweeps VTUNE from 0.8 to 2.0 V in 10 mV steps at vid
of +5 and -5 mV, takes the first crossing of 50 µS and sets VTUNE there. Where Gm never
crosses, VTUNE is clamped at the nearer end, tune_clamped reads 1, and the analyses run anyway.
The bench then prints the saturation margin |vds| - |vdsat| of every device of the signal path
(all but the dummies and MT) and fails a run where one is below zero.

| Figure | Meaning |
|---|---|
| gm_tuned_us | Gm at the tuned VTUNE by the ±5 mV DC step |
| gm_ac_us | \|Gm\| at 10 kHz |
| phase_5meg_deg | Signed phase of Gm at 5 MHz, a lag negative |
| phase_excess_deg | Its magnitude, the figure of the excess_phase row |
| gm_ratio_5meg | \|Gm(5 MHz)\| / \|Gm(100 kHz)\| |
| gm_peak_ratio | Largest \|Gm\| from 1 MHz to 1 GHz over \|Gm(10 kHz)\| |
| cm_gain | Largest output common-mode current per input common mode over 2πf × 100 fF, 1 to 200 MHz |
| idd_ua | The core's own supply current (the replicas have a supply of their own) |
| cs_sp_*_ff, cs_sn_*_ff | The common-mode capacitance at each S, part by part and in total (section The C_S budget) |

The tests hold the measurement against known networks in place of the cell: a single pole at
50 MHz reads -5.71° at 5 MHz, a zero reads +5.71°, and 100 fF from the input common mode into
each output reads a cm_gain of 1.00.

The operating point of the extracted netlist needed care. Gmin stepping there has settled on
solutions far off the cell's, with SC near 20 V through the ideal translator, and once with a Gm
near zero that a check of Gm alone let through. The bench therefore guesses SC at VCM + 0.7 V,
puts 1 TΩ from every node to ground (which keeps the kit's rppd nodes from leaving the matrix
singular), and judges every sweep and operating point it uses. A tuning sweep whose Gm leaves 0
to 1 mS, or whose outputs carry more than 1 mA, is run once more by source stepping and
otherwise fails the run. The run also fails when Gm at 10 kHz is more than 5% from the tuned Gm,
or when the outputs carry more than 1 mA at the operating point. Each check has a test with a
stand-in cell that trips it.

The deck is rendered and read by obelta/ac.py, which signoff runs once per corner as the
command bench core_ac (`python3 -m obelta.ac --wells build/gds/gmcore.wells.toml`) on the
netlist it supplies, and which `obelta bench gmcore ac` runs with a corner header of its own.
signoff/gmcell.toml judges its cm_gain against our row of at most 0.7 on the extracted netlist
with the well junctions. The bench is a command because the junctions must go inside the cell,
and signoff drops a deck's own copy of the cell.
The command adds the junctions on whatever netlist signoff hands it, so
`signoff sim signoff/gmcell.toml core_ac --corner tt_lo --schematic` runs the schematic with
them and read cm_gain 0.921 at commit dfc2a21, against 0.571 for the schematic alone.
`obelta bench` adds them by default only to a netlist other than the schematic.

## Results on the schematic

`obelta bench gmcore ac` and `obelta bench gmcore ac --crossings` on a clean clone of commit
0e6e484, with R drawn narrow:

| Corner | VTUNE (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | idd (µA) | Least margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.426 | -0.09 | 1.076 | 1.304 | 0.560 | 45.91 | 0.075 (M7) |
| tt_hi | 1.426 | -0.11 | 1.076 | 1.304 | 0.559 | 45.98 | 0.075 (M7) |
| ss_lo | 1.562 | -1.03 | 1.098 | 1.279 | 0.542 | 41.73 | 0.080 (M7) |
| ss_hi | 1.562 | -1.05 | 1.098 | 1.279 | 0.542 | 41.80 | 0.080 (M7) |
| ff_lo | 1.289 | +0.51 | 1.056 | 1.339 | 0.577 | 51.00 | 0.070 (M7) |
| ff_hi | 1.289 | +0.49 | 1.056 | 1.339 | 0.577 | 51.08 | 0.070 (M7) |
| sf_lo | 1.374 | -0.07 | 1.075 | 1.304 | 0.569 | 45.92 | 0.074 (M7) |
| sf_hi | 1.374 | -0.08 | 1.075 | 1.303 | 0.568 | 45.99 | 0.074 (M7) |
| fs_lo | 1.478 | -0.12 | 1.076 | 1.305 | 0.551 | 45.89 | 0.077 (M7) |
| fs_hi | 1.479 | -0.13 | 1.076 | 1.305 | 0.551 | 45.97 | 0.077 (M7) |
| tt_lo, res wcs, cap bcs | 1.455 | -0.32 | 1.074 | 1.299 | 0.564 | 41.76 | 0.082 (M7) |
| tt_lo, res bcs, cap wcs | 1.391 | +0.21 | 1.076 | 1.314 | 0.554 | 50.97 | 0.068 (M7) |
| ss_lo, -40 °C | 1.518 | +0.09 | 1.068 | 1.230 | 0.571 | 42.22 | 0.100 (M7) |
| ff_lo, 125 °C | 1.329 | -0.68 | 1.098 | 1.453 | 0.646 | 49.86 | 0.018 (M6) |
| ss, 2.97 V, 125 °C | 1.643 | -3.77 | 1.171 | 1.381 | 0.552 | 40.82 | 0.042 (M7) |
| ff, 3.63 V, -40 °C | 1.268 | +0.97 | 1.040 | 1.292 | 0.587 | 51.69 | 0.091 (M7) |

Every run tuned to 50.00 µS without a clamp, and gm_ac_us agrees with gm_tuned_us to 0.001%.
gm_peak_ratio is the loop's peak near 200 MHz that the plan calls healthy, and gm_ratio_5meg is
the figure the studies quote (1.045 to 1.078 there, 1.055 to 1.095 with IB2 at 5.5 µA). With R 1
µm wide (commit efb73c0, the same runs without the two last crossings) the schematic read VTUNE
within 1 mV of these, a phase 0.06 to 0.07° further towards a lead, and cm_gain 0.549 to 0.596
at the ten corners, 0.007 to 0.019 more than now, which is R's body. The last two rows are the
local loops' own temperature ends; even the schematic lags 3.77° at ss and 125 °C (section The
loops' temperature ends).

Two bias settings were mended on the way, by runs of the working tree before commit b22ff5c.
With M8's drain 0.5 V below VDD, M8 (gm/ID 1.9, vdsat 0.64 V) was out of saturation at every
corner, so that drop is now 0.85 V. With M7's drain at 0.37 V, M6 was 49 mV out of saturation
at ff and 125 °C, where X sits at 0.48 V, and with 0.33 V still 11 mV out. M6 at gm/ID 18
(2 × 7.55/1) with 0.33 V left it 2 mV of margin but raised the lag at ss to 1.16°. M7's drain
at 0.30 V with M6 at gm/ID 15 leaves M6 18 mV at ff and 125 °C and M7 at least 67 mV
elsewhere, and is what we kept.

## Layout

`obelta layout gmcore` draws build/gds/gmcore.gds from the same device list as the netlist,
with the kit's PCells for every device. Every group has its own guard ring, and one p+ ring
runs around the cell. MA and MA1 of each half sit in two n-wells tied to that half's S, and the
four wells form a cross-coupled quad (SP and SN below, SN and SP above), so that MA against MAP
and MA1 against MA1P share one centroid and SP and SN get the same wiring. Each of these wells
holds only MA, MA1 and an end dummy on each side at its own S (MA-sized beside MA, MA1-sized
beside MA1), packed at the kit's least spacing inside a closed n+ ring, with its channels
outside. MT has its own small well at SC in the same form. The sources, the sinks, M1 and MA2
lie in common-centroid rows between dummies, R's halves fill mirrored slots around SC, and Cz,
Csx and CP are cmim rows. YP, YN, SP and SN are labelled on their trunks, so the extracted
netlist keeps those names at the gates of MA1 and MA1P and at the S wells' ties, and SC keeps
its name as a port.

`signoff run signoff/gmcell.toml` gives drc, lvs and pex PASS, with gmcore.area_um2 = 33,387
and gmcore.wiring_fF = 690 (commit efb73c0), and with R drawn narrow gmcore.area_um2 = 32,879
(commit 0e6e484). The area is over the whole cell's 10,000 µm² stretch row. A
third of it is the block of 30 Metal3 trunks between the columns, and the rest is the many
rings and wells and 3,300 µm² of Cz.

signoff's drc does not catch a breach of NW.b1, the 1.8 µm between n-wells on different nets,
between the SP and SN wells. Its log shows that it runs the kit's deck with the connectivity
rules on and executes NW.b1, but the deck joins nets through every MOS channel, and MT's channel
runs from SP to SN, so to the deck the two wells are on one net. A 1.0 µm gap planted between
them (WELL_SPLIT cut by 0.8 µm) passed `signoff run signoff/gmcell.toml --only drc` in signoff
1.6c. The smallest case is tests/cases/nw_b1_probe, where two ntap1 wells 1.0 µm apart fail
NW.b1 alone and pass once an nmos joins their ties. The floor plan's own well check
(Floor.well_errors) stands in. It found the planted gap, and the item is a
'tool:' row of signoff/pending until the layout for the input devices' bulk at VDD, where
signoff's NW.b1 catches the nearest case (section The layout for the bulk at VDD).

`python3 -m obelta.extracted build/extracted/gmcore.spice SP SN XP XN YP YN SC`, after
`signoff extract signoff/gmcell.toml gmcore`, sums every capacitor on each net:

| Net | Side P (fF) | Side N (fF) | P - N (fF) |
|---|---|---|---|
| S | 59.87 | 59.35 | +0.52 |
| X | 39.07 | 40.59 | -1.52 |
| Y | 39.34 | 37.23 | +2.11 |
| SC | 28.85 | | |

About 15 fF of S is coupling between SP and SN, which acts with CP and not in the common mode.
The halves differ because their trunks sit at different x.

The kit's extraction rules hold no n-well junction, and the device model has none either, so
the junction of the S wells and of MT's well to the substrate is in neither the schematic nor
the extracted netlist. The next section adds it.

## Well junctions

`obelta layout` writes build/gds/gmcore.wells.toml beside the GDS. It lists every n-well that
is not at VDD with its net, its area and its perimeter, measured on the merged NWell of the
drawn GDS, and the GDS's SHA-256. A net is taken from the rings that the well holds, and a well
that holds the rings of two nets, or of none, fails the build. Every bench on an extracted
netlist, through `obelta bench` and through `signoff run`, adds to its copy of the netlist one
junction per well, from the well's net to VSS. The model is the kit's ddnwpsub, the
NWell-to-substrate junction inside its isolbox, which is the nearest the kit has to a plain
n-well. It takes the well as a rectangle of the same area and perimeter, so its capacitance
follows the well's bias and temperature, and each instance carries the model's fixed corner
term. The bench fails on a missing or garbled well file, a GDS whose hash differs from the
file's, a net of the file that the netlist doesn't hold, and a count of junctions after adding
that differs from the file's, such as a netlist that held them already. The ac bench prints the
junctions' capacitance per net at the operating point (well_sp_ff, well_sn_ff, well_sc_ff).

signoff's extraction can't serve the wells. In tests/cases/well_probe a 10 by 10 µm n-well tied
to W extracts to 0.029 fF from W to VSS in signoff 1.6c, the capacitance of the tie's Metal1,
against 31.5 fF for ddnwpsub at 0 V. That is a 'tool:' row of signoff/pending, and the added
junctions are the check that stands in.

The wells below are those of build/gds/gmcore.wells.toml after `obelta layout gmcore` at commit
2ced2b8. The capacitance at 0 V is the hand calculation below, and the one at the operating
point is what the ac bench printed at tt_lo in the runs of the section Results after extraction.

| Well | Net | Area (µm²) | Perimeter (µm) | At 0 V (fF) | At the operating point, tt_lo (fF) |
|---|---|---|---|---|---|
| S wells, two a side | SP, SN | 108.66 each | 42.66 each | 33.3 each | 41.36 a side |
| MT's well | SC | 68.55 | 37.42 | 28.1 | 17.67 |

At working bias about two thirds of each junction is sidewall and a sixth is the model's corner
term, so the number and perimeter of the S wells count far more than their area. Over the ten
corners each side's pair reads 41.12 (ss_lo) to 41.60 fF (ff_lo), and 38.8 fF at ss and -40 °C
and at ff and 125 °C.

We checked the model's capacitance once against a hand calculation from its parameters
(`tests/test_wells.py::test_junction_capacitance_is_the_hand_calculation`). At xd = 0, ddnwpsub
is 70.13 aF/µm² of area with vj 0.3357 V and m 0.3874, 471.3 aF/µm of sidewall with vj
0.6372 V and m 0.2843, and a corner term of 389.8 aF/µm over a fixed 14.4 µm with vj 0.51 V
and m 0.3029. One S well at 1.9 V of reverse bias comes to 3.66 + 13.57 + 3.51 = 20.74 fF by
hand and the same within 1% in an ac run of the junction that the bench adds, and so does MT's
well. A swap of area and perimeter or a factor of 2 would fail that test.

## R drawn narrow

R keeps the 57.08 kΩ typical of the tuning study and is drawn since commit 0e6e484 in rppd
0.5 µm wide, eight segments of 13.775 µm, four a half, where it was 1 µm wide and 27.5 µm a
segment. The kit's least rppd width is 0.50 µm (Rppd.a, the GatPoly of the resistor), so this
is the narrowest R may be. The kit's model adds 12 nm to the drawn width and 35 Ω·µm of head
resistance at each end, 70 Ω at 0.5 µm, so the heads are 140 Ω of a segment's 7.14 kΩ, 2% of it
against 1% before. hand.py sizes the length from the study's ohms at that width and puts each
segment on the 5 nm grid: 110.2 µm in all, 57.081 kΩ against 57.082 kΩ, and it reports a width
under 0.5 µm or ohms more than 0.1% from the study's as a violation (tests/test_hand.py, a case
just past each limit). The ohms of one segment agree with an operating point of the kit's
device within 0.1% at tt, ss and ff
(`tests/test_hand.py::test_passives_mt_and_booster_against_the_kit`). The tuning rows allow R
from 70.8 to 180.0 µm at this width.

The layout places the PCell at 0.5 µm on the same 1.9 µm pitch, in the same mirrored slots.
`signoff run signoff/gmcell.toml --only drc,lvs,pex`, on the working tree before commit 0e6e484
with the sizing and cell netlist that it committed, passed drc, lvs and pex, with
gmcore.area_um2 = 32,879, and so did the whole `signoff run` of the section Results after
extraction.

What R's body puts on S comes from the kit's model: a fixed 90 aF/µm² and 25 aF/µm at each end
of a segment over half its length and the head, less the part that an extraction is taken to
hold where the netlist sets postsim. hand.py prints 5.66 fF a half on the schematic against
16.08 fF at 1 µm wide, and the ac bench reads 4.07 fF against 13.79 fF on the extracted netlist
(section The C_S budget). An ac run of one segment, both ends driven and the substrate held,
gives the same capacitance as the formula to six digits at both widths and with postsim
(`tests/test_cs.py::test_rppd_body_against_an_ac_run`).

The quarter of the area costs flicker noise and matching. hand.py estimates both from the kit's
model, typical rppd at 27 °C:

| R | Segments | Flicker noise at 1 MHz, 6.13 µA (A²/Hz) | White noise (A²/Hz) | 1/f corner | σ of a segment | σ of a half | σ of the halves apart |
|---|---|---|---|---|---|---|---|
| The study's, 1 µm wide | 8 × 27.5 µm | 3.17e-29 | 2.90e-25 | 106 Hz | 0.340% | 0.170% | 0.241% |
| Drawn, 0.5 µm wide | 8 × 13.775 µm | 1.14e-28 | 2.90e-25 | 382 Hz | 0.766% | 0.383% | 0.541% |

The noise is a current across R's ends. The model's flicker noise of a segment is kfn |I/W|^afn
W/L / f^bfn (kfn 4.6e-11, afn 1.886, bfn 0.996), with W and L in µm. It needs a current, and R
carries none at the operating point but what the offset drives. 6.13 µA is the whole input
swing of 0.35 V across R, the most it carries with a signal. Even then the flicker noise at
1 MHz is 2,500 times under R's white noise, and its corner is 382 Hz. Referred to the input
through Gm of 50 µS, R's white noise is 10.8 nV/√Hz and its flicker noise at 1 MHz 0.21 nV/√Hz.
The noise bench will see R's white noise alone. The formula agrees with an ngspice noise run
of one segment carrying 6.13 µA within 3% at 1 Hz, where flicker noise is most of it, and at
1 MHz, at both widths (`tests/test_hand.py::test_flicker_noise_against_the_kit`).

The model's local mismatch of a segment is 1.5 %·µm of the sheet over the root of its area and
0.01 µm^1.5 of width and of length. The halves of the narrow R differ by 0.541% (σ), 2.2 times
the 0.241% at 1 µm wide. A Monte Carlo of 200 pairs of halves with the kit's mismatch library
and a fixed seed gives the same within 20% at both widths
(`tests/test_hand.py::test_mismatch_of_the_halves_against_the_kit`). The halves are in series,
so their mismatch moves neither Gm nor the offset at first order. It moves SC off the midpoint
of SP and SN by a quarter of it times the voltage across R, 0.47 mV (σ) at the full swing, and
the translator carries SC to MT's gate. Neither effect has been simulated in the cell: the noise
bench and the offset samples are to confirm them.

## The C_S budget

The plan budgets the common-mode capacitance at each S at 65 fF a side at working bias,
because cm_gain is about C_S over 100 fF. The ac bench splits it since commit 0e6e484
(obelta/cs.py). In common mode SP, SN, SC, R's inner nodes, the inputs, Y and MT's gate move
with S, and every other net is taken as still. Per side the parts are:

| Part | From |
|---|---|
| wiring_s | Every capacitor of the netlist between S and a still net |
| wiring_chain | The same for R's inner nodes on the side, and half of it for SC |
| r_body | R's segments on the side, by the kit's rppd model |
| drains_outside | The junctions and gate overlaps between S and a still net of the devices whose bulk is not S, which is M5, read at the operating point (PSP's cjd, cjs, cgdol, cgsol) |
| drains_in_well | The same for the devices in the S wells, MA's junction to X and MA1's to the output |
| well | The junctions of the S wells that the bench adds (well_sp_ff) |
| mt_share | Half of the junction of MT's well at SC |

Device capacitors (CP, Csx, Cz) and the devices' intrinsic capacitances are no part. The walk
along R fails where the chain from S does not reach SC, meets the other side first, or passes a
net that joins other than two segments, and a garbled element fails too (tests/test_cs.py). As a
second simulation of the whole split, a small cell (tests/cases/cs/small.spice) has every moving
net driven by one ac source and every still net held; the current from SP and half of SC's, 28.1
fF, is within 5% of the sum of its parts, 28.8 fF, where the devices' intrinsic capacitances
make the difference (`tests/test_cs.py::test_parts_against_an_ac_drive_of_the_moving_nets`).

Side P at tt_lo on the extracted netlist with the junctions, from the runs of the section
Results after extraction, beside the plan's table:

| Part of C_S, side P (fF) | First layout, the plan | Budget, the plan | R 1 µm wide | R drawn narrow |
|---|---|---|---|---|
| Wiring that loads the common mode, S itself | 35 | 15 | 35.3 | 34.5 |
| The same on R's inner nodes and half of SC | not counted | | 13.3 | 12.3 |
| R's body to the substrate | 13.4 | 3.9 | 13.8 | 4.1 |
| M5's drains | 9.9 | 9.9 | 12.5 | 12.5 |
| Drains of MA and MA1 | 9.7 | 9.7 | 12.9 | 12.9 |
| S wells, area, sidewall and the model's corner term | 38 | 20 | 41.4 | 41.4 |
| Half of MT's well at SC | 7 | 6 | 8.8 | 8.8 |
| Total | 113 | 64.5 | 137.9 | 126.5 |
| cm_gain | 0.96 to 0.99 | about 0.65 | 1.134 | 1.019 |

The total is 124.9 fF (ff) to 128.0 fF (ss) at the ten corners, 121.1 to 127.2 fF at the
crossings, and side N reads 0.4 fF less, its S wiring. `python3 designs/gmcell/hand.py` prints
the same budget with this layout's column, taken from the ac bench's run at tt_lo when that run
is on the last extraction (build/bench/gmcore/ac/tt_lo).

Only R's body meets its budget. The S wells' 41.4 fF needs one compact well a half (20 fF), and
the 46.8 fF of wiring that loads the common mode needs a short S net (15 fF in the plan, which
counted S alone). Both are the whole cell's layout. The drains are 5.8 fF over the plan's 19.6
fF, which the plan took from the study's reading of the operating point; we have not traced
the difference. MT's well at
the least enclosure would save part of its 8.8 fF.

cm_gain is not C_S over 100 fF to a few percent here. At tt_lo it is 0.81 times that (1.019
against 126.5 fF). At the margin a part counts in full: R drawn narrow took 11.45 fF and 0.115
off cm_gain, and the junctions took 0.489 on for their 50.2 fF (cm_gain 0.645 without them, at
commit efb73c0). So some 24 fF of the total load the common mode less than in full. Csx moves X
with S in common mode, so what couples S to X (MA's drain junction, the wiring to XP) is the
likely share, but we have not measured which part it is.

## Results after extraction

With the well junctions and R drawn narrow, on a clean clone of commit 0e6e484, after
`obelta layout gmcore` and `signoff extract signoff/gmcell.toml gmcore`: `obelta bench gmcore ac
--netlist build/extracted/gmcore.spice` and `obelta bench gmcore loop` with the same netlist,
each with and without `--crossings`. C_S is the ac bench's cs_sp_total_ff (section The C_S
budget), and the least margin is the least saturation margin of the signal path.

| Corner | VTUNE (V) | Phase at 5 MHz (°) | gm_ratio_5meg | cm_gain | DM margin (°) | CM margin (°) | C_S, side P (fF) | idd (µA) | Least margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_lo | 1.433 | +0.80 | 1.113 | 1.019 | 55.45 | 76.26 | 126.5 | 45.60 | 0.075 |
| tt_hi | 1.433 | +0.79 | 1.113 | 1.000 | 55.50 | 76.38 | 126.5 | 45.68 | 0.075 |
| ss_lo | 1.569 | -0.61 | 1.144 | 1.022 | 57.03 | 78.75 | 128.0 | 41.47 | 0.080 |
| ss_hi | 1.569 | -0.62 | 1.144 | 1.001 | 57.07 | 78.87 | 128.0 | 41.54 | 0.080 |
| ff_lo | 1.297 | +1.75 | 1.086 | 1.017 | 53.54 | 73.43 | 124.9 | 50.64 | 0.070 |
| ff_hi | 1.297 | +1.74 | 1.086 | 0.998 | 53.58 | 73.53 | 124.9 | 50.72 | 0.070 |
| sf_lo | 1.381 | +0.84 | 1.112 | 1.017 | 55.50 | 76.16 | 125.7 | 45.61 | 0.074 |
| sf_hi | 1.382 | +0.82 | 1.112 | 0.999 | 55.54 | 76.27 | 125.7 | 45.69 | 0.074 |
| fs_lo | 1.486 | +0.76 | 1.114 | 1.022 | 55.39 | 76.36 | 127.2 | 45.59 | 0.076 |
| fs_hi | 1.486 | +0.75 | 1.114 | 1.001 | 55.43 | 76.48 | 127.2 | 45.67 | 0.076 |
| tt_lo, res wcs, cap bcs | 1.461 | +0.55 | 1.113 | 1.007 | 54.90 | 74.02 | 126.5 | 41.50 | 0.082 |
| tt_lo, res bcs, cap wcs | 1.399 | +1.15 | 1.112 | 1.034 | 55.73 | 78.33 | 126.4 | 50.62 | 0.067 |
| ss_lo, -40 °C | 1.523 | +0.95 | 1.099 | 1.002 | 58.46 | 74.51 | 124.1 | 41.92 | 0.100 |
| ff_lo, 125 °C | 1.340 | +0.01 | 1.151 | 0.967 | 48.07 | 71.65 | 123.7 | 49.57 | 0.018 |
| ss, 2.97 V, 125 °C | 1.653 | -4.74 | 1.258 | 0.978 | 51.46 | 78.47 | 127.2 | 40.61 | 0.042 |
| ff, 3.63 V, -40 °C | 1.274 | +2.35 | 1.060 | 0.977 | 55.02 | 70.72 | 121.1 | 51.26 | 0.091 |

The same benches of commit 0e6e484 on the extraction of the layout before R was drawn narrow
(the layout of commit 3804219, extracted and run with `--netlist` and `--wells` pointing at a
copy of that extraction and its well file):

| Corner | VTUNE (V) | Phase at 5 MHz (°) | gm_ratio_5meg | cm_gain | DM margin (°) | CM margin (°) | C_S, side P (fF) | idd (µA) | Least margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_lo | 1.433 | +0.89 | 1.113 | 1.134 | 55.32 | 74.48 | 137.9 | 45.60 | 0.075 |
| tt_hi | 1.433 | +0.87 | 1.113 | 1.115 | 55.36 | 74.59 | 137.9 | 45.68 | 0.075 |
| ss_lo | 1.569 | -0.52 | 1.144 | 1.136 | 56.90 | 76.93 | 139.5 | 41.47 | 0.080 |
| ss_hi | 1.569 | -0.54 | 1.144 | 1.116 | 56.95 | 77.05 | 139.5 | 41.54 | 0.080 |
| ff_lo | 1.296 | +1.83 | 1.086 | 1.132 | 53.39 | 71.69 | 136.4 | 50.64 | 0.070 |
| ff_hi | 1.296 | +1.82 | 1.086 | 1.113 | 53.44 | 71.80 | 136.4 | 50.72 | 0.070 |
| sf_lo | 1.381 | +0.92 | 1.112 | 1.132 | 55.36 | 74.38 | 137.2 | 45.61 | 0.074 |
| sf_hi | 1.381 | +0.91 | 1.112 | 1.114 | 55.41 | 74.48 | 137.2 | 45.69 | 0.074 |
| fs_lo | 1.485 | +0.85 | 1.114 | 1.136 | 55.25 | 74.59 | 138.7 | 45.59 | 0.076 |
| fs_hi | 1.486 | +0.84 | 1.114 | 1.116 | 55.30 | 74.70 | 138.7 | 45.67 | 0.076 |
| tt_lo, res wcs, cap bcs | 1.461 | +0.64 | 1.113 | 1.122 | 54.76 | 72.25 | 138.0 | 41.50 | 0.082 |
| tt_lo, res bcs, cap wcs | 1.398 | +1.24 | 1.112 | 1.148 | 55.60 | 76.55 | 137.9 | 50.62 | 0.067 |
| ss_lo, -40 °C | 1.523 | +1.03 | 1.099 | 1.116 | 58.30 | 72.77 | 135.6 | 41.92 | 0.100 |
| ff_lo, 125 °C | 1.339 | +0.09 | 1.151 | 1.081 | 47.97 | 70.34 | 135.2 | 49.57 | 0.018 |
| ss, 2.97 V, 125 °C | 1.653 | -4.66 | 1.258 | 1.092 | 51.38 | 77.03 | 138.7 | 40.61 | 0.042 |
| ff, 3.63 V, -40 °C | 1.273 | +2.44 | 1.060 | 1.093 | 54.83 | 68.97 | 132.6 | 51.26 | 0.091 |

The first fourteen rows of the second table are those that commit 2ced2b8 printed for the same
layout, to the digits shown, but for one CM margin 0.01° apart (71.69° at ff_lo against 71.70°).
Every run tuned to 50.00 µS without a clamp.

R drawn narrow takes 11.4 fF off C_S a side at every corner (9.7 fF of R's body and 1.7 fF of
wiring) and cm_gain falls by 0.114 to 0.115 at the ten corners, to 0.998 to 1.022, and to 0.967
to 1.034 at the crossings. That is the 0.1 that the study foresaw. The phase at 5 MHz moves
0.08 to 0.09° towards a lag, and the loop margins gain 0.08 to 0.19° differential and 1.3 to
1.8° common mode. cm_gain still misses our row of 0.7 everywhere. The row waits for the whole cell's
layout (one compact well a half, a short S net), and stands on signoff/pending with its figure.

`signoff run signoff/gmcell.toml` on a tree identical to commit 0e6e484, which runs the same
code with the same junctions as the command benches core_ac and loop, judged cm_gain at 0.998
(ff_hi) to 1.022 (ss_lo), open on signoff/pending, loop_dm_margin at 53.54° (ff_lo) to 57.07°
and loop_cm_margin at 73.43° (ff_lo) to 78.87°, both met. In the same run the rz_shorted fault
failed loop_dm_margin at every corner, at -4.63° (ff_lo) to -3.69°, and drc, lvs and pex passed.
`.ci/run` on a clean clone of commit 459d7bc, which extracts again, printed the same figures to
the digits shown.

### The loops' temperature ends

The crossings now hold the local loops' own ends: ss at 2.97 V and 125 °C, where the loops are
slowest, and ff at 3.63 V and -40 °C, where they are fastest, with rppd and cmim at the
process's own side (wcs at ss, bcs at ff). They were first run with the zero-TC bias of the
studies, in which every bench current followed 1/R of rppd. On the extracted netlist with the
junctions and R drawn narrow the phase at 5 MHz is -4.74° at ss and 125 °C and +2.35° at ff and
-40 °C, so both exceed 2°. They stand on signoff/pending as misses (miss:core_ac:ss_lo_hot and
miss:core_ac:ff_hi_cold) with these figures. The Bias law of the local loops study read
-4.71° and +2.37° there, before R was drawn narrow. The loop margins hold at both ends: 51.46°
differential and 78.47° common mode at ss and 125 °C, 55.02° and 70.72° at ff and -40 °C. The
least differential margin of all sixteen conditions is still ff_lo at 125 °C, 48.07°, under the
50° aim and over the 45° row. At ss and 125 °C gm_ratio_5meg reaches 1.258 and M7 keeps 42 mV of
saturation margin.

The plan mends the phase with the whole-cell schematic: the loops' branches (IB1 and IB2) take a
constant-gm current, which rises with temperature so that the transconductances of MA, MA2 and
MA1 hold. The study put every condition within 2° with IB1 and IB2 scaled by T. The core's
bench bias now follows the same laws, and the subsection The bias laws gives its figures.

Without the junctions (`--no-wells`) the same netlist at tt_lo reads cm_gain 0.645, a phase of
+0.14° and margins of 56.56° and 80.85°, as at commit efb73c0. The study's baseline, with 35 fF
of well a side added by hand, read 0.984 at tt_lo. The kit's model at the S wells' bias gives
41.4 fF, and MT's well adds half of its 17.7 fF a side, which together take cm_gain from 0.984
to 1.134.

The table below is the extracted netlist without the junctions, as it stood at commit efb73c0,
from `obelta bench gmcore ac --netlist build/extracted/gmcore.spice`, with and without
`--crossings`.

| Corner | VTUNE (V) | Phase at 5 MHz (°) | gm_ratio_5meg | cm_gain | idd (µA) |
|---|---|---|---|---|---|
| tt_lo | 1.433 | +0.14 | 1.112 | 0.645 | 45.60 |
| tt_hi | 1.433 | +0.13 | 1.112 | 0.621 | 45.68 |
| ss_lo | 1.569 | -1.27 | 1.143 | 0.651 | 41.47 |
| ss_hi | 1.569 | -1.28 | 1.143 | 0.625 | 41.54 |
| ff_lo | 1.296 | +1.09 | 1.085 | 0.641 | 50.64 |
| ff_hi | 1.296 | +1.08 | 1.085 | 0.639 | 50.72 |
| sf_lo | 1.381 | +0.18 | 1.111 | 0.641 | 45.61 |
| sf_hi | 1.381 | +0.16 | 1.111 | 0.618 | 45.69 |
| fs_lo | 1.485 | +0.11 | 1.113 | 0.650 | 45.59 |
| fs_hi | 1.486 | +0.10 | 1.113 | 0.624 | 45.67 |
| tt_lo, res wcs, cap bcs | 1.461 | -0.11 | 1.112 | 0.631 | 41.50 |
| tt_lo, res bcs, cap wcs | 1.398 | +0.50 | 1.111 | 0.662 | 50.62 |
| ss_lo, -40 °C | 1.523 | +0.34 | 1.098 | 0.658 | 41.92 |
| ff_lo, 125 °C | 1.339 | -0.61 | 1.150 | 0.769 | 49.57 |

Every run tuned to 50.00 µS and every device of the signal path is saturated (least margin
0.070 V at the ten corners, 0.018 V at ff and 125 °C). The excess phase is within 1.28° at the
ten corners and within 0.61° at the crossings, against the 2° limit, though over the 1° aim at
ss and ff. Extraction moves ss towards a lag and ff towards a lead, so a trim of CP would not
bring both inside 1°, and we left CP at 71.5 fF. cm_gain is 0.62 to 0.65 at the ten corners,
under 0.7, and 0.77 at ff and 125 °C.

The missing well junction changes the picture. Before the junction model came in, an option of
`obelta bench` (since removed) added 35 fF from SP and from SN to VSS, an estimate of the
junction at its operating bias:

| Corner | Phase at 5 MHz (°) | cm_gain |
|---|---|---|
| tt_lo | +0.78 | 0.984 |
| ss_lo | -0.63 | 0.989 |
| ff_hi | +1.71 | 0.960 |
| worst of the ten corners | +1.72 (ff_lo) | 0.989 (ss_lo) |
| worst of the crossings | +1.13 (res bcs, cap wcs) | 0.999 (res bcs, cap wcs) |

With the 0 V estimate of 55 fF the phase reaches +2.08° at ff_lo. The phase can be centred by a
smaller CP once the junction is known better, but a CP trimmed for this estimate would put ss
at -2.2° on the netlist as extracted. cm_gain, however, rises by about 0.01 per fF, because at
low frequency it is just the current that MA1 supplies to the common-mode capacitance at S. With
the wells counted, the cell misses the cm_gain row.

### The bias laws

The bench bias follows the two laws of the whole cell's reference (section The ac bench). IB1
and IB2 rise in proportion to T, as the constant-gm current of the loops' branches will, and IB3
and the output sinks keep the reference's near-zero temperature coefficient. M5 takes its IB1
share by the first law and its IB3 share by the second, and so do the booster loads M4, whose
gate is M5's. A deck of the bias block alone at tt and 3.3 V gives these replica currents:

| Temperature | Reference (µA) | Copy for IB1 and IB2 (µA) | M5's replica (µA) | M7's replica (µA) | M8's replica (µA) | M1's replica (µA) |
|---|---|---|---|---|---|---|
| -40 °C | 10.09 | 7.84 | 8.13 | 1.57 | 2.16 | 6.56 |
| 27 °C | 10.00 | 10.00 | 8.50 | 2.00 | 2.75 | 6.50 |
| 125 °C | 9.80 | 13.00 | 8.97 | 2.60 | 3.58 | 6.37 |

The copy is the reference times 0.777 and 1.327 at the two ends, which is 233.15 K and 398.15 K
over 300.15 K. At 27 °C the bias is the one the earlier sections used, and the ten corners,
which are all at 27 °C, read the same figures as with the zero-TC bias to the last digit that
the benches print.

M8 needs more room once its current rises with T. With its drain held 0.85 V below VDD it
leaves saturation at ff and 125 °C, and the ac bench fails there. We ran the hot crossings with
copies of the sizing that differ only in load_drop_v, the drop that the bench allows across M8:

| load_drop_v (V) | M8's margin at ff, 2.97 V, 125 °C (mV) | At ff, 3.63 V, 125 °C (mV) | At ss, 2.97 V, 125 °C (mV) |
|---|---|---|---|
| 0.85 | -29.6 | -28.3 | +30.1 |
| 0.87 | -10.3 | -8.9 | +49.8 |
| 0.88 | -0.6 | +0.8 | +59.6 |
| 0.89 | +9.2 | +10.6 | +69.5 |
| 0.90 | +18.9 | +20.3 | +79.3 |

0.89 V is the least drop on a 10 mV grid that keeps M8 saturated everywhere, and a size change
of M8 is not needed. M9 gives up the same 40 mV and keeps at least 0.516 V (ff, 2.97 V,
125 °C). At the ten corners the drop moves the phase by at most 0.0012°, the loop margins by
0.002° and idd by 0.006 µA. hand.py writes 0.89 V into the sizing since commit 6a55a9c.

The figures below come from `obelta bench gmcore ac --crossings --netlist
build/extracted/gmcore.spice --workers 2 --sizing COPY`, the same with `loop`, and both without
`--crossings`, where COPY is the sizing with load_drop_v = 0.89 V. They were run, with the well
junctions, on the working tree that became commit 6a55a9c, whose sizing holds the same gmcore
part as COPY. The zero-TC figures are those of the first table
of this section (commit 0e6e484). The crossing ff, 3.63 V, 125 °C (ff_hi_hot) is new, and its
zero-TC figures come from the same benches on the same tree before the bias changed. That run
repeated the first table's crossings within 0.01 and named the least saturated devices. Each
cell gives the zero-TC figure first and the new law's second.

| Crossing | Phase at 5 MHz, zero-TC / new law (°) | DM margin (°) | CM margin (°) | idd (µA) | Least margin (V) |
|---|---|---|---|---|---|
| tt_lo, res wcs, cap bcs | +0.55 / +0.55 | 54.90 / 54.90 | 74.02 / 74.02 | 41.50 / 41.50 | 0.082 (M7) / 0.082 (M7) |
| tt_lo, res bcs, cap wcs | +1.15 / +1.16 | 55.73 / 55.73 | 78.33 / 78.33 | 50.62 / 50.62 | 0.067 (M7) / 0.067 (M7) |
| ss_lo, -40 °C | +0.95 / -0.32 | 58.46 / 57.68 | 74.51 / 80.47 | 41.92 / 38.03 | 0.100 (M7) / 0.117 (M7) |
| ff_lo, 125 °C | +0.01 / +1.08 | 48.07 / 52.13 | 71.65 / 71.86 | 49.57 / 56.18 | 0.018 (M6) / 0.005 (M7) |
| ss, 2.97 V, 125 °C | -4.74 / -1.79 | 51.46 / 55.60 | 78.47 / 77.37 | 40.61 / 46.09 | 0.042 (M7) / 0.018 (M7) |
| ff, 3.63 V, -40 °C | +2.35 / +1.84 | 55.02 / 54.27 | 70.72 / 75.22 | 51.26 / 46.51 | 0.091 (M7) / 0.108 (M7) |
| ff, 3.63 V, 125 °C | 0.00 / +1.07 | 48.11 / 52.18 | 71.75 / 71.98 | 49.65 / 56.26 | 0.018 (M6) / 0.005 (M7) |
| Ten corners | -0.62 to +1.75 / -0.62 to +1.75 | 53.54 to 57.07 / 53.54 to 57.07 | 73.43 to 78.87 / 73.43 to 78.87 | 41.47 to 50.72 / 41.48 to 50.72 | 0.070 (M7) / 0.070 (M7) |

Every run tuned to 50.00 µS without a clamp. The phase at every crossing is now within 2°,
from -1.79° at ss and 125 °C to +1.84° at ff and -40 °C, where the zero-TC bias spread from
-4.74° to +2.35°. That is what the Bias law of the local loops study found before R was drawn
narrow (-1.77° and +1.86°). The differential margin at ff and 125 °C rises from 48.07° to
52.13°, over the 50° aim, because the larger currents there lift the loop's unity-gain
frequency from 18.5 to 24.6 MHz, and at ss and 125 °C from 13.8 to 18.7 MHz. With the drop
left at 0.85 V the same runs read the same phase to 0.02° and the same margins to 0.05°, but
M8 is out of saturation at both hot ff crossings. cm_gain moves by at most 0.01 at a crossing.

The new law leaves less room for M7. At ff and 125 °C M7 keeps 5 mV of saturation margin where
it kept 30 mV with the zero-TC bias, because its current is a third higher and its drain stays at
the 0.30 V that the bench holds (cascode_node_v). M8 keeps 9 mV there (11 mV at 3.63 V) and M6
27 mV. load_drop_v does not move M7's margin, so the whole cell's cascode bias must keep M7's
drain at least where the bench holds it.

At ff, 3.63 V and 125 °C the core draws 56.26 µA, 6.6 µA more than with the zero-TC bias and
the most of all seventeen conditions (56.16 µA with the drop at 0.85 V). With the zero-TC bias
the most was 51.26 µA, at ff, 3.63 V and -40 °C. The supply row's 60 µA applies to the whole
cell at the ten corners, which are all at 27 °C, where the core draws at most 50.72 µA under
either law. The hand sizing's 4.69 µA of overheads on top of 56.26 µA would come to about 61 µA,
though the overheads' own temperature laws are not known yet.

## Attempts on cm_gain

Each attempt ran at tt_lo, ss_lo and ff_hi on the extracted netlist with 35 fF of well per
side, except the first row, whose figures are those of the first layout at commit 36f9279 with
40 fF.

| Attempt | Phase at 5 MHz (°) | cm_gain |
|---|---|---|
| First layout, wells of 385 µm² a side, 40 fF | +0.91, -0.50, +1.84 | 1.038, 1.044, 1.014 |
| Wells as small as the rules allow, in closed rings (this layout) | +0.78, -0.63, +1.71 | 0.984, 0.989, 0.960 |
| Csx doubled to 100 fF, in the extracted netlist only | -0.78, -3.20, +0.81 | 0.986, 0.992, 0.961 |
| CP cut to 45 fF, in the extracted netlist only | -0.11, -1.61, +0.91 | 0.984, 0.989, 0.960 |
| R drawn narrow (commit 0e6e484), drawn and extracted, with the junctions of the kit's model in place of 35 fF | +0.80, -0.61, +1.74 | 1.019, 1.022, 0.998 |

Neither compensation capacitor moves cm_gain, as expected from where it comes from. Only less
capacitance at S does. A well at S is needed, because MA's bulk must follow its source. We also
built one well per side instead of the quad (28 fF at 0 V a side, cm_gain about 0.94 with that
estimate), which loses the common centroid of MA against MAP by 12 to 20 µm, and did not take
it. Dropping MT's dummies would take about 7 fF off SC. None of these reaches 0.7. With the
kit's junction model in place of the 35 fF estimate, cm_gain was 1.11 to 1.14. R drawn narrow
took 0.115 off, to 0.998 to 1.022 at the ten corners, so the whole cell's layout (section The
C_S budget) must still find about 32 fF at each S, at 0.01 of cm_gain per fF.

## The loop bench

The plan judges the local loop of each supertransistor half by its phase margin, at least 45°
(aim 50°), because an excess phase inside its limit can hide a loop that rings in a filter.
`signoff` supplies the cell netlist to a bench and drops a deck's own copy, so the loop bench
is a command bench, `python3 -m obelta.loop` (obelta/loop.py), which signoff runs once per
corner on the schematic or the extracted netlist:

- The probe writes a copy of the netlist in which every MOS gate on a piece of YP or YN moves
  onto a net of its own, YP_LOOP_GATE or YN_LOOP_GATE, and the subcircuit gains the driving
  piece of Y and the new gate net of each half as ports. In the schematic that moves the gates
  of MA1 and MA1P; in the extracted netlist, whose YP and YN are labelled in the layout, it
  moves the two fingers of MA1 and the two of MA1P, and takes the piece under the first finger
  of each as the driving side. A netlist
  without YP or YN, or whose Y reaches no gate, fails.
- benches/gmcell/loop.sp.j2 uses the ac bench's bias and tuning step (benches/gmcell/bias.inc.j2
  and tune.inc.j2), so the loops are measured at the tuned Gm of 50 µS with the outputs held
  at VCM. At each break a voltage source runs from Y to the gates and a current source feeds Y,
  all zero at dc (obelta/templates/tian.inc.j2). Four ac runs from 1 kHz to 10 GHz at 40
  points a decade drive the voltage sources, then the current sources, in antiphase for the
  differential loop and in phase for the common-mode loop.
- Tian's double injection combines the two runs of each mode: with Tv = -vb/va from the
  voltage run and Ti = (1 - ia)/ia from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2). This
  holds with loading on both sides of the break, which the gates of MA1 bring above 100 MHz.
- The reading takes every crossing of |T| = 1, interpolated in log f, and reports the least
  phase margin and its frequency, and the gain margin at the first crossing of -180° by the
  unwrapped phase. A loop that never reaches unity, stays above it to 10 GHz, or starts more
  than 90° from zero phase fails the run, as does a missing or garbled record.

It prints loop_dm_fu_mhz, loop_dm_pm_deg, loop_dm_gm_db and loop_dm_f180_mhz, the same four for
cm, and the tuning figures. `obelta bench gmcore loop` runs the same code with a header of its
own. signoff/gmcell.toml judges loop_dm_margin and loop_cm_margin, at least 45° each, on the
extracted netlist at the ten corners. The [[fault]] rz_shorted (tests/faults/rz_shorted.patch)
names Z after Y in each half, so that Rz is shorted and Cz sits on Y, and must fail
loop_dm_margin.

The tests (tests/test_loop.py) hold the reading against loops computed by hand. A two-pole loop
of 1000 with poles at 1 kHz and 10 MHz reads 84.37° at 0.995 MHz. Three equal poles with a gain
of 4 read 27.15° and a gain margin of 6.02 dB. The injection runs themselves run in ngspice on
two halves of a two-pole loop loaded on both sides of the break and coupled at Y. They give
65.66° differential and 38.76° common mode, as the hand formula does, and a reversed sign of the
injected current fails the test. Unequal crossings are tested in both orders, and so are a
missing record, garbled ones and bad netlists.

## Loop margins

Runs from a clean clone of commit e8e8a6e, the commit that added the loop bench:
`obelta bench gmcore loop` on the schematic and with `--netlist build/extracted/gmcore.spice`,
each with and without `--crossings`, and once more on the extracted netlist with 35 fF from SP
and from SN to VSS, an estimate of the S wells' junctions by an option of `obelta bench` that
the junction model has since replaced. Every run tuned to 50.00 µS. The margins with the
junctions stand in the section Results after extraction.

| Corner | DM fu (MHz) | DM margin (°) | DM gain margin (dB) | CM fu (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| Schematic, worst of the ten corners | 29.2 to 40.3 | 59.71 (ff_lo) | 23.42 (ff) | 80.9 to 90.8 | 84.77 (ff_lo) | 19.65 (ff_hi) |
| Schematic, tt_lo | 34.22 | 61.30 | 24.76 | 85.57 | 87.68 | 20.57 |
| Schematic, tt_lo, res wcs, cap bcs | 34.25 | 61.23 | 24.41 | 84.54 | 85.08 | 20.37 |
| Schematic, tt_lo, res bcs, cap wcs | 34.46 | 61.18 | 25.11 | 86.32 | 90.11 | 20.79 |
| Schematic, ss_lo, -40 °C | 41.49 | 63.26 | 22.82 | 124.8 | 81.01 | 18.11 |
| Schematic, ff_lo, 125 °C | 24.81 | 55.14 | 28.00 | 48.25 | 82.95 | 24.53 |
| Extracted, tt_lo | 25.23 | 56.55 | 25.44 | 56.57 | 80.85 | 25.35 |
| Extracted, tt_hi | 25.25 | 56.60 | 25.45 | 56.65 | 80.97 | 25.33 |
| Extracted, ss_lo | 21.81 | 58.03 | 26.42 | 52.46 | 83.30 | 25.96 |
| Extracted, ss_hi | 21.83 | 58.07 | 26.43 | 52.55 | 83.43 | 25.94 |
| Extracted, ff_lo | 29.36 | 54.75 | 24.47 | 61.22 | 77.99 | 24.73 |
| Extracted, ff_hi | 29.38 | 54.80 | 24.47 | 61.30 | 78.10 | 24.71 |
| Extracted, sf_lo | 25.47 | 56.60 | 25.22 | 57.07 | 80.76 | 25.04 |
| Extracted, sf_hi | 25.49 | 56.65 | 25.22 | 57.15 | 80.87 | 25.02 |
| Extracted, fs_lo | 24.98 | 56.48 | 25.68 | 56.01 | 80.93 | 25.66 |
| Extracted, fs_hi | 25.00 | 56.53 | 25.68 | 56.10 | 81.06 | 25.64 |
| Extracted, tt_lo, res wcs, cap bcs | 24.79 | 56.03 | 25.23 | 55.36 | 78.68 | 25.15 |
| Extracted, tt_lo, res bcs, cap wcs | 25.87 | 56.81 | 25.69 | 57.84 | 82.79 | 25.55 |
| Extracted, ss_lo, -40 °C | 30.73 | 59.62 | 23.02 | 77.12 | 78.87 | 23.30 |
| Extracted, ff_lo, 125 °C | 18.55 | 48.90 | 29.26 | 35.73 | 74.86 | 28.31 |
| Extracted with 35 fF of well a side, worst of the ten corners | 21.8 to 29.3 | 53.59 (ff_lo) | 24.22 (ff_lo) | 51.1 to 59.9 | 74.44 (ff_lo) | 24.94 (ff_hi) |

`signoff run signoff/gmcell.toml` on the same clone judged the rows on the extracted netlist at
the ten corners with the same figures to 0.01°: loop_dm_margin 54.75° to 58.08° and
loop_cm_margin 77.99° to 83.44°, both at least 45°, so neither row is on signoff/pending. In
the same run the rz_shorted fault failed loop_dm_margin at all ten corners, at -3.83° to
-3.06°. On the patched schematic, `obelta bench gmcore loop` reads -4.99° (ff_lo) to -3.99°
(ss_hi) differential and 8.06° to 10.98° common mode, with a gain margin of -11 dB: the phase
passes -180° while |T| is still above 1, and without the zero the loop is unstable.

Every margin holds the 45° row, and all but one hold the 50° aim: at ff and 125 °C, a crossing
outside the rows, the extracted differential loop has 48.90°. Heat lowers the gm of MA, MA1 and
MA2 and the unity-gain frequency falls from 29.4 to 18.6 MHz, towards the Rz Cz zero at
10.5 MHz. The S-well estimate costs about 1.2° differential and 3.5° common mode.

The hand sizing's loop (hand.py, local loop at tt) gives 41.3 MHz, with C_X = 66 fF and no
junction or wiring capacitance. Its asymptote gm_A gm_1 gm_2 Rz / (2π C_X (gm_1 + gm_A +
2/R_eff)) scales as 1/C_X, so the extracted 39 fF on XP puts it at about 41.2 × 66 / 105 =
25.9 MHz, against 25.23 MHz simulated at tt_lo. The schematic's 34.2 MHz lies between, with
the devices' junctions but no wiring. At tt_lo on the schematic, the voltage run's ratio -vb/va
alone is within 0.6° of Tian's T at the crossing, but 35° away at 1 GHz, where the gates'
loading shows.

### Rz against the margins

To see how much room Rz leaves, a copy of the extracted netlist at commit e8e8a6e had the
rppd of each Rz lengthened or shortened (23.3 µm is this design, about 6.1 kΩ at typical
rppd), and the loop and ac benches ran on it at ff_lo and ss_lo (ss_hi for the phase) and at
the two temperature crossings (`obelta bench gmcore loop` and `ac` with `--netlist` on the
copy). No layout was drawn for the other lengths.

| Rz length | DM margin (°): ff_lo, ss_lo, ff 125 °C, ss -40 °C | CM margin (°): the same | Phase at 5 MHz (°): ff_lo, ss_hi, ff 125 °C | cm_gain: ff_lo, ss_hi, ff 125 °C |
|---|---|---|---|---|
| 18 µm | 48.10, 51.39, 40.57, 55.52 | 74.28, 80.87, 66.73, 81.20 | +1.41, -0.72, -0.05 | 0.758, 0.684, 0.977 |
| 23.3 µm (this design) | 54.75, 58.03, 48.90, 59.62 | 77.99, 83.30, 74.86, 78.87 | +1.09, -1.28, -0.61 | 0.641, 0.625, 0.769 |
| 30 µm | 58.34, 61.48, 55.95, 60.01 | 76.75, 80.28, 79.60, 72.35 | +0.78, -1.66, -1.15 | 0.661, 0.623, 0.627 |
| 40 µm | 57.73, 60.87, 60.57, 55.84 | 69.62, 71.42, 79.38, 61.30 | +0.49, -1.77, -1.62 | 0.736, 0.683, 0.637 |

A longer Rz lifts the differential margin at ff and 125 °C over the 50° aim, but moves the
phase at 5 MHz towards a lag at ss, from -1.28° to -1.66° at 30 µm, closer to the locked 2°
limit, and at 40 µm it costs common-mode margin and gain margin (16 dB at ss and -40 °C). The
phase is the specification's row and the 48.90° is a crossing outside the rows, so Rz stays
at 23.3 µm. The optimiser, which searches Rz and Cz with both rows in view, is where this
trade belongs.

## The input devices' bulk at VDD

MA, MA1, MAP and MA1P have their bulk at VDD, and the dummies of their rows are tied to VDD
(Input devices' bulk at VDD study). S then carries no n-well, and its load is the wiring, M5's
drains, the source junctions of MA and MA1, R's body and half of MT's well. MT is 6/2 µm
(4/2 µm before), and gmcore's bench translator takes the law of the cell's own translator, VGT =
0.744 V + 0.718 (VTUNE - 0.8 V) - 0.88 mV/K (T - 27 °C), in place of the ideal 0.64 V +
0.62 (VTUNE - 0.8 V) (gm cell schematic report, sections Translator and The input devices'
bulk at VDD).

The layout keeps the floor plan that was drawn for the S wells, with the smallest change that
keeps drc, lvs and pex passing: each of the four wells of the input rows is tied to the bulk of
its units, VDD, in place of SP or SN. The well file then holds MT's well alone (82.3 µm²,
39.4 µm of perimeter). `signoff run signoff/gmcell.toml` at commit dd74fd6 gives drc, lvs and
pex PASS with gmcore.area_um2 = 33,251, and judges cm_gain and both loop margins met at the ten
corners on the extracted netlist. Section The layout for the bulk at VDD draws the input pair
in one row with no well at S.

`make ac` and `make loop` at commit dd74fd6, on the schematic. Every run tuned to 50 µS without a
clamp. The schematic has no wiring and no well junction, so its C_S is only the drains and R's
body.

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.231 | -0.49 | 1.073 | 1.287 | 0.412 | 29.7 | 0.075 |
| tt_hi | 1.211 | -0.45 | 1.073 | 1.287 | 0.420 | 28.0 | 0.075 |
| ss_lo | 1.351 | -1.45 | 1.094 | 1.264 | 0.403 | 31.2 | 0.080 |
| ss_hi | 1.329 | -1.40 | 1.094 | 1.264 | 0.411 | 29.3 | 0.080 |
| ff_lo | 1.113 | +0.14 | 1.055 | 1.319 | 0.420 | 28.2 | 0.070 |
| ff_hi | 1.095 | +0.17 | 1.055 | 1.320 | 0.429 | 26.7 | 0.070 |
| sf_lo | 1.182 | -0.47 | 1.073 | 1.286 | 0.420 | 29.0 | 0.074 |
| sf_hi | 1.163 | -0.43 | 1.072 | 1.286 | 0.428 | 27.3 | 0.074 |
| fs_lo | 1.282 | -0.52 | 1.074 | 1.288 | 0.404 | 30.5 | 0.077 |
| fs_hi | 1.261 | -0.48 | 1.074 | 1.288 | 0.412 | 28.7 | 0.077 |

At the crossings:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 1.248 | -0.63 | 1.071 | 1.283 | 0.418 | 29.7 | 0.082 |
| tt_lo_resbcs_capwcs | 1.211 | -0.27 | 1.074 | 1.296 | 0.405 | 29.7 | 0.068 |
| ss_lo_cold | 1.221 | -1.24 | 1.090 | 1.260 | 0.415 | 30.9 | 0.117 |
| ff_lo_hot | 1.286 | -0.28 | 1.065 | 1.340 | 0.462 | 28.7 | 0.005 |
| ss_lo_hot | 1.563 | -2.14 | 1.110 | 1.282 | 0.381 | 31.7 | 0.018 |
| ff_hi_cold | 0.990 | +0.26 | 1.053 | 1.318 | 0.441 | 26.5 | 0.108 |
| ff_hi_hot | 1.258 | -0.24 | 1.065 | 1.339 | 0.463 | 27.0 | 0.005 |

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo | 35.4 | 62.44 | 21.32 | 86.7 | 87.51 | 15.87 |
| tt_hi | 35.5 | 62.34 | 21.15 | 87.4 | 87.78 | 15.73 |
| ss_lo | 30.3 | 63.76 | 22.26 | 81.5 | 89.82 | 16.34 |
| ss_hi | 30.4 | 63.67 | 22.08 | 82.4 | 90.08 | 16.19 |
| ff_lo | 41.6 | 60.83 | 20.35 | 92.2 | 84.70 | 15.44 |
| ff_hi | 41.6 | 60.71 | 20.20 | 92.7 | 84.96 | 15.31 |
| sf_lo | 35.8 | 62.44 | 21.16 | 87.9 | 87.46 | 15.63 |
| sf_hi | 35.8 | 62.33 | 20.99 | 88.6 | 87.71 | 15.49 |
| fs_lo | 35.0 | 62.42 | 21.48 | 85.3 | 87.56 | 16.12 |
| fs_hi | 35.1 | 62.33 | 21.31 | 86.0 | 87.84 | 15.98 |

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 35.5 | 62.23 | 20.91 | 86.4 | 84.91 | 15.56 |
| tt_lo_resbcs_capwcs | 35.6 | 62.46 | 21.72 | 86.6 | 89.89 | 16.20 |
| ss_lo_cold | 31.7 | 63.93 | 21.62 | 82.8 | 90.77 | 15.69 |
| ff_lo_hot | 35.2 | 60.24 | 21.85 | 74.9 | 83.56 | 17.11 |
| ss_lo_hot | 26.3 | 63.00 | 23.54 | 69.7 | 89.07 | 17.71 |
| ff_hi_cold | 43.3 | 60.77 | 19.57 | 94.2 | 85.81 | 14.67 |
| ff_hi_hot | 35.5 | 60.20 | 21.67 | 75.7 | 83.89 | 16.96 |

`make ac-extracted` and `make loop-extracted` at commit dd74fd6, on build/extracted/gmcore.spice
with MT's well junction. Every run tuned to 50 µS without a clamp.

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.237 | -0.53 | 1.109 | 1.376 | 0.550 | 84.3 | 0.075 |
| tt_hi | 1.217 | -0.47 | 1.109 | 1.376 | 0.530 | 83.6 | 0.075 |
| ss_lo | 1.357 | -1.96 | 1.138 | 1.345 | 0.554 | 85.8 | 0.080 |
| ss_hi | 1.335 | -1.89 | 1.138 | 1.345 | 0.533 | 85.0 | 0.080 |
| ff_lo | 1.119 | +0.45 | 1.083 | 1.422 | 0.546 | 82.8 | 0.070 |
| ff_hi | 1.101 | +0.50 | 1.083 | 1.423 | 0.527 | 82.2 | 0.070 |
| sf_lo | 1.188 | -0.49 | 1.108 | 1.375 | 0.546 | 83.6 | 0.074 |
| sf_hi | 1.168 | -0.44 | 1.108 | 1.375 | 0.528 | 82.9 | 0.074 |
| fs_lo | 1.288 | -0.57 | 1.110 | 1.378 | 0.554 | 85.0 | 0.076 |
| fs_hi | 1.267 | -0.51 | 1.110 | 1.378 | 0.532 | 84.3 | 0.076 |

At the crossings:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 1.254 | -0.69 | 1.109 | 1.380 | 0.535 | 84.3 | 0.082 |
| tt_lo_resbcs_capwcs | 1.217 | -0.27 | 1.108 | 1.378 | 0.568 | 84.3 | 0.067 |
| ss_lo_cold | 1.225 | -1.68 | 1.132 | 1.340 | 0.554 | 84.7 | 0.116 |
| ff_lo_hot | 1.295 | -0.10 | 1.099 | 1.451 | 0.529 | 83.3 | 0.005 |
| ss_lo_hot | 1.572 | -2.93 | 1.161 | 1.369 | 0.540 | 86.4 | 0.018 |
| ff_hi_cold | 0.995 | +0.61 | 1.080 | 1.418 | 0.528 | 81.3 | 0.108 |
| ff_hi_hot | 1.266 | -0.03 | 1.098 | 1.450 | 0.527 | 82.6 | 0.005 |

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo | 25.8 | 57.80 | 23.05 | 55.7 | 77.47 | 21.88 |
| tt_hi | 25.9 | 57.72 | 22.93 | 55.9 | 77.74 | 21.87 |
| ss_lo | 22.4 | 59.29 | 23.79 | 51.3 | 79.69 | 22.35 |
| ss_hi | 22.5 | 59.23 | 23.66 | 51.6 | 79.98 | 22.33 |
| ff_lo | 30.0 | 56.01 | 22.31 | 60.6 | 74.88 | 21.42 |
| ff_hi | 30.0 | 55.91 | 22.19 | 60.7 | 75.13 | 21.41 |
| sf_lo | 26.1 | 57.86 | 22.92 | 56.3 | 77.46 | 21.69 |
| sf_hi | 26.1 | 57.77 | 22.80 | 56.4 | 77.72 | 21.68 |
| fs_lo | 25.6 | 57.74 | 23.18 | 55.1 | 77.46 | 22.07 |
| fs_hi | 25.6 | 57.66 | 23.06 | 55.3 | 77.75 | 22.07 |

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 25.4 | 57.19 | 22.83 | 54.8 | 75.39 | 21.56 |
| tt_lo_resbcs_capwcs | 26.5 | 58.17 | 23.29 | 56.7 | 79.33 | 22.21 |
| ss_lo_cold | 23.4 | 59.64 | 23.33 | 52.2 | 80.74 | 21.99 |
| ff_lo_hot | 25.7 | 54.78 | 23.67 | 51.9 | 73.57 | 22.70 |
| ss_lo_hot | 19.6 | 58.06 | 24.93 | 45.6 | 78.49 | 23.33 |
| ff_hi_cold | 31.1 | 56.19 | 21.75 | 61.7 | 76.12 | 21.04 |
| ff_hi_hot | 25.8 | 54.78 | 23.52 | 52.3 | 73.86 | 22.68 |

cm_gain reads 0.527 (ff_hi) to 0.554 (fs_lo) at the ten corners and 0.527 to 0.568 at the
crossings, against the row's 0.7 (0.998 to 1.022 with the bulk at S on the same wiring). C_S is
84.3 fF a side at tt_lo: wiring at S 36.8 fF, R's inner nodes 13.6 fF, M5's drains with MA's
and MA1's sources 20.8 fF, R's body 4.1 fF and half of MT's well 9.1 fF. The plan's budget for
the layout drawn for the bulk at VDD is 61 fF, most of the difference being wiring (50.4 fF
against 30).

The phase at 5 MHz lies between -1.96° (ss_lo) and +0.50° (ff_hi) at the ten corners, within the
excess_phase row's 2°, and at -2.93° at ss, 2.97 V and 125 °C, the worst crossing, as the review
expected (B2). The hot slow end is no longer clamped, because the bench translator takes the
cell's law. CP was trimmed for lead with the next layout (section The layout for the bulk at
VDD). Both loop margins hold with room: the differential loop reads 55.91° (ff_hi) at least at
the corners and 54.78° at the hot ff crossings, the common-mode loop 74.88° (ff_lo) at least.
The differential crossover is 22.4 to 30.0 MHz at the corners, about as with the bulk at S (21.8
to 29.4 MHz, section Loop margins). The least saturation margin is 5 mV at the hot ff crossings
(M7), as with the bulk at S. The core draws 41.4 to 50.7 µA at the corners on the bench bias.

## The layout for the bulk at VDD

`obelta layout gmcore` at commit c52ac69 draws the core for the input devices' bulk at VDD. The
input row lies in one n-well at VDD at the bottom of the right column:

    Dsource_0  M5_A0 M5_B0  MA1_A0 MA1_B0  Dinput_0  MA_A0 MAP_A0 MAP_B0 MA_B0  Dinput_1  MA1P_B0 MA1P_A0  M5P_B0 M5P_A0  Dsource_1

The input pair MA, MAP sits in common centroid (A B B A) between its two MA-sized end dummies
in the middle of the row, and each half's MA1 and M5 sit beside it on that half's side, side P
towards the trunks. No n-well sits at SP or SN, and the well file holds MT's well at SC alone.
The groups that S reaches (the input row, MT, R with Rz, and CP with Csx) lie at the bottom of
both columns, so that the S trunks end low. The floor keeps its two columns and the trunk strip,
and the cmim stays in groups of its own. The area study's floor (routing over the rows, cmim
over the MOS groups) is a rewrite of the floor generator and is not drawn. R's ends stay in
R's own group in the left column, beside the trunks, not at the edge of the input row. M5 and
M5P no longer share a centroid (review of the S node, S2). The offset samples run on the
schematic, which holds no gradient, so what a gradient across the row costs is not measured.

`signoff run signoff/gmcell.toml --only drc,lvs,pex` at commit c52ac69 passes all three with
gmcore.area_um2 = 32,903, against 32,879 µm² for the layout drawn for the S wells with R narrow
and 33,251 µm² for that layout with the bulk moved and MT at 6 µm. With CP at 4.83 µm the same
floor was 32,686 µm².

### C_S

`make ac-extracted` at commit c52ac69, side P at tt_lo, beside the plan's budget:

| Part of C_S | Layout for the S wells, bulk at VDD (fF) | Budget (fF) | This layout (fF) |
|---|---|---|---|
| Wiring that loads the common mode, S and R's inner nodes | 46.8 (50.4 with MT at 6 µm) | 30 | 40.9 |
| M5's drains, MA's and MA1's sources | 20.8 | 20.8 | 20.8 |
| R's body to the substrate | 4.1 | 4.1 | 4.1 |
| Half of MT's well at SC | 8.5 (9.1 with MT at 6 µm) | 6 | 9.1 |
| Total | 80.2 (84.3) | 60.9 | 74.8 |

The wiring is 10.9 fF over its budget and MT's well, now 6 µm wide, 3.1 fF over. Of the
wiring, 29.7 fF is on S itself and 11.2 fF on R's inner nodes. `python3 designs/gmcell/hand.py`
prints the same table from the last extraction.

cm_gain did not follow C_S. With the first drawing of this floor (CP 4.83 µm) C_S fell from
84.3 to 74.0 fF at tt_lo, and cm_gain stayed at 0.550. A copy of the ac deck at tt_lo that
prints the common-mode figure at every frequency shows why: the figure is largest at 1 MHz, the
low end of its band, and falls from there (0.550 at 1 MHz, 0.499 at 10 MHz, 0.425 at 100 MHz).
At 1 MHz the common-mode output current is mostly a conductance, not C_S. S follows the input
common mode by about 0.73 with the bulk at VDD, and M5's output conductance then draws a current
through MA1 that the 100 fF load turns into a gain falling as 1/f. With the bulk at S, when
C_S was 126.5 fF, the capacitive part was the larger one. cm_gain meets the row of 0.7 with
about 0.14 to spare, and a longer M5 or a cascode on it is the lever that is left.

### CP trimmed on the extracted netlist

CP's two cmim units were searched on copies of the extracted netlist of this floor with CP at
4.83 µm, with their side changed in place, through `obelta bench gmcore ac --netlist` and
`--crossings` at the ten corners and the seven crossings. The wiring around CP is that of the
4.83 µm drawing. Each row is a side of the two units, the CP across SP and SN that it makes, the
phase at 5 MHz at the four conditions that bound it, and the worst magnitude:

| CP side (µm) | CP (fF) | ss_lo (°) | ff_hi (°) | ss, 2.97 V, 125 °C (°) | ff, 3.63 V, -40 °C (°) | Ten corners (°) | Worst of all (°) |
|---|---|---|---|---|---|---|---|
| 4.83 | 71.5 | -2.30 | +0.19 | -3.30 | +0.32 | -2.30 to +0.19 | 3.30 |
| 6.3 | 121.1 | -0.89 | +1.40 | -1.89 | +1.53 | -0.89 to +1.40 | 1.89 |
| 6.45 | 126.9 | -0.72 | +1.54 | -1.72 | +1.67 | -0.72 to +1.54 | 1.72 |
| 6.5 | 128.8 | -0.66 | +1.59 | -1.67 | +1.71 | -0.66 to +1.59 | 1.71 |
| 8.0 | 194.6 | +1.21 | +3.18 | +0.21 | +3.31 | +1.21 to +3.18 | 3.31 |

The phase moves 0.024 to 0.03° per fF of CP, so the worst magnitude is least
where the hot slow end and the cold fast end balance, between 6.45 and 6.5 µm. We took 6.5 µm,
the least of the sides run. The spread from the hot slow end to the cold fast end stays about
3.4°, so no CP brings every crossing within 1.7°.

### Results

`make ac-extracted` and `make loop-extracted` at commit c52ac69, with CP at 6.5 µm drawn, on
build/extracted/gmcore.spice with MT's well junction. Every run tuned to 50 µS without a clamp.

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.238 | +0.67 | 1.112 | 1.404 | 0.556 | 74.8 | 0.075 |
| tt_hi | 1.218 | +0.76 | 1.111 | 1.407 | 0.534 | 74.1 | 0.075 |
| ss_lo | 1.358 | -0.65 | 1.141 | 1.369 | 0.561 | 76.3 | 0.080 |
| ss_hi | 1.336 | -0.53 | 1.141 | 1.370 | 0.539 | 75.5 | 0.080 |
| ff_lo | 1.120 | +1.53 | 1.085 | 1.453 | 0.551 | 73.3 | 0.070 |
| ff_hi | 1.101 | +1.61 | 1.085 | 1.456 | 0.530 | 72.7 | 0.070 |
| sf_lo | 1.189 | +0.72 | 1.111 | 1.404 | 0.551 | 74.1 | 0.074 |
| sf_hi | 1.169 | +0.81 | 1.111 | 1.406 | 0.532 | 73.4 | 0.074 |
| fs_lo | 1.289 | +0.62 | 1.113 | 1.405 | 0.561 | 75.5 | 0.076 |
| fs_hi | 1.268 | +0.72 | 1.112 | 1.407 | 0.537 | 74.8 | 0.076 |

At the crossings:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 1.255 | +0.36 | 1.111 | 1.404 | 0.541 | 74.8 | 0.082 |
| tt_lo_resbcs_capwcs | 1.218 | +1.09 | 1.110 | 1.412 | 0.574 | 74.8 | 0.067 |
| ss_lo_cold | 1.226 | -0.35 | 1.135 | 1.363 | 0.561 | 75.2 | 0.116 |
| ff_lo_hot | 1.296 | +0.96 | 1.101 | 1.481 | 0.547 | 73.8 | 0.005 |
| ss_lo_hot | 1.573 | -1.65 | 1.165 | 1.393 | 0.549 | 76.9 | 0.018 |
| ff_hi_cold | 0.995 | +1.74 | 1.082 | 1.453 | 0.531 | 71.8 | 0.108 |
| ff_hi_hot | 1.267 | +1.06 | 1.101 | 1.481 | 0.544 | 73.1 | 0.005 |

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo | 25.4 | 55.58 | 22.34 | 54.8 | 78.31 | 21.91 |
| tt_hi | 25.5 | 55.44 | 22.21 | 55.0 | 78.60 | 21.90 |
| ss_lo | 22.0 | 57.04 | 23.04 | 50.5 | 80.57 | 22.39 |
| ss_hi | 22.1 | 56.92 | 22.91 | 50.8 | 80.88 | 22.37 |
| ff_lo | 29.5 | 53.83 | 21.63 | 59.7 | 75.72 | 21.44 |
| ff_hi | 29.5 | 53.68 | 21.52 | 59.7 | 75.97 | 21.43 |
| sf_lo | 25.7 | 55.62 | 22.21 | 55.3 | 78.32 | 21.72 |
| sf_hi | 25.7 | 55.47 | 22.09 | 55.5 | 78.59 | 21.70 |
| fs_lo | 25.2 | 55.54 | 22.47 | 54.2 | 78.30 | 22.11 |
| fs_hi | 25.2 | 55.41 | 22.35 | 54.4 | 78.60 | 22.10 |

At the crossings:

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 25.0 | 55.19 | 22.09 | 53.9 | 76.29 | 21.60 |
| tt_lo_resbcs_capwcs | 26.0 | 55.74 | 22.61 | 55.8 | 80.13 | 22.22 |
| ss_lo_cold | 23.0 | 57.39 | 22.58 | 51.3 | 81.57 | 22.04 |
| ff_lo_hot | 25.3 | 52.77 | 23.00 | 51.2 | 74.31 | 22.69 |
| ss_lo_hot | 19.3 | 55.96 | 24.18 | 44.8 | 79.34 | 23.34 |
| ff_hi_cold | 30.6 | 53.98 | 21.07 | 60.7 | 76.90 | 21.06 |
| ff_hi_hot | 25.5 | 52.70 | 22.86 | 51.5 | 74.61 | 22.66 |

The phase at 5 MHz lies between -0.65° (ss_lo) and +1.61° (ff_hi) at the ten corners and between
-1.65° (ss, 2.97 V, 125 °C) and +1.74° (ff, 3.63 V, -40 °C) at the crossings, within 2°
everywhere. The drawn CP of 6.5 µm reads within 0.017 to 0.025° of the search's copy. cm_gain reads
0.530 (ff_hi) to 0.561 (ss_lo) at the corners and at most 0.574 at the crossings, and `signoff
run` judges it met at the ten corners. The larger CP costs the differential loop about 2°: its
margin is 53.68° at ff_hi and 52.70° at ff, 3.63 V, 125 °C, the least of every condition,
against 45°. The common-mode loop keeps 74.31° or more. The least saturation margin is 5 mV at
the hot ff crossings, in M7 (xm7_a0 on the schematic, x46 in the extraction), as before.

`make ac` and `make loop` at commit c52ac69, on the schematic, which has no wiring and no well
junction:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.231 | +1.01 | 1.075 | 1.320 | 0.412 | 29.7 | 0.075 |
| tt_hi | 1.211 | +1.09 | 1.075 | 1.322 | 0.420 | 28.0 | 0.075 |
| ss_lo | 1.351 | +0.19 | 1.096 | 1.292 | 0.403 | 31.2 | 0.080 |
| ss_hi | 1.329 | +0.28 | 1.096 | 1.293 | 0.411 | 29.3 | 0.080 |
| ff_lo | 1.113 | +1.51 | 1.056 | 1.359 | 0.420 | 28.2 | 0.070 |
| ff_hi | 1.095 | +1.57 | 1.056 | 1.362 | 0.429 | 26.7 | 0.070 |
| sf_lo | 1.182 | +1.04 | 1.074 | 1.320 | 0.420 | 29.0 | 0.074 |
| sf_hi | 1.163 | +1.12 | 1.074 | 1.322 | 0.428 | 27.3 | 0.074 |
| fs_lo | 1.282 | +0.98 | 1.076 | 1.320 | 0.404 | 30.5 | 0.077 |
| fs_hi | 1.261 | +1.06 | 1.075 | 1.322 | 0.412 | 28.7 | 0.077 |

At the crossings:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | C_S, side P (fF) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 1.248 | +0.72 | 1.073 | 1.312 | 0.418 | 29.7 | 0.082 |
| tt_lo_resbcs_capwcs | 1.211 | +1.37 | 1.076 | 1.333 | 0.405 | 29.7 | 0.068 |
| ss_lo_cold | 1.221 | +0.40 | 1.092 | 1.289 | 0.415 | 30.9 | 0.117 |
| ff_lo_hot | 1.286 | +1.08 | 1.067 | 1.377 | 0.462 | 28.7 | 0.005 |
| ss_lo_hot | 1.563 | -0.51 | 1.112 | 1.309 | 0.381 | 31.7 | 0.018 |
| ff_hi_cold | 0.990 | +1.67 | 1.054 | 1.362 | 0.441 | 26.5 | 0.108 |
| ff_hi_hot | 1.258 | +1.16 | 1.066 | 1.377 | 0.463 | 27.0 | 0.005 |

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo | 35.1 | 58.98 | 20.95 | 86.7 | 87.51 | 15.87 |
| tt_hi | 35.2 | 58.79 | 20.79 | 87.4 | 87.78 | 15.73 |
| ss_lo | 30.1 | 60.36 | 21.89 | 81.5 | 89.82 | 16.34 |
| ss_hi | 30.2 | 60.17 | 21.72 | 82.4 | 90.08 | 16.19 |
| ff_lo | 41.2 | 57.35 | 20.00 | 92.2 | 84.70 | 15.44 |
| ff_hi | 41.2 | 57.14 | 19.85 | 92.7 | 84.96 | 15.31 |
| sf_lo | 35.5 | 58.96 | 20.79 | 87.9 | 87.46 | 15.63 |
| sf_hi | 35.5 | 58.76 | 20.63 | 88.6 | 87.71 | 15.49 |
| fs_lo | 34.7 | 59.00 | 21.12 | 85.3 | 87.56 | 16.12 |
| fs_hi | 34.8 | 58.81 | 20.95 | 86.0 | 87.84 | 15.98 |

At the crossings:

| Corner | DM crossover (MHz) | DM margin (°) | DM gain margin (dB) | CM crossover (MHz) | CM margin (°) | CM gain margin (dB) |
|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 35.2 | 58.97 | 20.53 | 86.4 | 84.91 | 15.56 |
| tt_lo_resbcs_capwcs | 35.3 | 58.81 | 21.37 | 86.6 | 89.89 | 16.20 |
| ss_lo_cold | 31.5 | 60.53 | 21.25 | 82.8 | 90.77 | 15.69 |
| ff_lo_hot | 35.0 | 57.03 | 21.56 | 74.9 | 83.56 | 17.11 |
| ss_lo_hot | 26.1 | 59.81 | 23.18 | 69.7 | 89.07 | 17.71 |
| ff_hi_cold | 42.9 | 57.24 | 19.22 | 94.2 | 85.81 | 14.67 |
| ff_hi_hot | 35.2 | 56.91 | 21.38 | 75.7 | 83.89 | 16.96 |

### NW.b1

The layout for the S wells had two wells on different nets, SP's and SN's, which MT's channel
joins, so signoff's NW.b1 passed a 1.0 µm gap planted between them and a 'tool:' row stood on
signoff/pending. That case no longer exists. The nearest case on this floor is MT's well at SC
beside a well at VDD. tests/cases/nw_b1_probe/gmcore_sc_gap.py draws it on a copy of the
project, 1.0 µm apart, and `signoff run signoff/gmcell.toml --only drc -v` in signoff 1.6c
failed NW.b1 there, with its marker in the planted gap (the probe's README has the lines). No
MOS channel joins SC and VDD, so the kit's deck keeps the two wells on different nets. The
'tool:' row is dropped. The deck's fault that tests/cases/nw_b1_probe shows stays, and the
floor plan's own well check keeps its tests
(`tests/test_layout.py::test_the_planted_gap_at_the_sc_well_is_found`,
`test_wells_just_under_the_spacing_are_found`).
