# gmcell: the whole transconductor on its schematic

gmcell is gmcore with everything the core took from the bench until now: a reference on rppd
with its start-up circuit, bias replicas that make every gate voltage of the core from the
reference's two currents, the inverting translator from VTUNE to MT's gate, and the common-mode
feedback that drives M1's gate. Only the bench drives VDD, VSS, VCM, VTUNE and the inputs. The
cell has no layout yet, so every figure here is on the schematic, cells/gmcell.spice, which
`obelta netlist gmcell` writes from designs/gmcell/sizing.toml. Every figure names the command
and the commit that made it. Unless a section says otherwise, that is commit 1869a85.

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

Each replica is scaled from the device it copies to the reference's current, at the same L
where the kit's least width allows and at a longer L where it does not (M8 and M9). As scaled,
the replicas gave IB1 16% over, IB2 9% under and M5 2% under their values at tt and 3.3 V,
because the mirrors and the replicas sit at other drain voltages than the devices they copy.
hand.py trims M7's and M5's replicas in W and M8's in L by those factors, and
tests/test_gmcell_cell.py::test_core_currents_at_tt_and_3v3_are_the_sizing_s holds M5, M7, M8
and MA1 within 2% of 17, 4, 5.5 and 13 µA per half.

The cascode gates come from replicas stacked on a device in triode: M6's replica MB17 sits on
MB18 (0.3/12 µm), whose gate is VBC too, so that M7's drain lands near 0.3 V, and M9's
replica MB22 hangs from MB23 (0.3/45 µm) so that M8 gets about 1 V. Both stacks take the
second core's current, whose fall with heat keeps M7's drain from rising at 125 °C, where M6
has the least room. With the constant-gm current in the stacks, M7's drain rose with heat in
our trials and M6 left saturation at ff and 125 °C.

The start-up is a chain of four long pMOS (0.3/50 µm, gates at VSS) that pulls DET up while
either core is off. DET then turns on MB12, which pulls the constant-gm core's pMOS gate
down into MB1, and MB13, which lifts MB6's gate. Once both cores run, MB10 and MB11 in series
pull DET down, and the chain's current is all that is left (hand.py counts 0.15 µA). An
earlier version pulled the second core's pMOS gate to VSS instead of lifting MB6's gate,
which held that core off and the first one far above its current.

## Translator

MB27 turns VTUNE into a current through RT (2.4 MΩ rhigh), which MB28, MB29, MB30 and MB31
mirror into VTG. There it and a small constant-gm current (MB32) flow from SC through RG
(1.9 MΩ rhigh) and MB33, a replica of MT with its bulk at its source. So MT's gate sits
VSG(MB33) plus I RG below SC. It falls as VTUNE rises, and because MB33 is an MT in its own
well at the same L, the offset follows MT's threshold over the corners. MB33 is four units of
8/2 µm, wide enough to sit just above threshold at the low end. RG sets the gain. The current
drawn from SC, about 0.6 µA at VTUNE 2.0 V by hand.py's estimate, comes out of both S nodes
alike and the CMFB takes it out of M1, so it only moves IB3 by a fraction of a µA.

## CMFB

RS1 and RS2 sense the output common mode straight across the outputs. MC1 and MC2, an nMOS
pair, compare it with VCM, and MC3 and MC4, a pMOS mirror, copy MC1's side into VCMFB, the
gates of M1 in both halves. The tail MC5 is an nMOS copy of the constant-gm core's MB1 and
carries 0.5 µA. A rise of the outputs raises VCMFB, so M1 sinks more. The pair's tail sits
about 0.47 V above VSS, so the CMFB works from about 1.5 V of supply, well before the core
(section Start-up through the low supply). MC6 and MC7 pull each output up by about 50 nA from
VDD with M5's bias, which M1 takes back under the CMFB's control, so that the CMFB holds the
outputs even while the core is off.

The loop has two high-impedance nodes, the output common mode and VCMFB, so it is compensated
like a two-stage amplifier. CC1 and CC2 (8 µm of cmim each) from the outputs to VCMFB split
the poles, and CS1 and CS2 (8 µm) across the sense resistors keep the sense midpoint from
making a pole with MC1's gate. We chose the values with a loop probe outside the project's
benches. Its figures are not recorded here, because the cmloop bench of the next step
measures the loop at the ten corners. In that probe the loop without CC and CS had a negative
margin.

RS1 and RS2 are 6.7 MΩ each, 2,065 µm of rhigh 0.5 µm wide in eight segments, so the pair
across the outputs stays at 10 MΩ at bcs, where rhigh is 25% low. That is what the rout
stretch row needs. Followers that buffer the outputs would let the sense resistors shrink
to a few hundred kΩ, but three followers draw about 1 µA, which the overheads cannot spare.
The price is about 3,550 µm² for the two resistors at the 0.86 µm pitch that the area study
drew. CS and CC add about 75 fF across the outputs.

## Supply

`python3 designs/gmcell/hand.py` prints the budget at tt and 3.3 V. The core draws
2 (IB1 + IB3 + IB2) = 45 µA and the overheads 4.83 µA: the boosters 0.91, the two reference
cores 1.01, the replicas of M5 to M9 1.51, the CMFB with its pull-ups 0.60, the translator 0.63
at VTUNE 1.4 V and the start-up 0.15. All in that is 49.83 µA against the 50 µA target. The translator's
third branch draws from SC, inside the core's current. The dc bench's worst supply current
over the control range, at VTUNE 2.0 V where the translator draws most, is 48.76 µA at tt_lo and
51.57 µA at tt_hi, and a test holds that reading to the sum of the branch currents at the
operating point (tests/test_gmcell_cell.py::test_supply_current_is_the_sum_of_the_branches).

## Results at the ten corners

`obelta bench gmcell dc` and `obelta bench gmcell cm` (make dc, make cm) at commit 1869a85.
Every run tuned to 50 µS without a clamp. VTG is MT's gate, the translator's output, at the two
ends of the control range. The offset read between -4.4e-08 and +7.7e-08 mV, which is that of
a cell whose halves match exactly; its spread comes from the mismatch samples below.

| Corner | VTUNE at 50 µS (V) | gm_tuned (µS) | gm_low (µS) | gm_high (µS) | Least slope (µS/V) | idd, worst (µA) | VTG at 0.8 V (V) | VTG at 2.0 V (V) | Linear range (mV) | vocm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_lo | 1.248 | 50.00 | 25.59 | 88.74 | 46.6 | 48.76 | 1.187 | 0.433 | 255 | 0.84 |
| tt_hi | 1.243 | 50.00 | 25.82 | 89.01 | 46.6 | 51.57 | 1.186 | 0.432 | 270 | 0.86 |
| ss_lo | 1.354 | 50.00 | 21.71 | 81.50 | 44.4 | 44.75 | 1.214 | 0.463 | 239 | 0.84 |
| ss_hi | 1.349 | 50.00 | 21.90 | 81.76 | 44.6 | 47.26 | 1.213 | 0.462 | 253 | 0.86 |
| ff_lo | 1.141 | 50.00 | 30.29 | 96.49 | 48.3 | 53.82 | 1.159 | 0.404 | 274 | 0.84 |
| ff_hi | 1.136 | 50.00 | 30.54 | 96.78 | 48.3 | 57.01 | 1.159 | 0.403 | 290 | 0.87 |
| sf_lo | 1.263 | 50.00 | 24.65 | 88.81 | 48.0 | 49.44 | 1.200 | 0.449 | 260 | 0.84 |
| sf_hi | 1.258 | 50.00 | 24.87 | 89.09 | 48.0 | 52.27 | 1.199 | 0.448 | 276 | 0.86 |
| fs_lo | 1.233 | 50.00 | 26.59 | 88.56 | 45.1 | 48.07 | 1.172 | 0.417 | 249 | 0.84 |
| fs_hi | 1.228 | 50.00 | 26.82 | 88.83 | 45.1 | 50.86 | 1.172 | 0.416 | 264 | 0.87 |

Every binding row that these benches feed holds at every corner. gm_low is at most 30.54 µS
(ff_hi) against 35, gm_high at least 81.50 µS (ss_lo) against 65, the least slope 44.4 µS/V
against 1, and the worst supply current 57.01 µA at ff_hi against 60. The tuning slope is the
least over any 0.1 V of the sweep, and it is positive everywhere, so Gm rises with VTUNE as
the tuning loop expects (design review finding 3). MT's gate stays between 0.40 V (ff_hi,
VTUNE 2.0 V) and 1.21 V (ss_lo, 0.8 V), at least 0.40 V from VSS and 1.76 V from VDD, while
Gm spans 21.7 to 96.8 µS, so the translator covers the range that 35 and 65 µS need with
4.5 µS and 16.5 µS to spare (review of the core change, C1). The linear range misses the
±450 mV stretch row, as the plan expected: MA1 cuts off once the current through R reaches IB3.

`obelta bench gmcell startup` (make startup) at commit 1869a85, VTUNE at 1.4 V, inputs at VCM
and the standard load:

| Corner | startup_us | 10 µs ramp (µs) | 10 ms ramp (µs) | Operating-point current (µA) |
|---|---|---|---|---|
| tt_lo | 0 | 0 | 0 | 48.37 |
| tt_hi | 0 | 0 | 0 | 51.18 |
| ss_lo | 0.377 | 0.377 | 0 | 44.45 |
| ss_hi | 0 | 0 | 0 | 46.95 |
| ff_lo | 0 | 0 | 0 | 53.30 |
| ff_hi | 0 | 0 | 0 | 56.49 |
| sf_lo | 0.0332 | 0.0332 | 0 | 49.06 |
| sf_hi | 0 | 0 | 0 | 51.89 |
| fs_lo | 0 | 0 | 0 | 47.68 |
| fs_hi | 0 | 0 | 0 | 50.46 |

The bias is within 10% of its operating point by the time the supply reaches its final value
at every corner but ss_lo and sf_lo, where the 10 µs ramp needs another 0.38 and 0.03 µs.
Both ramps bring the cell up well within 20 µs of their end.

## Mismatch samples

`signoff run signoff/gmcell.toml` on commit 1869a85 ran the dc and cm benches 40 times at tt_lo
with the kit's mismatch libraries, on the schematic. The offset's sigma is 1.74 mV against the
4 mV limit (target 3), and the worst sample's output common-mode error is 8.93 mV against
50 mV. The same run judged every ROW/schematic item of these benches as met: gm_low, gm_high,
tuning_slope, gm_tuned, supply_current, offset, output_cm, output_cm_corners and startup, with
the figures of the tables above. output_cm_corners, under 1 mV, had first read to signoff as a
missing unit prefix, so the cm bench takes vocm_err_mv as printed. Every row stays on
signoff/pending because the cell has no layout yet. With the nMOS-pair CMFB of the start-up
repair, `signoff run` on commit a5b02b4 read an offset sigma of 1.74 mV and a worst output
common-mode error of 12.63 mV over the same 40 samples. The nMOS pair matches worse than the
pMOS pair did (A_VT 7 against 4.5 mV·µm at the same 4/2 µm), and it adds a systematic error of
4 to 7 mV.

## Crossings

The same benches at the crossings (`obelta bench gmcell dc --crossings`, `cm --crossings`) at
commit 1869a85. The crossings lie outside the specification's corners.

| Crossing | Process, VDD, temperature, res, cap | VTUNE at 50 µS (V) | gm_low (µS) | gm_high (µS) | Least slope (µS/V) | idd, worst (µA) | VTG at 0.8 V (V) | VTG at 2.0 V (V) | Linear range (mV) | vocm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | tt, 2.97 V, 27 °C, wcs, bcs | 1.276 | 24.03 | 87.20 | 46.6 | 43.75 | 1.179 | 0.425 | 229 | 0.83 |
| tt_lo_resbcs_capwcs | tt, 2.97 V, 27 °C, bcs, wcs | 1.215 | 27.46 | 90.59 | 46.7 | 55.05 | 1.197 | 0.444 | 286 | 0.86 |
| ss_lo_cold | ss, 2.97 V, -40 °C, wcs | 1.229 | 21.37 | 98.29 | 54.7 | 39.97 | 1.218 | 0.472 | 226 | 0.75 |
| ff_lo_hot | ff, 2.97 V, 125 °C, bcs | 1.320 | 29.02 | 76.34 | 36.2 | 61.70 | 1.156 | 0.397 | 288 | 1.08 |
| ss_lo_hot | ss, 2.97 V, 125 °C, wcs | 1.583 | 21.85 | 64.50 | 31.4 | 51.14 | 1.207 | 0.452 | 251 | 1.04 |
| ff_hi_cold | ff, 3.63 V, -40 °C, bcs | 1.037 | 31.86 | 116.76 | 58.9 | 51.31 | 1.158 | 0.410 | 276 | 0.75 |
| ff_hi_hot | ff, 3.63 V, 125 °C, bcs | 1.315 | 29.19 | 76.55 | 36.2 | 64.77 | 1.156 | 0.396 | 304 | 1.11 |

Two crossings miss a row that holds at every corner. At ff and 125 °C the cell draws 61.70 µA
(2.97 V) and 64.77 µA (3.63 V) at VTUNE 2.0 V, against the 60 µA of the supply row, because
the constant-gm current of IB1 and IB2 rises with T. At ss, 2.97 V and 125 °C Gm reaches only
64.50 µS at 2.0 V. These stay on signoff/pending under the crossings study. The hot ff
crossings are also where M7 has the least room, 5 mV under gmcore's bench bias (gmcore
report, section The bias laws). The gm cell's benches do not print saturation margins yet.
The cm bench's figure stays within 1.11 mV.

On commit 1869a85, `obelta bench gmcell startup --crossings` brought the bias up within 0.75 µs
(ss, 2.97 V, 125 °C) at five crossings, and at tt with res bcs and cap wcs and at ss, 2.97 V,
-40 °C the 10 ms ramp stopped on a time step of 1e-18 s at OUTP as the supply passed about
2.04 V. Section Start-up through the low supply has the cause, the mend and the figures of
today's cell at every crossing.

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
| The core's currents against the sizing | tests/test_gmcell_cell.py::test_core_currents_at_tt_and_3v3_are_the_sizing_s | M5, M7, M8 and MA1 within 2% at tt and 3.3 V |
| idd_ua against the sum of the branch currents | tests/test_gmcell_cell.py::test_supply_current_is_the_sum_of_the_branches | Within 0.5% |
| The tuning step's clamp through VTUNE (finding 5) | tests/test_gmcell_benches.py::test_no_crossing_clamps_at_the_nearer_end_and_runs | On the stand-in: VTUNE clamps to the nearer end, gm_tuned_us is printed and the analysis runs |
| The pMOS-pair CMFB put back on a copy | tests/test_gmcell_cell.py::test_old_cmfb_leaves_the_output_common_mode_adrift_below_2_v | At tt_lo the tail comes alive at 2.12 V, a kick at 1.6 V leaves the outputs 36 mV off, and kicks return only from 2.0 V |
| The mended cell on the same bench | tests/test_gmcell_cell.py::test_mended_cell_holds_one_state_from_1v6 | The tail alive from 1.33 V, no hysteresis, every kick returns from 1.6 V |
| The supply bench's reading | tests/test_measure_supply.py | Sweeps with and without hysteresis in both orders, each band just either side, the worst kick in both orders, missing and garbled records |
| The startup bench's five records | tests/test_measure.py | Each ramp and the brown-out just either side of 20 µs, the output common mode just either side of 50 mV and its worst in both orders, a ramp that does not start discharged and a brown-out that does not dip |

## Start-up through the low supply

Below about 2 V of supply the cell cannot work. The inputs sit at VCM (1.2 V), and MA needs
some 0.85 V of source-gate voltage and M5 its own drop above that, so the core comes alive only
near 2.0 V. What matters is that every supply a ramp passes has one state of the cell, so that
it comes up the same way every time. The cell that landed first did not have that.

### What we found

The supply bench (`obelta bench gmcell supply`, make supply) sweeps VDD at DC up from 0 V to the
corner's supply and back down, each point from the one before. For each direction it prints
the least supply from which the reference's current (MB1), the CMFB's tail current (MC5) and
VCMFB stay within 10% of their values at the top, and the output common mode within 50 mV of
VCM. It then holds the supply at 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.4 and 2.6 V and at the
corner's value, kicks each output with 1 µA for 20 ns from the operating point, and prints how
far the output common mode ends from where it was, 10 µs later, and the least held supply from
which every kick returns within 5 mV. The kick comes 10 µs after the operating point, because
at some held supplies below the core's turn-on the operating point that ngspice finds is not
yet where the cell settles. The bench runs under obelta alone.

On the cell with the pMOS-pair CMFB (a copy with tests/cases/gmcell/old_cmfb.spice at tt_lo,
tests/test_gmcell_cell.py::test_old_cmfb_leaves_the_output_common_mode_adrift_below_2_v) the
reference comes alive at 1.33 V, but the CMFB's tail only at 2.12 V. The pair's sources sit near
VCM plus a pMOS VSG, so MC5 has no room until the supply is well above 2 V. Below that nothing
drives VCMFB or the outputs, and a kick at 1.6 V leaves the output common mode 36 mV from where
it was (commit a5b02b4). Kicks return only from 2.0 V up. The sweeps show no hysteresis in any
of the four signals, so the states below 2 V are those of undriven nodes, which a transient
leaves wherever the last disturbance put them. A ramp then reaches the core's turn-on from a different place
every time.

The stops of the ramps happen just there. In probes that recorded the core's nodes, XP rises and
YP falls within a microsecond as the supply passes about 2.0 V, MA1 hands M5's current to the
outputs while M1 is still nearly off, and the output common mode jumps by some 250 mV and rings
back within about 3 µs. On the fast ramps the same swing follows the reference's start-up kick,
while the replicas of NG overshoot for a few microseconds. The simulator stopped in these swings
with a time step of 1e-19 s at OUTP. Diagnostic copies, not the cell, ran through such stops with
6.7 MΩ ideal resistors in place of the rhigh chains of RS1 and RS2, or with each chain drawn as
one folded instance, so the chains' joints, which carry only femtofarads, take part in it.

### The mend

| Attempt | Change | Result |
|---|---|---|
| 1 | The CMFB's pair becomes nMOS (MC1, MC2, 4/2 µm) on a tail that copies the constant-gm core's MB1 (MC5, 10.98/2 µm, 0.5 µA), with a pMOS mirror (MC3, MC4, 2/8 µm). The pair's tail sits about 0.47 V above VSS, so the CMFB works from about 1.5 V | The tail comes alive at 1.25 to 1.75 V over the corners, with no hysteresis. The dc rows are unchanged. With the deck's old tolerances three crossings still stopped, and kicks below 2 V at tt_lo left the outputs anywhere from 0.27 to 1.01 V, because the CMFB can only turn M1 off and nothing pulls the outputs up while the core is off |
| 2 | MC6 and MC7 (0.3/10 µm, gate at VBP) pull each output up by about 50 nA, which the CMFB takes back in M1 | At tt_lo the outputs end at 1.17 V at every held supply from 1.6 to 1.9 V. With the kit's default tolerances the ramps stopped at five of the ten corners, and with gear integration at four corners and four crossings, always as the core comes alive or the reference's kick ends |
| 3 | The startup deck integrates with gear at reltol 1e-4 | Every ramp and the brown-out run to their end at the ten corners and six crossings. At ss, 2.97 V, -40 °C the 1 ms ramp stops at 0.688 ms (about 2.04 V), and on the copy with the input devices' bulk at VDD (below) so does the 1 ms ramp at ff, 3.63 V, -40 °C |
| 4 | RS1 and RS2 each drawn as one rhigh instance folded by the kit's bends (b = 7), with reltol 1e-5 | Every ramp and the brown-out run to their end everywhere, on the cell and on the copy. But with the core off at 1.7 to 1.9 V at ss, a kick now leaves the output common mode ringing by some 40 mV after 10 µs, where the chains let it settle. We kept the chains |
| 5 | The chains as before, and gear at reltol 1e-5 with the kit's absolute tolerances | Every ramp and the brown-out run to their end at the ten corners and the seven crossings, on the cell and on the copy |

The pull-ups cost 0.1 µA, and the supply current at ff_hi rose from 57.01 to 57.12 µA. The nMOS
pair and the pMOS mirror sit at unequal drain voltages (MC1's at VDD less a pMOS VSG, MC2's at
VCMFB), so the cm bench's output common-mode error grew from under 0.9 mV to 3.9 to 7.2 mV, still
far under the 50 mV limit.

The deck keeps gear and reltol 1e-5 with the kit's absolute tolerances. To show that the figures
do not hang on the tolerance, we ran ss_lo, where the bias settles last, with reltol 1e-6.
startup_us read 0.418 µs against 0.417 µs with reltol 1e-5, every other ramp and the brown-out
read 0 in both, and the output common mode 4.075 mV in both.

### Results

`obelta bench gmcell supply` at commit a5b02b4 (make supply). Supplies are those of the up sweep.
Every corner's down sweep came alive at the same supplies to the step.

| Corner | Reference (V) | CMFB tail (V) | VCMFB (V) | Output CM within 50 mV (V) | Hysteresis (mV) | Kicks return from (V) | Largest kick drift (mV) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.33 | 1.33 | 2.03 | 1.35 | 0 | 1.6 | 0.000 |
| tt_hi | 1.72 | 1.74 | 2.04 | 1.35 | 0 | 1.6 | 0.000 |
| ss_lo | 1.43 | 1.43 | 2.07 | 1.37 | 0 | 1.6 | 0.000 |
| ss_hi | 1.72 | 1.71 | 2.08 | 1.37 | 0 | 1.6 | 0.000 |
| ff_lo | 1.22 | 1.28 | 1.99 | 1.91 | 0 | 1.6 | 0.000 |
| ff_hi | 1.73 | 1.84 | 2.00 | 1.91 | 0 | 1.6 | 0.000 |
| sf_lo | 1.33 | 1.33 | 2.00 | 1.29 | 0 | 1.6 | 0.000 |
| sf_hi | 1.73 | 1.72 | 2.01 | 1.29 | 0 | 1.6 | 0.000 |
| fs_lo | 1.32 | 1.32 | 2.06 | 1.98 | 0 | 1.6 | 0.000 |
| fs_hi | 1.72 | 1.78 | 2.07 | 1.98 | 0 | 1.6 | 0.000 |

Every kick returns within 5 mV from 1.6 V up, so the cell has one state at every held supply.
The output common mode is within 50 mV of VCM from 1.29 to 1.37 V at tt, ss and sf, where the
pull-ups outweigh M1's leakage at the CMFB's floor. At ff and fs M1 leaks more than 50 nA there,
and the outputs sit low until the core comes alive near 2 V, which is still one state, as the
kicks show. The two sweeps differ in the output common mode only at sf between 0.53 and 0.78 V,
where nothing is alive yet, by up to 614 mV, and elsewhere by 5.5 mV at most.

`obelta bench gmcell startup` and `obelta bench gmcell startup --crossings` at commit 0a9d749
(make startup). Each figure is the time after the supply's last arrival at its final value until
the supply current stays within 10% of the operating point's, and 0 means it already was. The
brown-out falls from the final supply to 1.6 V over 10 µs, stays there 20 µs and rises again over
10 µs, from the live operating point.

| Condition | 10 µs (µs) | 100 µs (µs) | 1 ms (µs) | 10 ms (µs) | Brown-out (µs) | Output CM at the end (mV) | Operating-point current (µA) |
|---|---|---|---|---|---|---|---|
| tt_lo | 0.01 | 0.00 | 0.00 | 0.00 | 0.00 | 4.57 | 48.46 |
| tt_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.63 | 51.26 |
| ss_lo | 0.42 | 0.00 | 0.00 | 0.00 | 0.00 | 4.08 | 44.51 |
| ss_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.10 | 47.01 |
| ff_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 5.16 | 53.42 |
| ff_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.24 | 56.60 |
| sf_lo | 0.05 | 0.00 | 0.00 | 0.00 | 0.00 | 4.48 | 49.13 |
| sf_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.52 | 51.96 |
| fs_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.70 | 47.78 |
| fs_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.76 | 50.56 |
| tt_lo_reswcs_capbcs | 0.09 | 0.00 | 0.00 | 0.00 | 0.00 | 4.62 | 43.52 |
| tt_lo_resbcs_capwcs | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.51 | 54.64 |
| ss_lo_cold | 0.20 | 0.00 | 0.00 | 0.00 | 0.00 | 3.97 | 39.71 |
| ff_lo_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 5.77 | 61.30 |
| ss_lo_hot | 0.80 | 0.00 | 0.00 | 0.00 | 0.00 | 4.52 | 50.92 |
| ff_hi_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.19 | 50.89 |
| ff_hi_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.83 | 64.36 |

Every ramp and the brown-out run to their end and leave the bias within 10% of its operating
point by the time the supply arrives, or within 0.8 µs after it, and the output common mode
within 8 mV of VCM. The specification's startup row (the worse of the 10 µs and 10 ms ramps) and
our own rows startup_100us, startup_1ms, startup_10ms, startup_brownout and startup_vocm hold at
every corner. The dc and cm benches (make dc, make cm, commit 0a9d749) give the same gm_low,
gm_high, tuning slope and gm_tuned as before to the printed digit, the supply current reads
57.12 µA at ff_hi, and the cm bench's error 3.95 to 7.16 mV.

### With the bulk of the input devices at VDD

The next issue moves the bulk of MA, MA1, MAP and MA1P to VDD. A copy with that change, the
dummies of those rows at VDD and RG 1.4 times as long (tests/copies.py, with_bulk_at_vdd) ran the
same startup bench at commit 0a9d749:

| Condition | 10 µs (µs) | 100 µs (µs) | 1 ms (µs) | 10 ms (µs) | Brown-out (µs) | Output CM at the end (mV) | Operating-point current (µA) |
|---|---|---|---|---|---|---|---|
| tt_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.58 | 48.40 |
| tt_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.63 | 51.21 |
| ss_lo | 0.42 | 0.00 | 0.00 | 0.00 | 0.00 | 4.08 | 44.46 |
| ss_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.10 | 46.96 |
| ff_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 5.16 | 53.36 |
| ff_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.24 | 56.54 |
| sf_lo | 0.05 | 0.00 | 0.00 | 0.00 | 0.00 | 4.48 | 49.08 |
| sf_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.53 | 51.91 |
| fs_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.70 | 47.72 |
| fs_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.76 | 50.50 |
| tt_lo_reswcs_capbcs | 0.09 | 0.00 | 0.00 | 0.00 | 0.00 | 4.63 | 43.47 |
| tt_lo_resbcs_capwcs | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.51 | 54.58 |
| ss_lo_cold | 0.19 | 0.00 | 0.00 | 0.00 | 0.00 | 3.97 | 39.66 |
| ff_lo_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 5.78 | 61.24 |
| ss_lo_hot | 0.80 | 0.00 | 0.00 | 0.00 | 0.00 | 4.53 | 50.86 |
| ff_hi_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.19 | 50.84 |
| ff_hi_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.83 | 64.30 |

Every ramp and the brown-out run to their end there too.

## What the benches do to converge

The operating point of the whole cell is hard for ngspice. The dc, cm and startup decks give
a guess at the reference and bias nodes (benches/gmcell/guess.inc.j2), and the dc and cm
decks set rshunt to 1 TΩ, as gmcore's benches do, which hides a floating node of the deck
from ngspice (miss:ngspice:floating_rshunt). The transfer sweeps start at vid = 0 and run
outward, because their first point at the far end failed in mismatch samples. The startup deck
integrates with gear and a relative tolerance of 1e-5 (section Start-up through the low supply).
The supply deck sets rshunt to 10 GΩ, because its up sweep starts with every supply near 0 V,
where every node floats on leakage and the sweep stopped with 1 TΩ. It takes no guess at the
reference, because the guess suits only the final supply.

## Not done here

- The cmloop, ring, ac and loop benches on the whole cell, and so cm_phase_margin, the ring and
  cm_gain on the cell, come with the next step.
- The step, noise and thd benches come after it.
- No layout of the cell is drawn, so every row is judged on the schematic (ROW/schematic) and
  stays on signoff/pending until the extraction exists.
- The rppd resistor of the second reference core is 4.7 mm long, about 4,000 µm² at the
  0.86 µm pitch. A leg in rhigh would take about 600 µm², but rhigh's ±25% spread would move
  IB3 and the supply current at ff with it.
