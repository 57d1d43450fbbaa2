# obelta

obelta sizes, lays out and signs off analog blocks on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). Its first block is a fully differential, source-degenerated transconductor with common-mode feedback (the gm cell), ported from the 0.35 µm design of the thesis "Design and layout of a source-degenerated transconductor in 0.35 µm CMOS technology". Its second block will be the charge pump of the tuning loop.

The whole cell, gmcell, is drawn as a schematic around gmcore, with its reference and start-up, bias replicas, tuning translator and CMFB, and its dc, cm, startup, ring, ac, loop and CMFB-loop benches run through obelta and `signoff run` on that schematic, with a supply bench under obelta alone. The central cell of the transconductor, gmcore, is built from its gm/ID hand sizing into a schematic netlist and a layout, and signed off in DRC, LVS and extraction. Its degeneration R is drawn in rppd 0.5 µm wide, the kit's least. gmcore is the two-stage supertransistor core of the thesis: both halves with their regulated-cascode output sinks, the degeneration R split at its midpoint SC, the tuning device MT, and the compensation Rz, Cz, Csx and CP. Its ac bench runs on the schematic or on the extracted netlist at the ten corners of the specification and at the crossings (the local loops' temperature ends among them), with the bias and the tuning translator supplied by the bench, and prints the common-mode capacitance at each S part by part beside the plan's budget. Its loop bench measures the phase margins of the local loops. Both run on the extracted netlist with the junctions of the n-wells that are not at VDD, which the extraction leaves out, and `signoff` judges cm_gain and both loop margins there. The whole cell's layout, its other benches and the optimiser follow. Everything that is not met or not built yet is listed in signoff/pending.

## Set-up

The machine needs ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project does not ship. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Install the package and run the main job (netlists, layouts and the sign-off of the gm cell):

    make all

Run the tests:

    make test

## Commands

| Command | What it does |
|---|---|
| `obelta layout gmcore` | Writes cells/gmcore.spice and build/gds/gmcore.gds from designs/gmcell/sizing.toml, and beside the GDS the well file build/gds/gmcore.wells.toml: the net, area and perimeter of every n-well not at VDD (MT's well at SC, since MA and MA1 have their bulk at VDD) and the GDS's SHA-256 |
| `obelta bench gmcore ac` | Runs the ac bench at the ten corners (or `--corner NAME`, or `--crossings`) on cells/gmcore.spice or on `--netlist PATH`, and prints a row per corner (`--csv PATH` writes them). A netlist other than cells/gmcore.spice is taken as extracted, and the bench adds to its copy one junction per well of build/gds/gmcore.wells.toml (`--wells PATH` names another file, `--no-wells` runs without), with the kit's ddnwpsub. The run fails on a missing or garbled well file, a GDS whose hash differs from the file's, or a net of the file that the netlist doesn't hold. `signoff run` runs the same code (`python3 -m obelta.ac`) as the bench core_ac on the extracted netlist at the ten corners and judges cm_gain |
| `make ac`, `make ac-extracted` | The ac bench at the corners and the crossings, on the schematic or on the netlist that `signoff extract` writes |
| `obelta bench gmcore loop` | The loop bench: the local loops of gmcore broken at the gates of MA1 and MA1P, by Tian's double injection, with the same options as the ac bench. It prints the unity-gain frequency, phase margin and gain margin of the differential and the common-mode loop. `signoff run` runs the same code (`python3 -m obelta.loop`) on the extracted netlist at the ten corners and judges loop_dm_margin and loop_cm_margin |
| `make loop`, `make loop-extracted` | The loop bench at the corners and the crossings, on the schematic or on the extracted netlist |
| `obelta netlist gmcell` | Writes cells/gmcell.spice, the whole cell's schematic (gmcore and, around it, the reference with its start-up, the bias replicas, the translator and the CMFB), from designs/gmcell/sizing.toml. The cell has no layout yet, so `signoff run` judges its rows on this schematic. `make netlists` runs it with the gmcore layout |
| `obelta bench gmcell dc`, `cm`, `startup`, `supply` | The whole cell's benches on cells/gmcell.spice (or `--netlist PATH`) at the ten corners, `--corner NAME` or `--crossings`, with a row per corner and `--csv PATH` as for gmcore. The dc bench prints the tuning range, Gm at VTUNE 1.4 V, the least tuning slope, the worst supply current over the control range, the offset and the linear range, the cm bench the worst output common-mode error into the standard load, and the startup bench the settling of the bias current after supply ramps of 10 µs, 100 µs, 1 ms and 10 ms and a brown-out to 1.6 V, with the output common mode at the end of each. The output common-mode and THD rows are taken into the standard load, 20 kΩ parallel 1 pF between OUTP and OUTN, and into 1 pF alone the THD row fails (gm cell schematic report, section Ports). The supply bench runs under obelta alone: a DC sweep of VDD up from 0 V and back down, which prints where the reference, the CMFB's tail, VCMFB and the output common mode come alive in each direction, and frozen supplies from 1.6 V to the corner's with a common-mode kick at each. Each deck writes its records with wrdata, and obelta.measure computes the figures from them, in process here and as the bench's post script under `signoff run` |
| `obelta bench gmcell ring` | Two cells wired as the integrators of a biquad, each one's outputs on the other's inputs, from a 10 µs supply ramp with the outputs starting at VDD and then at VSS. It prints how long the common modes take to stay within 50 mV of VCM and the largest common-mode error over the last 20 µs. signoff runs the plain deck benches/gmcell/ring.sp with the post script `python3 -m obelta.measure.ring` |
| `obelta bench gmcell ac`, `loop`, `cmloop` | gmcore's ac and loop benches on the whole cell, tuned through VTUNE with the outputs shorted and held by the CMFB, and the CMFB loop's bench, broken at the CMFB amplifier's output and measured by Tian's double injection. `signoff run` runs the same code as command benches (`python3 -m obelta.ac --cell gmcell`, `python3 -m obelta.loop --cell gmcell`, `python3 -m obelta.cmloop --cell gmcell`) |
| `make dc`, `make cm`, `make startup`, `make supply`, `make ring`, `make cmloop`, `make cell-ac`, `make cell-loop` | The gm cell's benches at the corners and the crossings |
| `make benches` | Writes the plain decks that `signoff` reads (benches/gmcell/dc.sp, cm.sp, startup.sp, ring.sp) from the same templates. They are committed |
| `make build-benches` | Writes the same decks into build/benches/gmcell, where the [[rebuilt]] check of `signoff run` compares them with the committed ones. `make signoff` runs it first |
| `obelta signoff gmcell` | Replaces itself with `signoff run signoff/gmcell.toml` |
| `obelta size`, `obelta yield`, `obelta views` | Not built yet. They exit with status 2 and stay on signoff/pending |
| `python3 designs/gmcell/hand.py` | The gm/ID hand sizing. It prints the budget, R's flicker noise and mismatch, and the C_S budget beside this layout's figures from the ac bench's run at tt_lo on the last extraction, and writes designs/gmcell/sizing.toml |
| `python3 -m obelta.sizing.gmid` | Fills the gm/ID tables under build/gmid at the ten corners. Each table has a key beside it, a SHA-256 of its rendered sweep deck, the sweep code and the kit's model files, and a table whose key no longer matches is swept again |

A bad input ends a command with one line that names the input and what is wrong, and status 1. That holds for an unknown cell, bench or corner, a sizing or configuration file that is missing, unreadable or not TOML, a sizing without a group or key that the cell needs, and a missing PDK_ROOT or kit. Output piped into `head` does not fail a command. `obelta bench` shows a progress bar on a terminal and writes one line per finished run to a log.

Two of our checks guard the operating point. ngspice warns of a singular matrix whenever a first guess leaves a node undriven, as the kit's rppd does, and gmin stepping then solves the circuit. A warning that no completed gmin or source stepping follows means a node with no DC path, and the run fails naming it. Writing a cell's netlist fails as well when a net reaches a port only through gates, bodies or capacitor plates. A bench that sets rshunt hides a floating node of its own from ngspice, which stays on signoff/pending.

## Layout of the repository

| Path | Holds |
|---|---|
| obelta/ | The package: cli, corners, ngspice, netlist, sizing, layout, the bench runner (bench) and the benches beside it (ac, loop, and gmcell with its decks and measurements in decks and measure) over what they share (benchbase, wells, extracted) |
| designs/gmcell/ | hand.py and the sizing it writes |
| cells/ | Netlist templates and the generated schematic netlists |
| benches/gmcell/ | Bench templates, the bias block and tuning step they share, the crossings, and the plain decks that `make benches` writes |
| signoff/ | gmcell.toml, the locked limits and pending |
| tests/ | pytest, with tests/cases/ for our own inputs and tests/faults/ for the planted faults that signoff/gmcell.toml names |
| doc/ | The design review table and reports |
