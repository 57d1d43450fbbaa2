# gmcell: the whole transconductor on its schematic

gmcell is gmcore with everything the core took from the bench until now: a reference on rppd
with its start-up circuit, bias replicas that make every gate voltage of the core from the
reference's two currents, the inverting translator from VTUNE to MT's gate, and the common-mode
feedback that drives M1's gate. Only the bench drives VDD, VSS, VCM, VTUNE and the inputs. The
cell has no layout yet, so every figure here is on the schematic, cells/gmcell.spice, which
`obelta netlist gmcell` writes from designs/gmcell/sizing.toml. Every figure names the command
and the commit that made it.

## Ports

| Port | Function |
|---|---|
| VDD, VSS | Supply and substrate |
| INP, INN | Inputs, VCM ± vid/2 |
| OUTP, OUTN | Outputs, drains of MA1 and M2 |
| VCM | Output common-mode reference, 1.2 V, gates only |
| VTUNE | Gm control, 0.8 to 2.0 V, Gm rises with VTUNE |

The standard load is 20 kΩ parallel 1 pF between OUTP and OUTN, the thesis' output stage with RL
equal to 1/Gm at 50 µS. The output common-mode and THD rows are taken into it, and Gm, its phase
at 5 MHz and the offset with the outputs shorted. Into 1 pF alone the 1 MHz input of the THD row
asks the outputs to swing about eight times as far as the input, past the output stage's range,
and THD fails.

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
(2.28 MΩ rhigh) and MB33, a replica of MT with its bulk at its source. So MT's gate sits
VSG(MB33) plus I RG below SC. It falls as VTUNE rises, and because MB33 is an MT in its own
well at the same L, the offset follows MT's threshold over the corners and temperatures. MB33
is four units of 8/2 µm, wide enough to sit just above threshold at the low end. MB27 is
2/6 µm, long so that its VGS (0.84 V at 1.4 V of VTUNE) leaves only about 66 nA at 0.8 V. RG
sets the gain. The current drawn from SC, about 0.6 µA at VTUNE 2.0 V, comes out of both S
nodes alike and the CMFB takes it out of M1, so it only moves IB3 by a fraction of a µA.

At tt_lo the translator's VGT, how far MT's gate sits below SC, is 0.744 V at VTUNE 0.8 V and
1.606 V at 2.0 V, a gain of 0.718. It falls by about 0.88 mV/K with the thresholds of MB33
and MT, and moves by about 15 mV between ss and ff. designs/gmcell/sizing.toml carries that
law (voff_v, gain, slope_v_per_k), which gmcore's bench translator applies on its own.
MT is 6/2 µm in two units, and the section The input devices' bulk at VDD says why.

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

`python3 designs/gmcell/hand.py` at commit dd74fd6 prints the budget at tt and 3.3 V. The core
draws 2 (IB1 + IB3 + IB2) = 45 µA and the overheads 4.67 µA: the boosters 0.94, the two
reference cores 1.01, the replicas of M5 to M9 1.51, the CMFB with its pull-ups 0.60, the
translator 0.47 at VTUNE 1.4 V and the start-up 0.15. All in that is 49.67 µA against the 50 µA
target. The translator's third branch draws from SC, inside the core's current. The dc bench's
worst supply current over the control range, at VTUNE 2.0 V where the translator draws most, is
48.73 µA at tt_lo and 51.54 µA at tt_hi (commit dd74fd6), and a test holds that reading to the
sum of the branch currents at the operating point
(tests/test_gmcell_cell.py::test_supply_current_is_the_sum_of_the_branches).

## Results at the ten corners

`obelta bench gmcell dc` and `obelta bench gmcell cm` (make dc, make cm) at commit dd74fd6,
with the input devices' bulk at VDD. Every run tuned to 50 µS without a clamp. VTG is MT's gate,
the translator's output, at the two ends of the control range, and Gm at 1.4 V is Gm at that
fixed VTUNE. The offset read between -1.9e-07 and +1.6e-07 mV, which is that of a cell whose
halves match exactly; its spread comes from the mismatch samples below.

| Corner | VTUNE at 50 µS (V) | gm_tuned (µS) | gm_low (µS) | gm_high (µS) | Gm at 1.4 V (µS) | Least slope (µS/V) | idd, worst (µA) | VTG at 0.8 V (V) | VTG at 2.0 V (V) | Linear range (mV) | vocm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_lo | 1.217 | 50.00 | 22.14 | 99.17 | 62.46 | 56.2 | 48.73 | 1.489 | 0.622 | 254 | 4.47 |
| tt_hi | 1.186 | 50.00 | 23.22 | 103.34 | 65.17 | 58.6 | 51.54 | 1.658 | 0.780 | 269 | 6.53 |
| ss_lo | 1.312 | 50.00 | 18.16 | 90.39 | 55.65 | 52.9 | 44.72 | 1.511 | 0.646 | 239 | 3.95 |
| ss_hi | 1.277 | 50.00 | 19.07 | 94.31 | 58.18 | 55.1 | 47.23 | 1.685 | 0.810 | 253 | 5.98 |
| ff_lo | 1.125 | 50.00 | 26.86 | 108.30 | 69.76 | 59.2 | 53.79 | 1.466 | 0.599 | 273 | 5.08 |
| ff_hi | 1.097 | 50.00 | 28.10 | 112.67 | 72.64 | 61.7 | 56.98 | 1.630 | 0.752 | 290 | 7.16 |
| sf_lo | 1.229 | 50.00 | 21.08 | 99.86 | 61.93 | 58.4 | 49.41 | 1.508 | 0.645 | 260 | 4.38 |
| sf_hi | 1.199 | 50.00 | 22.10 | 103.98 | 64.59 | 60.8 | 52.24 | 1.674 | 0.801 | 275 | 6.42 |
| fs_lo | 1.205 | 50.00 | 23.27 | 98.34 | 62.94 | 53.9 | 48.06 | 1.468 | 0.598 | 249 | 4.60 |
| fs_hi | 1.172 | 50.00 | 24.42 | 102.53 | 65.70 | 56.2 | 50.84 | 1.640 | 0.758 | 264 | 6.66 |

Every binding row that these benches feed holds at every corner. gm_low is at most 28.10 µS
(ff_hi) against 35, gm_high at least 90.39 µS (ss_lo) against 65, so both keep more than the 5
µS that the design holds back. The least slope is 52.9 µS/V against 1, and the worst supply
current is 56.98 µA at ff_hi against 60. The tuning slope is the least over any 0.1 V of the
sweep, and it is positive everywhere, so Gm rises with VTUNE as the tuning loop expects (design
review finding 3). MT's gate stays between 0.60 V (fs_lo, VTUNE 2.0 V) and 1.69 V (ss_hi, 0.8
V). That is 0.25 V more than the 0.35 V that the translator keeps from VSS, and at least 1.46 V
below VDD (ss_lo), as the review of the core change asked (C1). At a fixed VTUNE of 1.4 V, Gm
rises 4.3% from tt_lo to tt_hi (62.46 to 65.17 µS), 4.5% at ss, 4.1% at ff, 4.3% at sf and 4.4%
at fs, because S follows the gate more closely at the higher supply (review of the input
devices' bulk, B5). The linear range misses the ±450 mV stretch row, as the plan expected: MA1
cuts off once the current through R reaches IB3.

`obelta bench gmcell startup` (make startup) at commit dd74fd6, VTUNE at 1.4 V, inputs at VCM
and the standard load. Each figure is the time after the supply's last arrival at its final
value until the supply current stays within 10% of the operating point's, and 0 means it
already was.

| Corner | 10 µs (µs) | 100 µs (µs) | 1 ms (µs) | 10 ms (µs) | Brown-out (µs) | Output CM at the end (mV) | Operating-point current (µA) |
|---|---|---|---|---|---|---|---|
| tt_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.58 | 48.36 |
| tt_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.63 | 51.16 |
| ss_lo | 0.42 | 0.00 | 0.00 | 0.00 | 0.00 | 4.08 | 44.43 |
| ss_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.10 | 46.93 |
| ff_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 5.16 | 53.30 |
| ff_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.24 | 56.48 |
| sf_lo | 0.05 | 0.00 | 0.00 | 0.00 | 0.00 | 4.48 | 49.04 |
| sf_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.52 | 51.86 |
| fs_lo | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.70 | 47.68 |
| fs_hi | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 6.76 | 50.46 |

Every ramp and the brown-out run to their end. The bias is within 10% of its operating point
by the time the supply reaches its final value at every corner but ss_lo and sf_lo, where the
10 µs ramp needs another 0.42 and 0.05 µs (tt_lo reads 0.0015 µs). The specification's startup
row and our own rows startup_100us, startup_1ms, startup_10ms, startup_brownout and
startup_vocm hold at every corner.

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

With the input devices' bulk at VDD and the re-tuned translator, `signoff run` on commit dd74fd6
read a sigma of 1.75 mV and a worst output common-mode error of 12.63 mV, and on commit c52ac69,
with gmcore laid out again, 1.45 mV and 13.33 mV. Between those two commits the schematic lost
six of the input rows' dummies and CP grew, neither of which moves a DC offset, so we take the
difference to come from the kit's mismatch draws, which follow the netlist's device list.

## Crossings

The same benches at the crossings (`obelta bench gmcell dc --crossings`, `cm --crossings`,
`startup --crossings`) at commit dd74fd6. The crossings lie outside the specification's
corners.

| Crossing | Process, VDD, temperature, res, cap | VTUNE at 50 µS (V) | gm_low (µS) | gm_high (µS) | Gm at 1.4 V (µS) | Least slope (µS/V) | idd, worst (µA) | VTG at 0.8 V (V) | VTG at 2.0 V (V) | Linear range (mV) | vocm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | tt, 2.97 V, 27 °C, wcs, bcs | 1.225 | 21.30 | 98.70 | 61.93 | 56.2 | 43.74 | 1.479 | 0.608 | 229 | 4.50 |
| tt_lo_resbcs_capwcs | tt, 2.97 V, 27 °C, bcs, wcs | 1.208 | 23.10 | 99.61 | 62.97 | 56.3 | 55.00 | 1.501 | 0.641 | 286 | 4.43 |
| ss_lo_cold | ss, 2.97 V, -40 °C, wcs | 1.193 | 17.81 | 110.90 | 67.44 | 64.4 | 39.90 | 1.493 | 0.630 | 226 | 3.82 |
| ff_lo_hot | ff, 2.97 V, 125 °C, bcs | 1.310 | 25.03 | 82.71 | 54.51 | 44.5 | 61.74 | 1.507 | 0.644 | 288 | 5.71 |
| ss_lo_hot | ss, 2.97 V, 125 °C, wcs | 1.537 | 18.15 | 69.26 | 43.94 | 37.8 | 51.18 | 1.547 | 0.686 | 251 | 4.43 |
| ff_hi_cold | ff, 3.63 V, -40 °C, bcs | 1.004 | 29.93 | 138.62 | 88.82 | 74.8 | 51.23 | 1.606 | 0.727 | 276 | 7.10 |
| ff_hi_hot | ff, 3.63 V, 125 °C, bcs | 1.271 | 26.11 | 86.01 | 56.70 | 46.4 | 64.81 | 1.675 | 0.803 | 304 | 7.77 |

gm_high reaches 69.26 µS at ss, 2.97 V and 125 °C against the 65 µS of the row, and gm_low is
at most 29.93 µS (ff, 3.63 V, -40 °C) against 35. MT's gate is at least 0.608 V. One row still
misses outside the corners: at ff and 125 °C the cell draws 61.74 µA (2.97 V) and 64.81 µA
(3.63 V) at VTUNE 2.0 V, against the 60 µA of the supply row, because the constant-gm current
of IB1 and IB2 rises with T. It stays on signoff/pending under the crossings study. The hot ff
crossings are also where M7 has the least room, 5 mV under gmcore's bench bias (gmcore report,
section The input devices' bulk at VDD). The gm cell's benches do not print saturation margins
yet. The cm bench's figure stays within 7.77 mV.

| Crossing | 10 µs (µs) | 100 µs (µs) | 1 ms (µs) | 10 ms (µs) | Brown-out (µs) | Output CM at the end (mV) | Operating-point current (µA) |
|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 0.09 | 0.00 | 0.00 | 0.00 | 0.00 | 4.63 | 43.44 |
| tt_lo_resbcs_capwcs | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 4.51 | 54.51 |
| ss_lo_cold | 0.19 | 0.00 | 0.00 | 0.00 | 0.00 | 3.97 | 39.64 |
| ff_lo_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 5.77 | 61.14 |
| ss_lo_hot | 0.80 | 0.00 | 0.00 | 0.00 | 0.00 | 4.52 | 50.81 |
| ff_hi_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.19 | 50.79 |
| ff_hi_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 7.83 | 64.20 |

Every ramp and the brown-out run to their end at every crossing, and the bias is within 10% at
most 0.80 µs (ss, 2.97 V, 125 °C) after the supply arrives.

## The input devices' bulk at VDD

MA, MA1, MAP and MA1P have their bulk at VDD, and the dummies of their rows are tied to VDD on
every terminal (Input devices' bulk at VDD study). S then carries no well, which halves
cm_gain on gmcore's extracted netlist and takes the third harmonic of the S wells out of THD.
The price is the body effect. With MA's current held by the local loop, S moves by
gm / (gm + gmb + gds) of the gate's move, and Gm is R parallel MT times that factor.

hand.py takes the factor and S's voltage from an operating point of one MA unit at its share of
IB1, its bulk at VDD, its gate at VCM and its drain at XP, at every corner:

| Corner | S (V) | S follows the gate by |
|---|---|---|
| tt_lo | 2.235 | 0.726 |
| tt_hi | 2.408 | 0.747 |
| ss_lo | 2.280 | 0.717 |
| ss_hi | 2.459 | 0.738 |
| ff_lo | 2.188 | 0.735 |
| ff_hi | 2.355 | 0.755 |
| sf_lo | 2.211 | 0.730 |
| sf_hi | 2.382 | 0.751 |
| fs_lo | 2.258 | 0.722 |
| fs_hi | 2.433 | 0.743 |

tests/test_hand.py::test_follow_factor_against_an_ac_run holds the factor within 0.5% of an ac
run of the same unit with an ideal current source in its source (tests/cases/input_follow_ac.sp.j2)
at tt_lo, ss_lo and ff_hi, and its phase within 1° of zero. S sits about 0.3 V higher than with
the bulk at S (1.92 V at tt and 3.3 V before), which leaves M5 0.74 V at tt_lo and moves MT's
gate up by as much, since the translator is referred to SC. At 3.63 V the factor is about
0.02 higher than at 2.97 V, which is most of Gm's 4.3% rise with the supply at a fixed VTUNE.

### The translator re-tuned

With the bulk at VDD and the translator as it was (RG 1.9 MΩ, MT 4/2 µm), Gm at both ends of
the control range scaled by about 0.74, and gm_high fell to 59.76 µS at ss_lo. We ran copies of
that schematic with one change each through `obelta bench gmcell dc --netlist` and `--crossings`.
A short script outside the repository wrote the copies from the schematic with only the bulk
moved, which is cells/gmcell.spice of commit dd74fd6 with MT at 4/2 µm, RG at 1.9 MΩ and MB27 at
2/2 µm. Each row is the worst of its ten
corners and of its seven crossings.

| Attempt | Change | gm_low, most, corners (µS) | gm_high, least, corners (µS) | MT's gate, least, corners (V) | gm_high at ss, 2.97 V, 125 °C (µS) | gm_low, most, crossings (µS) | MT's gate, least, crossings (V) | Least slope, crossings (µS/V) |
|---|---|---|---|---|---|---|---|---|
| B | none | 23.58 (ff_hi) | 59.76 (ss_lo) | 0.695 | not run | not run | not run | not run |
| B1.4 | RG 1.4 times as long | 28.74 (ff_hi) | 75.12 (ss_lo) | 0.374 | 58.99 | 30.62 | 0.389 | 28.6 |
| B1.6 | RG 1.6 times as long | 31.43 (ff_hi) | 81.61 (ss_lo) | 0.229 | 64.29 | 33.60 | 0.235 | 29.3 |
| P1 | RG 1.4 times, MB32 1.5/2 µm: a constant-gm share of about 70 nA into VTG | 39.17 (ff_hi) | 81.81 (ss_lo) | 0.251 | 64.07 | 44.48 | 0.249 | 25.9 |
| P2 | RG 1.4 times, MB32 1.5/2 µm and a pMOS 0.5/8 µm from VDD into VTG with the gate at CD, so that a constant-gm share less a VGS-over-R share rises with T | 26.85 (ff_hi) | 71.04 (ss_lo) | 0.411 | 58.95 | 28.31 | 0.371 | 14.5 |
| W1 | MT 5/2 µm, RG 1.2 times | 28.82 (ff_hi) | 81.27 (ss_lo) | 0.531 | 63.25 | 30.67 | 0.551 | 33.4 |
| W2 | MT 6/2 µm, RG 1.1 times | 29.63 (ff_hi) | 88.88 (ss_lo) | 0.612 | 68.73 | 31.55 | 0.632 | 38.2 |
| W3 | MT 6/2 µm, RG 1.2 times, MB27 2/4 µm | 29.56 (ff_hi) | 92.21 (ss_lo) | 0.570 | 71.02 | 31.51 | 0.584 | 39.8 |
| W4, kept | MT 6/2 µm, RG 1.2 times (2.28 MΩ), MB27 2/6 µm | 28.10 (ff_hi) | 90.39 (ss_lo) | 0.598 | 69.26 | 29.93 | 0.608 | 37.8 |
| W5 | MT 6/2 µm, RG 1.3 times, MB27 2/6 µm | 29.72 (ff_hi) | 95.79 (ss_lo) | 0.522 | 73.55 | 31.74 | 0.532 | 41.3 |
| PW | W3 with MB32 1/2 µm and the pMOS from CD 0.33/8 µm | 26.49 (ff_hi) | 86.91 (ss_lo) | 0.605 | 70.23 | 27.94 | 0.605 | 16.9 |

More RG alone cannot reach the hot slow end without MT's gate falling under 0.35 V (B1.6). A
current share that rises with temperature did not help either. RG is rhigh, whose resistance
falls 2,300 ppm/K, and the constant-gm current rises as T over an rppd resistor, so by the kit's
temperature coefficients RG times that share rises only about 8% from 27 to 125 °C. It acts as
an offset, which raised gm_low at ff_hi to 39.17 µS (P1). With a VGS-over-R share taken back
(P2, PW), Gm fell at both ends at 27 °C (gm_high 71.04 against 75.12 µS in P2), the hot slow end
did not move (58.95 µS), and the least slope at ss, 2.97 V, -40 °C fell to 14.5 and 16.9 µS/V,
which points to MT left almost off at the low end of the range there. The limit at the hot slow
end is MT's gate: at ss, 2.97 V and 125 °C SC is low and MT's mobility falls, so more gate drive
would take the gate under the 0.35 V that the translator keeps from VSS. A wider MT gives more
conductance for the same gate drive, so the law can sit lower at the low end and still reach the
top. MB27 made longer takes tens of nA off the low end of the range without touching the gain
much, which keeps gm_low at ff_hi under 30 µS. We kept W4. Of the attempts that reach 65 µS at
the hot slow end and keep the least slope at the crossings above 30 µS/V, it leaves the most room
on gm_low at the corners. The wider MT grows MT's well at
SC from 68.6 to 82.3 µm², and the half of its junction that loads each S in common mode from 8.5
to 9.1 fF at tt_lo (gmcore report, section The input devices' bulk at VDD).

hand.py's tuning table takes the same factor and the translator's law, and gives gm_low at most
28.98 µS (ff_hi) and gm_high at least 87.89 µS (ss_lo) against the bench's 28.10 and 90.39 µS,
with MT's gate from 0.582 V (ff_lo, VTUNE 2.0 V) to 1.715 V (ss_hi, 0.8 V).

## gmcore's benches with the new bias law

gmcore's bench bias (benches/gmcell/bias.inc.j2) now follows the cell's two laws: IB1 and IB2
in proportion to T, IB3 with the reference's near-zero coefficient, and M8 given 0.89 V in
place of 0.85 V. The gmcore report (gmcore: the two-stage core, its layout and its ac bench,
section The bias laws) has the table per crossing on the extracted netlist with the well
junctions. With the input devices' bulk at S, the phase at 5 MHz lay between -1.79° (ss,
2.97 V, 125 °C) and +1.84° (ff, 3.63 V, -40 °C) at every crossing, against -4.74° to +2.35°
with the zero-TC bias, and the core alone drew 56.26 µA at ff, 3.63 V and 125 °C, against
49.65 µA with the zero-TC bias. The bench's translator now also takes the cell's law with its
temperature slope (section Translator), and the same report's section The input devices' bulk
at VDD has today's figures.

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
leaves wherever the last disturbance put them. A ramp then reaches the core's turn-on from a
different place every time.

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

Before the cell itself took the bulk of MA, MA1, MAP and MA1P at VDD, a copy with that change,
the dummies of those rows at VDD and RG 1.4 times as long (tests/copies.py, with_bulk_at_vdd)
ran the same startup bench at commit 0a9d749. The cell with the change and the re-tuned
translator is in sections Results at the ten corners and Crossings.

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

## Common-mode stability of the whole cell

A gm-C filter wires cells output to input, and its common mode is held only by each cell's
CMFB, whose load is the parasitics at the outputs, because the 1 pF load is differential. Four
benches look at that on the whole cell's schematic.

| Bench | Command | What it does | Prints |
|---|---|---|---|
| ac | `obelta bench gmcell ac`, under `signoff run` `python3 -m obelta.ac --cell gmcell` | gmcore's ac bench on the whole cell: VTUNE tuned to 50 µS by the same step, the outputs shorted through VSENSE, whose current is Gm, 100 fF from each output to VSS, the CMFB holding the outputs against its own VCM source, and an ac input common mode on the inputs alone | gm_tuned_us, phase_excess_deg, gm_ratio_5meg, cm_gain (the outputs' common-mode voltage over the inputs', largest from 1 to 200 MHz), idd_ua and the core's saturation margins |
| cell loop | `obelta bench gmcell loop`, `python3 -m obelta.loop --cell gmcell` | gmcore's loop bench on the whole cell: the gates of MA1 and MA1P on nets of their own inside the core, brought out through the cell's ports, Tian's double injection | both local loops' unity-gain frequency and phase and gain margins |
| cmloop | `obelta bench gmcell cmloop`, `python3 -m obelta.cmloop --cell gmcell` | the CMFB loop broken at the CMFB amplifier's output, the standard load and 100 fF from each output to VSS, Tian's double injection from 1 mHz to 10 GHz | cm_pm_deg, cm_fu_mhz, cm_gm_db and cm_loop_db |
| ring | `obelta bench gmcell ring`, the deck benches/gmcell/ring.sp | two cells as the two integrators of a biquad (each one's outputs on the other's inputs, inverting once), each with the standard load and 100 fF from each output to VSS, VTUNE at 1.4 V, a 10 µs supply ramp with the outputs starting at VDD and, in a second run, at VSS, 60 µs each | ring_settle_us (the worse run's time from the ramp's end until both cells' common modes stay within 50 mV of VCM) and ring_vocm_peak_mv (the worse run's largest common-mode error over the last 20 µs) |

The CMFB loop is broken at the amplifier's output rather than at the gates of M1 and M1P alone.
CC1 and CC2 run from the outputs to VCMFB, so with them ahead of a break at M1's gates the loop
from the outputs through the CMFB amplifier and back through CC1 and CC2 stays closed. It is a
positive loop, and it put a right-half-plane pole near 0.7 Hz into the loop gain read there
(tt_lo), which no margin reading can take. At the amplifier's output every path of the loop
passes the break. The loop gain is about 165 dB at 1 mHz with its first pole near 0.02 Hz, so
the sweep starts at 1 mHz. The cell has no layout, so no label of the CMFB's output is drawn
yet.

Our own rows are cm_gain_cell (at most 0.7), ring_settle (at most 20 µs) and ring_vocm (at most
50 mV). The local loops' margins inside the cell are printed by the bench cell_loop of `signoff
run` without rows of their own: every row of the cell waits on signoff/pending for the cell's
layout, and the locked list of pending rows holds none for them. Our rows loop_dm_margin and
loop_cm_margin stay on gmcore's extracted netlist. The specification's excess_phase and
cm_phase_margin rows now have their benches.

### Results at the corners and the crossings

`make cell-ac`, `make cell-loop` and `make cmloop` (obelta bench gmcell ac, loop and cmloop at
the ten corners and with `--crossings`) on the schematic of commit 0d1df8e.
Every run tuned to 50 µS without a clamp.

The ac bench on the whole cell:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | idd (µA) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo | 1.217 | +0.91 | 1.078 | 1.328 | 0.251 | 48.26 | 0.112 |
| tt_hi | 1.186 | +1.18 | 1.072 | 1.316 | 0.246 | 51.04 | 0.108 |
| ss_lo | 1.312 | -0.01 | 1.103 | 1.302 | 0.232 | 44.39 | 0.123 |
| ss_hi | 1.277 | +0.38 | 1.093 | 1.289 | 0.229 | 46.88 | 0.119 |
| ff_lo | 1.125 | +1.46 | 1.058 | 1.365 | 0.273 | 53.09 | 0.091 |
| ff_hi | 1.097 | +1.65 | 1.053 | 1.354 | 0.268 | 56.25 | 0.095 |
| sf_lo | 1.229 | +0.97 | 1.077 | 1.325 | 0.253 | 48.94 | 0.121 |
| sf_hi | 1.199 | +1.23 | 1.070 | 1.314 | 0.249 | 51.75 | 0.117 |
| fs_lo | 1.205 | +0.85 | 1.080 | 1.331 | 0.248 | 47.57 | 0.102 |
| fs_hi | 1.172 | +1.13 | 1.073 | 1.317 | 0.244 | 50.33 | 0.098 |

At the crossings:

| Corner | VTUNE at 50 µS (V) | Phase at 5 MHz (°) | gm_ratio_5meg | gm_peak_ratio | cm_gain | idd (µA) | Least saturation margin (V) |
|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 1.225 | +0.58 | 1.077 | 1.324 | 0.252 | 43.36 | 0.105 |
| tt_lo_resbcs_capwcs | 1.208 | +1.32 | 1.078 | 1.337 | 0.251 | 54.37 | 0.121 |
| ss_lo_cold | 1.193 | +0.22 | 1.098 | 1.299 | 0.237 | 39.56 | 0.163 |
| ff_lo_hot | 1.310 | +1.07 | 1.067 | 1.380 | 0.281 | 61.06 | 0.016 |
| ss_lo_hot | 1.537 | -0.62 | 1.116 | 1.315 | 0.235 | 50.90 | 0.050 |
| ff_hi_cold | 1.004 | +1.78 | 1.049 | 1.350 | 0.270 | 50.53 | 0.137 |
| ff_hi_hot | 1.271 | +1.28 | 1.062 | 1.366 | 0.275 | 64.08 | 0.011 |

The local loops inside the cell and the CMFB loop:

| Corner | DM margin (°) | DM crossover (MHz) | CM margin (°) | CM crossover (MHz) | CMFB loop margin (°) | CMFB crossover (MHz) | CMFB gain margin (dB) | CMFB loop gain at 1 mHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_lo | 58.82 | 33.7 | 84.91 | 72.0 | 69.86 | 2.34 | 25.75 | 165.5 |
| tt_hi | 58.88 | 36.6 | 85.02 | 79.9 | 69.44 | 2.42 | 25.68 | 167.6 |
| ss_lo | 60.20 | 28.5 | 87.91 | 65.1 | 70.62 | 2.08 | 26.39 | 166.7 |
| ss_hi | 60.32 | 31.0 | 87.92 | 72.7 | 70.23 | 2.15 | 26.33 | 168.7 |
| ff_lo | 57.17 | 40.1 | 81.57 | 79.7 | 69.70 | 2.58 | 25.22 | 164.0 |
| ff_hi | 57.20 | 43.5 | 81.77 | 87.9 | 69.30 | 2.68 | 25.14 | 166.0 |
| sf_lo | 58.86 | 34.3 | 85.01 | 73.3 | 70.17 | 2.32 | 25.88 | 165.9 |
| sf_hi | 58.90 | 37.3 | 85.02 | 81.4 | 69.75 | 2.41 | 25.81 | 167.9 |
| fs_lo | 58.75 | 33.0 | 84.80 | 70.6 | 69.52 | 2.36 | 25.61 | 165.0 |
| fs_hi | 58.86 | 35.9 | 84.98 | 78.4 | 69.12 | 2.44 | 25.55 | 167.1 |

At the crossings:

| Corner | DM margin (°) | DM crossover (MHz) | CM margin (°) | CM crossover (MHz) | CMFB loop margin (°) | CMFB crossover (MHz) | CMFB gain margin (dB) | CMFB loop gain at 1 mHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_lo_reswcs_capbcs | 58.72 | 33.2 | 82.75 | 70.6 | 67.34 | 2.37 | 25.15 | 166.0 |
| tt_lo_resbcs_capwcs | 58.72 | 34.5 | 86.81 | 73.6 | 72.22 | 2.28 | 26.34 | 165.0 |
| ss_lo_cold | 60.38 | 29.9 | 87.95 | 67.7 | 69.68 | 2.16 | 26.43 | 167.0 |
| ff_lo_hot | 56.82 | 34.6 | 82.07 | 66.0 | 69.78 | 2.21 | 25.04 | 154.8 |
| ss_lo_hot | 59.65 | 25.3 | 87.60 | 57.4 | 71.85 | 1.87 | 25.98 | 161.0 |
| ff_hi_cold | 57.21 | 46.9 | 81.37 | 95.2 | 67.90 | 2.88 | 24.95 | 166.7 |
| ff_hi_hot | 57.10 | 37.1 | 82.89 | 71.5 | 69.72 | 2.29 | 24.98 | 156.5 |

The ring (`obelta bench gmcell ring` and `--crossings` at commit 61f4d21, which holds the
outputs at the rails through the ramp):

| Corner | Settling, outputs from VDD (µs) | Settling, outputs from VSS (µs) | Common-mode error over the last 20 µs (mV) |
|---|---|---|---|
| tt_lo | 5.29 | 1.36 | 4.58 |
| tt_hi | 6.97 | 1.30 | 6.63 |
| ss_lo | 5.63 | 1.95 | 4.08 |
| ss_hi | 7.69 | 1.92 | 6.10 |
| ff_lo | 4.80 | 1.53 | 5.16 |
| ff_hi | 6.09 | 1.55 | 7.24 |
| sf_lo | 5.16 | 1.33 | 4.48 |
| sf_hi | 6.83 | 1.27 | 6.52 |
| fs_lo | 5.42 | 1.39 | 4.70 |
| fs_hi | 7.11 | 1.34 | 6.76 |

At the crossings:

| Corner | Settling, outputs from VDD (µs) | Settling, outputs from VSS (µs) | Common-mode error over the last 20 µs (mV) |
|---|---|---|---|
| tt_lo_reswcs_capbcs | 6.06 | 1.57 | 4.63 |
| tt_lo_resbcs_capwcs | 4.50 | 1.03 | 4.51 |
| ss_lo_cold | 6.61 | 2.31 | 3.97 |
| ff_lo_hot | 3.94 | 1.29 | 5.77 |
| ss_lo_hot | 4.73 | 1.50 | 4.52 |
| ff_hi_cold | 7.19 | 1.74 | 7.19 |
| ff_hi_hot | 4.96 | 1.31 | 7.83 |
Every row holds at every corner on the schematic. The phase at 5 MHz of the whole cell lies
between -0.01° (ss_lo) and +1.65° (ff_hi), within 2°, and between -0.62° (ss, 2.97 V, 125 °C)
and +1.78° (ff, 3.63 V, -40 °C) at the crossings. It differs from gmcore's schematic on the
bench bias by 0.2° at most at the corners, because the cell's bias and translator are not the
bench's. cm_gain is 0.229 to 0.273 at the corners and at most 0.281 at the crossings, so
two cells in a ring keep a common-mode loop gain well under 0.5. The local loops keep 57.17°
(differential, ff_lo) and 81.57° (common mode, ff_lo) or more, and the CMFB loop 69.12° (fs_hi)
or more with its unity gain near 2.3 MHz and 25 dB of gain margin. In the ring the outputs are
held at VDD, or at VSS, until the supply arrives and are then let go. From VDD the CMFB turns M1
fully on, the common modes fall to about 30 mV at tt_lo and come back to VCM, within 50 mV by 3.9 to
7.7 µs (ss_hi) after release. From VSS they jump to about 2.9 V at tt_lo and settle within 1.0 to 2.3 µs.
No run latches, and the error over the last 20 µs is the CMFB's steady offset, 4 to 7.8 mV, flat
with no oscillation. The two cells of the ring are identical and start alike, so the biquad's
differential mode is never excited there. A first version of the bench set only an initial
condition on the outputs, which shared its charge at once with the nodes that CC, CS and the
devices couple to them, so the runs began near 1.3 V and tested nothing of the rails (commit
0d1df8e).
The least saturation margin is 91 mV at the corners (ff_lo, M6) and 11 mV at ff, 3.63 V,
125 °C (M7).

### Cases

| Case | Test | Result |
|---|---|---|
| The CMFB loop without CC1, CC2, CS1 and CS2 (design review finding 4), by a patch on a copy | tests/test_cmloop.py::test_without_its_compensation_the_cmfb_loop_loses_its_margin | -196.7° at tt_lo against 69.86° for the cell: the loop is unstable |
| 1 pF from SC to VSS, the common-mode compensation that the review of the core change rejected (C4), on a copy | tests/test_cell_benches.py::test_a_capacitor_from_sc_to_vss_fails_cm_gain | cm_gain 1.10 against 0.251 at tt_lo, over the row's 0.7 |
| The CMFB loop's reading against loops computed by hand | tests/test_cmloop.py | A two-pole and a three-pole stand-in run through ngspice read their hand values of unity-gain frequency, phase margin and gain margin |
| The ring's reading | tests/test_measure_ring.py | Settling and the final error just either side of 50 mV, the worse run in both orders, a ring that never settles, records that are missing, garbled, short or stop early |

### Cost of one corner

Each bench at tt_lo alone, one ngspice run of one thread (`/usr/bin/time obelta bench gmcell
BENCH --corner tt_lo --workers 1` at commit 0d1df8e), as the optimiser's trials will pay it:

| Bench | Core-seconds |
|---|---|
| dc | 6.9 |
| cm | 6.3 |
| ac | 8.4 |
| loop | 7.9 |
| cmloop | 3.5 |
| startup | 24.1 |
| supply | 31.1 |
| ring | 153.9 (at commit 61f4d21) |

The ring is the dearest by far, two 60 µs transients of two whole cells at a 2 ns step.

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

- The step, noise and thd benches come next.
- The ring excites only the common mode, since its two cells match exactly. A differential kick
  or mismatch samples of the ring would exercise the biquad's differential path.
- The CMFB's output net is not labelled on a layout yet, because the cell has none.
- No layout of the cell is drawn, so every row is judged on the schematic (ROW/schematic) and
  stays on signoff/pending until the extraction exists.
- The rppd resistor of the second reference core is 4.7 mm long, about 4,000 µm² at the
  0.86 µm pitch. A leg in rhigh would take about 600 µm², but rhigh's ±25% spread would move
  IB3 and the supply current at ff with it.
