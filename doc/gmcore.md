# gmcore: hand sizing, first DC check and layout

gmcore is the central cell of the transconductor (the plan's section The transconductor): both
supertransistor halves MA, MA1, MA2, M5, M6, M7 with RC and CC, the degeneration R in rppd, the
tuning device MT and the phase-lead capacitor CP between SP and SN. Its bias gates, MT's gate
and the MA2 drains are ports; the output stage, CMFB, bias and translator come with the whole
cell. Every figure below names the command and the commit that made it. The hand sizing, the
layout and its sign-off figures are at commit 2c22226; designs/gmcell, cells and obelta/layout
are unchanged from there to 07b0a7f.

## Hand sizing

`python3 designs/gmcell/hand.py` (gm/ID tables at tt_lo from `obelta.sizing.gmid`) prints:

| Item | Value |
|---|---|
| supply per half, I_A + (1 + k) I_1 | 22.25 µA |
| supply of the core | 44.50 µA |
| overheads allowed for | 2.50 µA (at most 5.0 µA) |
| supply all in, tt 3.3 V | 47.00 µA (target 47.0 µA) |
| signal modulation m | 0.583 (at most 0.6) |
| follower gain a | 0.650 |
| R between SP and SN, tt | 90.3 kΩ |
| R least for gm_low at ff with bcs rppd | 82.6 kΩ at tt |
| Gm with MT off, tt | 28.8 µS |
| MT conductance needed at ss with wcs rppd | 16.8 µS (2.38 µm wide) |
| C_XP | 489 fF |
| HD3 estimate, 1 MHz, tt | -54.0 dB |
| offset sigma estimate | 2.39 mV (target 3.2 mV) |
| input noise estimate, white | 100.6 nV/√Hz (target 60 nV/√Hz) |

The noise estimate is over the 60 nV/√Hz target of the plan's budget, though under the
120 nV/√Hz limit. It is an estimate of the hand sizing only; the noise bench, which comes with
the whole cell, is what judges the row.

## First DC check

`python3 -m pytest tests/test_gmcore_dc.py` simulates cells/gmcore.spice at tt, 3.3 V, with
ideal bias currents into diode-connected replicas (tests/cases/gmcore_dc.sp.j2) and compares
Gm with a k / R, where a is the hand sizing's own follower gain: 28.8 µS. The test passes
within its 20% band, and a copy with R halved gives twice the hand value within the same band.

The probe below runs the same bias in an .ac deck; its Gm at 100 kHz on the schematic netlist
is 32.65 µS, and tests/test_probe_core.py holds it within 2% of the DC test's figure. The
simulated follower gain is thus about 0.74 (32.65 µS × 90.3 kΩ / 4), against 0.65 from the
weak-inversion n that hand.py uses and the 0.77 that the design review of the plan notes
(section Also noted); the tuning step of the whole cell absorbs the difference.

## A first look at the phase

`python3 designs/gmcell/probe_core.py build/signoff/gmcell/netlists/gmcore.spice`, at commit
07b0a7f after `signoff run signoff/gmcell.toml --only pex` had written the extracted netlist,
runs gmcore alone at mos_tt, 3.3 V, with the ideal bias of the DC test, and prints Gm at
100 kHz and the phase of Gm at 5 MHz against its phase at 100 kHz:

| res, cap | VTG | Gm schematic | phase schematic | Gm extracted | phase extracted |
|---|---|---|---|---|---|
| typ, typ | 3.3 V (MT off) | 32.65 µS | -29.0° | 32.46 µS | -31.5° |
| wcs, wcs | 3.3 V | 29.71 µS | -24.6° | 29.56 µS | -27.5° |
| bcs, bcs | 3.3 V | 36.24 µS | -33.8° | 36.01 µS | -35.9° |
| wcs, bcs | 3.3 V | 29.71 µS | -27.4° | 29.56 µS | -29.4° |
| bcs, wcs | 3.3 V | 36.24 µS | -31.3° | 36.01 µS | -34.0° |
| typ, typ | 1.2 V | 36.32 µS | -32.3° | 36.14 µS | -34.8° |
| typ, typ | 1.0 V | 47.75 µS | -40.6° | 47.56 µS | -43.1° |
| typ, typ | 0.8 V | 60.69 µS | -47.3° | 60.48 µS | -49.9° |

This is not the excess_phase row: that needs the whole cell with its constant-gm bias, tuned
to 50 µS. But it shows that the hand sizing is far from the 2° limit. With Gm near 48 µS the
core lags about 41°, and tests/test_probe_core.py shows that CP does give a lead: the same
core without CP lags about 54° with MT off (a one-off run of the probe with the XCP lines
removed gave -53.5°, and one with CP four times as large -26.2°), so a larger CP alone does
not close the gap. The local loop is slower than the plan's budget assumes: MA1 runs at gm/ID
5 on I_1 = 3.75 µA, about 19 µS, where the budget takes g_m1 = 60 µS against C_XP near
450 fF. The ac bench and the mending of the sizing come with the Gm, phase, noise and THD
benches; the row stays on signoff/pending with this figure.

Extraction adds about 2.5° of lag at every point, from the wiring on XP, XN, SP and SN below.
In these runs the rppd corner moves the phase more than the MIM corner, because with fixed
ideal bias g_m1 does not follow rppd; the opposite pairings of the second review's case 4 fall
between the equal ones here, which says nothing yet about the real bias.

## Layout

`obelta layout gmcore` (obelta/layout) draws build/gds/gmcore.gds from the same device list as
the netlist, with the kit's SG13_dev PCells for every device: single-gate HV units with a gate
contact drawn past the Activ, rppd with `b=0`, and cmim.

- Groups, each in its own guard ring: the pMOS in an n-well with an n+ ring to VDD; the nMOS,
  the resistors and the capacitors in p+ rings to VSS. A p+ ring runs around the cell. MOS
  groups of more than one row have a tie bar between rows (LU.a and LU.b, 20 µm to a tie).
- Rows (obelta/layout/gmcore.py): MA/MAP in ABBA ABBA with end dummies; M5/M5P, M6/M6P and
  M7/M7P in ABBA with end dummies; MA1/MA2 and their primed copies over four rows, half B the
  mirror of half A, sharing one centroid; the eight R segments of halves A and B interdigitated
  between two dummies, with the RC segments in the same row; CC and CP in two rows of cmim.
- Wiring: each row has a channel below it (drains and sources, a resistor's or capacitor's
  first terminal) and one above (gates, second terminals). A net in more than one channel, or a
  port, runs on a vertical Metal3 trunk between the two columns of groups; the right column's
  tracks are Metal2, the left column's Metal4. Ports are labelled on Metal3 pins on the trunks.

`.ci/run` on a clean clone at commit 2c22226, which runs `signoff run signoff/gmcell.toml`
whole, gives drc, lvs (82 devices and 10 ports) and pex PASS and a verdict of OPEN, with
gmcore.area_um2 = 15,827 and gmcore.wiring_fF = 631.

The area is over the plan's 6,000 µm² target and the 10,000 µm² stretch row of the whole cell,
and gmcore alone is only part of that cell. What takes it: every MOS unit is a diffusion island
of its own with its own channels, and the rows of long-L units (M5, M7, MA1, MA2 at 8 µm) are
wide. Units sharing diffusion in multi-finger rows would save most of it; that belongs to the
whole-cell layout (unbuilt:gmcell:layout on signoff/pending).

Wiring capacitance per net in the extracted netlist of the same run, summed by a one-off
script (not committed) over every capacitor that touches the net, coupling counted on both
nets:

| Net | fF | Net | fF |
|---|---|---|---|
| XN | 107.0 | XP | 95.7 |
| SN | 90.3 | SP | 86.7 |
| OUTN | 49.9 | OUTP | 48.0 |
| ZN | 24.8 | ZP | 20.7 |

XP and XN carry about 20% of the hand C_XP more, which by the plan's 0.25° per 1% of C_XP is
about 5° more lag at 5 MHz before CP is trimmed on the extracted netlist. The two halves differ
by 11 fF on X and 3.6 fF on S, because their tracks run to the trunks over different lengths.
Both count against the excess-phase row, which is judged on the extracted netlist once the ac
bench exists.
