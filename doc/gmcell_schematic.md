# gmcell: the whole transconductor on its schematic

gmcell is gmcore with everything the core took from the bench until now: a reference on rppd
with its start-up circuit, bias replicas that make every gate voltage of the core from the
reference's two currents, the inverting translator from VTUNE to MT's gate, and the common-mode
feedback that drives M1's gate. Only the bench drives VDD, VSS, VCM, VTUNE and the inputs. The
cell has no layout yet, so every figure here is on the schematic, cells/gmcell.spice, which
`obelta netlist gmcell` writes from designs/gmcell/sizing.toml. Every figure names the command
and the commit that made it. Unless a section says otherwise, that is commit 6a55a9c.

## Ports

| Port | Function |
|---|---|
| VDD, VSS | Supply and substrate |
| INP, INN | Inputs, VCM ± vid/2 |
| OUTP, OUTN | Outputs, drains of MA1 and M2 |
| VCM | Output common-mode reference, 1.2 V, gates only |
| VTUNE | Gm control, 0.8 to 2.0 V, Gm rises with VTUNE |

## Reference

The reference has two cores, each a loop of a pMOS mirror over two nMOS devices and an rppd
resistor 0.5 µm wide:

- The constant-gm core runs MB1 and the four units of MB2 in weak inversion, with RB (200 kΩ)
  in MB2's source. Its current is n VT ln 4 / RB, 0.228 µA at tt and 27 °C by hand.py, and it
  rises with T. A device biased from it holds its gm over temperature, which is what the local
  loops need (review of the S node, S3).
- The second core holds MB5's VGS across RC (2.4 MΩ), 0.276 µA at tt, and falls with T.
  MB6 closes its loop from MB5's drain to RC, and CR (10 µm of cmim) from MB5's drain to VSS
  keeps it still. Without CR the core oscillated in our trial transients at constant supply.

IB1 and IB2 (M7 and M6, M8 and M9) take the constant-gm current. IB3 takes a mix with a
temperature coefficient near zero, 37% constant-gm and 63% VGS over R at 27 °C, the share at
which the two cores' changes from -40 to 125 °C cancel in our trial runs of the reference
alone (review of the core change, C5). M5 carries
IB1 + IB3, so its replica MB26 is fed by two nMOS sinks: MB24 from the constant-gm core for
IB1 and that part of IB3, and MB25 from the second core for the rest. IB3 itself is what the
CMFB leaves in M1, which is M5's current less IB1.

The cascode gates come from replicas stacked on a device in triode: M6's replica MB17 sits on
MB18 (0.3/12 µm), whose gate is VBC too, so that M7's drain lands near 0.3 V, and M9's
replica MB22 hangs from MB23 (0.3/45 µm) so that M8 gets about 1 V. Both stacks take the
second core's current, whose fall with heat keeps M7's drain from rising at 125 °C, where M6
has the least room. With the constant-gm current in the stacks, M7's drain rose with heat in
our trials and M6 left saturation at ff and 125 °C.

The start-up is a chain of four long pMOS (0.3/50 µm, gates at VSS) that pulls DET up while
either core is off. DET then turns on MB12, which pulls the constant-gm core's pMOS gate
down into MB1, and MB13, which lifts MB6's gate. Once both cores run, MB10 and MB11 in series
pull DET down, and the chain's current is all that is left (hand.py counts 0.15 µA). An earlier version pulled the second core's pMOS
gate to VSS instead of lifting MB6's gate, which held that core off and the first one far
above its current.

## Translator

MB27 turns VTUNE into a current through RT (2.4 MΩ rhigh), which MB28, MB29, MB30 and MB31
mirror into VTG. There it and a small constant-gm current (MB32) flow from SC through RG
(1.9 MΩ rhigh) and MB33, a replica of MT with its bulk at its source. So MT's gate sits
VSG(MB33) plus I RG below SC. It falls as VTUNE rises, and because MB33 is an MT in its own
well at the same L, the offset follows MT's threshold over the corners. MB33 is four units of
8/2 µm, wide enough to sit just above threshold at the low end. RG sets the gain. The current
drawn from SC, 0.05 to 0.55 µA, comes out of both S nodes alike and the CMFB takes it out of
M1, so it only moves IB3 by a fraction of a µA.

## CMFB

RS1 and RS2 sense the output common mode straight across the outputs. MC1 and MC2, a pMOS
pair in a well at their tail, compare it with VCM, and MC3 and MC4 mirror MC1's side into
VCMFB, the gates of M1 in both halves. MC5 is a copy of M5's replica and carries 0.5 µA. A
rise of the outputs raises VCMFB, so M1 sinks more.

The loop has two high-impedance nodes, the output common mode and VCMFB, so it is compensated
like a two-stage amplifier. CC1 and CC2 (8 µm of cmim each) from the outputs to VCMFB split
the poles, and CS1 and CS2 (8 µm) across the sense resistors keep the sense midpoint from
making a pole with MC1's gate. We chose the values with a loop probe outside the project's
benches. Its figures are not recorded here, because the cmloop bench of the next step
measures the loop at the ten corners. The plain loop without CC and CS had a negative margin.

RS1 and RS2 are 6.7 MΩ each, 2,065 µm of rhigh 0.5 µm wide in eight segments, so the pair
across the outputs stays at 10 MΩ at bcs, where rhigh is 25% low. That is what the rout
stretch row needs. Followers that buffer the outputs would let the sense resistors shrink
to a few hundred kΩ, but three followers draw about 1 µA, which the overheads cannot spare.
The price is about 3,550 µm² for the two resistors at the 0.86 µm pitch that the area study
drew. CS and CC add about 75 fF across the outputs.

## Supply

`python3 designs/gmcell/hand.py` prints the budget at tt and 3.3 V. The core draws
2 (IB1 + IB3 + IB2) = 45 µA and the overheads 4.73 µA: the boosters 0.91, the two reference
cores 1.01, the replicas of M5 to M9 1.51, the CMFB 0.50, the translator 0.63 at VTUNE 1.4 V
and the start-up 0.15. All in that is 49.73 µA against the 50 µA target. The translator's
third branch draws from SC, inside the core's current. The dc bench's worst supply current
over the control range, at VTUNE 2.0 V, is in the table below, with a test that holds it to
the sum of the branch currents at the operating point
(tests/test_gmcell_cell.py::test_supply_current_is_the_sum_of_the_branches).

## Results at the ten corners

`obelta bench gmcell dc` and `obelta bench gmcell cm` (make dc, make cm) at commit 6a55a9c.
Every run tuned to 50 µS without a clamp.

| Corner | VTUNE at 50 µS (V) | gm_tuned (µS) | gm_low (µS) | gm_high (µS) | Least slope (µS/V) | idd, worst (µA) | Offset (mV) | Linear range (mV) | vocm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_lo | 1.247 | 50.00 | 25.60 | 88.82 | 46.7 | 47.14 | -3.8e-08 | 235 | 0.80 |
| tt_hi | 1.242 | 50.00 | 25.83 | 89.09 | 46.7 | 49.84 | 4.5e-08 | 249 | 0.82 |
| ss_lo | 1.353 | 50.00 | 21.72 | 81.57 | 44.4 | 43.28 | -4.3e-08 | 222 | 0.81 |
| ss_hi | 1.348 | 50.00 | 21.91 | 81.83 | 44.7 | 45.69 | 4.6e-09 | 234 | 0.83 |
| ff_lo | 1.140 | 50.00 | 30.31 | 96.58 | 48.4 | 52.01 | 1.4e-10 | 252 | 0.81 |
| ff_hi | 1.136 | 50.00 | 30.56 | 96.87 | 48.4 | 55.08 | 1.1e-08 | 268 | 0.83 |
| sf_lo | 1.262 | 50.00 | 24.66 | 88.88 | 48.1 | 47.80 | -6.3e-08 | 241 | 0.80 |
| sf_hi | 1.257 | 50.00 | 24.88 | 89.17 | 48.1 | 50.53 | 8.4e-09 | 255 | 0.82 |
| fs_lo | 1.232 | 50.00 | 26.61 | 88.64 | 45.2 | 46.46 | -2.9e-08 | 229 | 0.81 |
| fs_hi | 1.227 | 50.00 | 26.83 | 88.92 | 45.2 | 49.14 | -3.9e-09 | 243 | 0.83 |

Every binding row that these benches feed holds at every corner. gm_low is at most 30.56 µS
(ff_hi) against 35, gm_high at least 81.57 µS (ss_lo) against 65, the least slope 44.4 µS/V
against 1, and the worst supply current 55.08 µA at ff_hi against 60. The tuning slope is
the least over any 0.1 V of the sweep, and it is positive everywhere, so Gm rises with VTUNE
as the tuning loop expects (design review finding 3). The offset is that of a cell whose
halves match exactly; its spread comes from the mismatch samples of `signoff run`. The linear
range misses the ±450 mV stretch row, as the plan expected: MA1 cuts off once the current
through R reaches IB3.

`obelta bench gmcell startup` (make startup) at commit 6a55a9c, VTUNE at 1.4 V, inputs at VCM
and the standard load:

| Corner | startup_us | 10 µs ramp (µs) | 10 ms ramp (µs) | Operating-point current (µA) |
|---|---|---|---|---|
| tt_lo | 0 | 0 | 0 | 46.75 |
| tt_hi | 0 | 0 | 0 | 49.45 |
| ss_lo | 0.333 | 0.333 | 0 | 42.97 |
| ss_hi | 0 | 0 | 0 | 45.38 |
| ff_lo | 0 | 0 | 0 | 51.50 |
| ff_hi | 0 | 0 | 0 | 54.56 |
| sf_lo | 0 | 0 | 0 | 47.42 |
| sf_hi | 0 | 0 | 0 | 50.14 |
| fs_lo | 0 | 0 | 0 | 46.08 |
| fs_hi | 0 | 0 | 0 | 48.75 |

The bias is within 10% of its operating point by the time the supply reaches its final value
at every corner but ss_lo, where the 10 µs ramp needs another 0.33 µs. Both ramps bring the
cell up within 20 µs of their end with a wide margin.

## Mismatch samples

`signoff run signoff/gmcell.toml` at commit 6a55a9c ran the dc and cm benches 40 times at tt_lo
with the kit's mismatch libraries, on the schematic. The offset's sigma is 1.74 mV against the
4 mV limit (target 3), and the worst sample's output common-mode error is 8.90 mV against
50 mV. The same run judged every ROW/schematic item of these benches as met: gm_low, gm_high,
tuning_slope, gm_tuned, supply_current, offset, output_cm and startup. output_cm_corners,
0.83 mV at most, read as a missing unit prefix to signoff until the cm bench was given
as_printed for vocm_err_mv. Every row stays on signoff/pending because the cell has no layout
yet.

## Crossings

The same benches at the crossings (`obelta bench gmcell dc --crossings`, `cm --crossings`).
The two hot ff crossings are outside the specification's corners, which are all at 27 °C.

| Crossing | Process, VDD, temperature, res, cap | VTUNE at 50 µS (V) | gm_low (µS) | gm_high (µS) | Least slope (µS/V) | idd, worst (µA) | Linear range (mV) | vocm_err (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | tt, 2.97 V, 27 °C, wcs, bcs | 1.275 | 24.05 | 87.28 | 46.7 | 42.29 | 211 | 0.79 |
| tt_lo_resbcs_capwcs | tt, 2.97 V, 27 °C, bcs, wcs | 1.214 | 27.47 | 90.67 | 46.7 | 53.23 | 264 | 0.82 |
| ss_lo_cold | ss, 2.97 V, -40 °C, wcs | 1.228 | 21.38 | 98.37 | 54.8 | 38.75 | 211 | 0.72 |
| ff_lo_hot | ff, 2.97 V, 125 °C, bcs | 1.319 | 29.03 | 76.40 | 36.3 | 59.50 | 263 | 1.03 |
| ss_lo_hot | ss, 2.97 V, 125 °C, wcs | 1.582 | 21.86 | 64.55 | 31.5 | 49.32 | 230 | 0.99 |
| ff_hi_cold | ff, 3.63 V, -40 °C, bcs | 1.037 | 31.88 | 116.88 | 59.1 | 49.68 | 256 | 0.72 |
| ff_hi_hot | ff, 3.63 V, 125 °C, bcs | 1.315 | 29.21 | 76.62 | 36.3 | 62.45 | 278 | 1.06 |

Two crossings miss a row that holds at every corner. At ff, 3.63 V and 125 °C the cell draws
62.45 µA at VTUNE 2.0 V, against the 60 µA of the supply row, because the constant-gm current
of IB1 and IB2 rises with T. At ss, 2.97 V and 125 °C Gm reaches only 64.55 µS at 2.0 V. Both
stay on signoff/pending under the crossings study. The hot ff crossings are also where M7 has
the least room, 5 mV under gmcore's bench bias (gmcore report, section The bias laws). The
gm cell's benches do not print saturation margins yet. The cm bench's figure stays within
1.06 mV.

`obelta bench gmcell startup --crossings` brings the bias up within 0.71 µs (ss, 2.97 V,
125 °C) at five crossings. At tt with res bcs and cap wcs, and at ff, 3.63 V, -40 °C, the
10 ms ramp stops on a time step of 1e-18 s at OUTP, as it did at half of the corners before
the deck got its tolerances. Both stand on signoff/pending as misses of our own.

## gmcore's benches with the new bias law

gmcore's bench bias (benches/gmcell/bias.inc.j2) now follows the cell's two laws: IB1 and IB2
in proportion to T, IB3 with the reference's near-zero coefficient, and M8 given 0.89 V in
place of 0.85 V. The gmcore report (gmcore: the two-stage core, its layout and its ac bench,
section The bias laws) has the table per crossing on the extracted netlist with the well
junctions. In short, the phase at 5 MHz now lies between -1.79° (ss, 2.97 V, 125 °C) and
+1.84° (ff, 3.63 V, -40 °C) at every crossing, against -4.74° to +2.35° with the zero-TC
bias. The ten corners read the same as before to the last printed digit. The core alone draws
56.26 µA at ff, 3.63 V and 125 °C, against 49.65 µA with the zero-TC bias.

## Cases

| Case | Test | Result |
|---|---|---|
| The startup bench on a copy without the start-up circuit | tests/test_gmcell_cell.py::test_startup_fails_without_the_start_up_circuit | The operating point still finds the live bias, but the 10 ms ramp from discharged nodes leaves it off, and startup_us reads the record's 50 µs |
| The cm bench with RS1 cut from OUTP (design review finding 2) | tests/test_gmcell_cell.py::test_cm_bench_with_rs1_cut_from_outp_reads_half_the_swing | About 87.5 mV, half the output swing |
| The offset against a 3 mV source in series with INP | tests/test_gmcell_cell.py::test_offset_moves_by_a_3_mv_source_in_series_with_inp | The reading moves by -3.00 mV |
| idd_ua against the sum of the branch currents | tests/test_gmcell_cell.py::test_supply_current_is_the_sum_of_the_branches | Within 0.5% |
| The tuning step's clamp through VTUNE (finding 5) | tests/test_gmcell_benches.py::test_no_crossing_clamps_at_the_nearer_end_and_runs | On the stand-in: VTUNE clamps to the nearer end, gm_tuned_us is printed and the analysis runs |

## What the benches do to converge

The operating point of the whole cell is hard for ngspice. The dc, cm and startup decks give
a guess at the reference and bias nodes (benches/gmcell/guess.inc.j2), and the dc and cm
decks set rshunt to 1 TΩ, as gmcore's benches do, which hides a floating node of the deck
from ngspice (miss:ngspice:floating_rshunt). The transfer sweeps start at vid = 0 and run
outward, because their first point at the far end failed in mismatch samples. The startup deck
runs with more Newton iterations per time point and absolute tolerances of 0.1 nA and 10 µV,
with which the 10 ms ramp ran to its end at every corner.

## Not done here

- The cmloop, ring, ac and loop benches on the whole cell, and so cm_phase_margin, the ring and
  cm_gain on the cell, come with the next step.
- The step, noise and thd benches come after it.
- No layout of the cell is drawn, so every row is judged on the schematic (ROW/schematic) and
  stays on signoff/pending until the extraction exists.
- The rppd resistor of the second reference core is 4.7 mm long, about 4,000 µm² at the
  0.86 µm pitch. A leg in rhigh would take about 600 µm², but rhigh's ±25% spread would move
  IB3 and the supply current at ff with it.
