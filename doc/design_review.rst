Design review
=============

This is our table of the findings from the review of the transconductor's plan, and of the
cases from the second review that held for the plan. Each row names its failing case, how bad
it is, the fix we carry, and the test or run that covers it. Where that test belongs to a part
that is not built yet, the row names the part, and the part stays on signoff/pending until it
lands.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise bench reads zero
     - .noise across the 0 V sense short gives V(OUTP,OUTN) = 0, so the reading is about 0 and
       passes "at most 120 nV/rtHz"
     - high
     - The output is a CCVS copying the sense current. The bench prints its noise gain, which
       must equal Gm within 2%, and a reading under 4kT R_eff is an error
     - Not built yet: the noise bench and its sub-floor test come with the Gm, phase, noise
       and THD benches
   * - 2
     - Output-CM rows cannot see a CM error
     - With the sense short OUTP equals OUTN, so a CMFB with RS1 cut still reads the right
       common mode
     - high
     - The cm bench sweeps ±0.175 V into the standard load (20 kΩ parallel 1 pF), where
       one-sided sensing shows 87.5 mV
     - The cm bench of the whole cell (``obelta bench gmcell cm``, and output_cm_corners in
       ``signoff run``): 0.84 to 0.87 mV at the ten corners at commit 1869a85.
       ``tests/test_gmcell_cell.py::test_cm_bench_with_rs1_cut_from_outp_reads_half_the_swing``
       reads about 87.5 mV with RS1 cut from OUTP, and ``tests/test_gmcell_benches.py`` holds
       the reading just either side of 50 mV and on a stand-in that senses OUTP alone. The
       cmfb_sense_open_cm fault waits for the whole-cell layout
       (unbuilt:gmcell:fault/cmfb_sense_open)
   * - 3
     - Tuning polarity inverted
     - A non-inverting shifter on the pMOS triode MT makes Gm fall as VTUNE rises
     - high
     - An inverting translator referenced to the SP and SN common mode (the midpoint SC of the
       split degeneration R in gmcore), and the row tuning_slope
     - tuning_slope in the dc bench at every corner, judged by ``signoff run`` on the schematic
       (tuning_slope/schematic): 44.4 to 48.3 µS/V at the ten corners, positive everywhere, at
       commit 1869a85 (gm cell schematic report, section Results at the ten corners).
       ``tests/test_gmcell_benches.py`` holds the least slope just either side of 1 µS/V and at
       either end of the sweep
   * - 4
     - CMFB loop neither compensated nor measured
     - A real CMFB with 0.1 to 0.2 pF of CM load has negative phase margin that no
       differential bench sees
     - high
     - Compensation capacitors, the cmloop bench with a Middlebrook probe, cm_phase_margin at
       least 45°, vocm_peak_mv printed by the thd bench
     - The cmloop bench (obelta/cmloop.py) and the row cm_phase_margin in ``signoff run``: 69.12°
       to 70.62° at the ten corners and 67.34° to 72.22° at the crossings on the schematic
       (commit 0d1df8e, gm cell schematic report, section Common-mode stability of the whole
       cell). ``tests/test_cmloop.py::test_without_its_compensation_the_cmfb_loop_loses_its_margin``
       removes CC1, CC2, CS1 and CS2 from a copy, which reads -196.7° at tt_lo, and holds the
       reading against loops computed by hand. vocm_peak_mv waits for the thd bench
   * - 5
     - Degeneration fault voids runs instead of failing THD
     - With R at a third, Gm never crosses 50 µS, the tuning finds no crossing and the run is
       voided, which is no catch
     - high
     - A total tuning step that clamps VTUNE, prints gm_tuned_us and runs the analysis, and the
       row gm_tuned
     - The total tuning step through VTUNE (benches/gmcell/tune.inc.j2), shared by every bench
       that tunes, and the row gm_tuned, met on the schematic at 50.00 µS at the ten corners.
       ``tests/test_gmcell_benches.py::test_no_crossing_clamps_at_the_nearer_end_and_runs``
       holds the clamp at either end and the analysis that still runs. The degeneration_third
       fault comes with the thd bench (unbuilt:gmcell:fault/degeneration_third)
   * - 6
     - pair_narrow cannot fail at the planned offset
     - 3.2 mV times at most 1.155 is 3.7 mV, under the 4 mV limit
     - high
     - The design stays. gmcell:faults:pair_narrow stays on the pending list with this
       reasoning
     - signoff/pending holds the row. The fault entry comes with the optimiser issue
   * - 7
     - The optimiser judges no candidate by Monte Carlo
     - Trials without mismatch read zero offset while the area weight shrinks the matched
       devices
     - high
     - 16 fixed-seed mismatch samples of dc and cm at tt_lo in every trial, sigma held to
       3.2 mV
     - Not built yet: the trial cost test comes with `obelta size`
   * - 8
     - Excess phase cannot come from a pole above 200 MHz (superseded by the change of core)
     - C_XP near 450 fF and g_m1 of 60 µS put the local-loop pole near 21 MHz, about 25° of lag
       at 5 MHz
     - high
     - The two-stage core, whose output is MA1's drain with no mirror in the signal path, CP
       across SP and SN, and a post-layout trim of CP
     - The ac bench, ``obelta bench gmcore ac`` on the schematic and with ``--netlist`` on the
       extracted netlist at the ten corners and the crossings (figures in the gmcore report (gmcore: the two-stage core, its layout and its ac bench), sections
       Results on the schematic and Results after extraction). After extraction gmcore alone
       is at -1.28° (ss_hi) to +1.09° (ff_lo) at the ten corners and within 0.61° at the
       crossings, against the 2° limit, and within 1.72° with 35 fF a side for the S wells'
       junctions, which the extraction leaves out (commit efb73c0; the same figures at the ten corners at commit
       e8e8a6e, after the ac and loop benches came to share their bias). The excess_phase row
       itself waits for the ac bench of the whole cell (gmcell:spec:excess_phase* on
       signoff/pending), and the trim of CP for the post-layout stage of `obelta size`
   * - 9
     - Supply budget mis-added
     - 52 µA at tt becomes 60 µA at ff_hi, more with a strong-inversion reference
     - high
     - The budget is kept per half in IB1, IB2 and IB3, with at most 5 µA of overheads and
       50 µA all in at tt
     - The hand sizing prints the supply budget per half and all in, and
       ``tests/test_hand.py::test_overhead_just_either_side`` and
       ``test_all_in_just_either_side`` hold its bounds. supply_current at the 3.63 V corners
       comes with the dc bench
   * - 10
     - THD and linear range spend the current the supply caps
     - At m = 0.73, HD3 is about -44.8 dB at ss_lo
     - high
     - m = 8.75 µA / IB3 at most 0.75 in the two-stage core, THD checked at ss_lo, linear_range
       stated out of reach
     - The hand sizing prints m, and ``tests/test_hand.py::test_modulation_just_either_side``
       holds it at 0.75. The simulated THD at ss_lo comes with the thd bench
   * - 11
     - The optimiser takes days on 2 cores
     - 110 runs a trial with long transients cost 10 to 25 core-minutes a trial
     - medium
     - Short binding benches, at most one core-minute a trial, NSGA-II 15 × 10
     - Not built yet: the benchmark of core-seconds per bench comes with the whole-cell
       benches
   * - 12
     - The CI budget left out the smoke transients
     - 8 smoke trials over 11 benches at 2 corners fill 15 to 25 minutes
     - medium
     - Smoke on dc and ac plus one short THD, the yield compared after sign-off, the kit's DRC
       once on one GDS
     - Each issue times one whole .ci/run on two cores and records it in its closing note

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 24 20

   * - #
     - Case
     - Failing case
     - Rule we carry
     - Covered by
   * - 1
     - Cells wired as a filter latch with the outputs near VDD
     - At power-up M1 pulls the outputs up, MA turns off, XP falls and MA2 turns off. The CMFB
       can only turn M1 off, and nothing pulls the outputs down again
     - An output pull-down that does not depend on MA2 and acts when the sensed common mode is
       well above VCM
     - The whole cell's CMFB is an nMOS pair whose mirror drives VCMFB up and turns M1 fully
       on when the sensed common mode is well above VCM, whatever MA2 does (gm cell schematic
       report, section CMFB). The ring bench wires two cells as a biquad and holds their outputs
       at VDD, then at VSS, through the supply ramp; let go, they settle within 50 mV of VCM in
       7.7 µs at most at the ten corners and the crossings on the schematic, and its rows
       ring_settle and ring_vocm hold (commit 61f4d21, gm cell schematic report, section
       Common-mode stability of the whole cell). ``tests/test_measure_ring.py`` holds the
       reading just either side of 50 mV and a ring that never settles
   * - 2
     - The charge pump's replica loop turns UP off at VTUNE = 0 V
     - With the DN replica at 0 V the loop removes the UP current too, and VTUNE never rises
     - A minimum UP current the replica loop can't remove, or a replica node that stops
       following VTUNE below about 0.8 V
     - Not built yet: a transient from VTUNE = 0 V with UP asserted, with the charge pump
       (unbuilt:chargepump:schematic)
   * - 3
     - The startup row passes with a dead bias
     - Settling judged against the record's own final value passes a reference stuck at zero
       current, and a 10 µs ramp can start a reference that a slow ramp leaves off
     - Settling is judged against the live operating-point current with an absolute minimum,
       from discharged nodes, for a 10 µs ramp and a ramp of at least 10 ms, and the worse is
       reported
     - The startup bench (``obelta bench gmcell startup``, and the row startup in ``signoff
       run`` on the schematic): at most 0.42 µs at the ten corners at commit 0a9d749, with
       ramps of 10 µs, 100 µs, 1 ms and 10 ms and a brown-out to 1.6 V, each also a row of our
       own (gm cell schematic report, section Start-up through the low supply).
       ``tests/test_gmcell_cell.py::test_startup_fails_without_the_start_up_circuit`` leaves the
       bias off on the 10 ms ramp and reads the record's 50 µs, while the operating point still
       finds the live current; ``tests/test_gmcell_benches.py`` and ``tests/test_measure.py``
       hold a dead operating point under the floor, a bias that never starts and the worse ramp
   * - 4
     - Excess phase fails when rppd and MIM spread apart
     - The lag follows rppd through g_m1 and the lead follows CP, so rppd high with MIM low adds
       both errors, about 4.6° against 2°
     - The crossings study runs res wcs with cap bcs and the reverse, and runs the ac bench
       there
     - ``obelta bench gmcore ac --crossings`` on gmcore's schematic and extracted netlist, with
       the cell's bias laws in the bench bias (figures in the gmcore report (gmcore: the
       two-stage core, its layout and its ac bench), section The bias laws), and ``obelta bench
       gmcell dc --crossings`` on the whole cell (gm cell schematic report, section Crossings).
       ``obelta bench gmcell ac --crossings`` on the whole cell's schematic reads +0.58° with
       res wcs and cap bcs and +1.32° with res bcs and cap wcs (commit 0d1df8e)
   * - 5
     - The charge pump passes with the wrong current or an oscillating loop
     - A DN sink starved to 2 µA and an UP copied to match read 0% mismatch, and no DC figure
       shows an oscillating replica loop or leakage when both are off
     - Rows of our own for I_UP and I_DN near 5 µA at the three VTUNE values and for the off
       current, and a transient that switches UP and DN and checks the charge delivered
     - Not built yet: with the charge pump (unbuilt:chargepump:schematic)
   * - 6
     - Common-mode oscillation is printed but not judged
     - An equal 200 mV oscillation of both outputs cancels in every differential figure, and
       vocm_peak_mv gates nothing
     - A row of our own on thd.vocm_peak_mv, at most 50 mV at the five 2.97 V corners, and the
       thd post script fails above that value until such a row is locked
     - Not built yet: with the thd bench (gmcell:spec:thd* on signoff/pending)

Review of the core change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tuning rows cannot all hold with MT's bulk at VDD
     - R alone gives 34.6 µS at ff, and MT near cut-off has a slope far under 1 µS/V
     - high
     - MT in a well of its own at SC, R of 220 µm, the translator law 0.64 V + 0.62 (VTUNE -
       0.8 V), the translator's range kept off the rails
     - ``tests/test_netlist.py::test_tuning_device_bulk_at_sc_and_halves_reversed``; hand.py
       prints R's bounds and MT's gate at the ten corners, held by
       ``tests/test_hand.py::test_gate_guard_above_vss_just_either_side``. The whole cell's
       translator (a replica of MT in its own well, fed from SC) gives gm_low 21.71 to 30.54 µS,
       gm_high 81.50 to 96.78 µS and a least slope of 44.4 µS/V at the ten corners in the dc
       bench, with MT's gate from 0.40 to 1.21 V, judged by ``signoff run`` on the schematic
       (commit 1869a85)
   * - C2
     - guard_ring_removed cannot fail
     - Without the cell's p+ ring every nMOS group keeps its own, so LU.b stays clean
     - high
     - Our own guard-ring script, named by the fault entry as its command
     - Not built yet (unbuilt:gmcell:rule/guard_rings)
   * - C3
     - No gate measures the local-loop margins
     - Rz, Cz and Ccm searched with an area weight trade the margins for cmim
     - high
     - Loop margins as rows of our own, the loop bench on the schematic and on a probed copy of
       the extracted netlist, and a planted Rz short
     - The loop bench (obelta/loop.py, a command bench of `signoff`) and its rows
       loop_dm_margin and loop_cm_margin, judged by ``signoff run signoff/gmcell.toml`` on the
       extracted netlist at the ten corners: 54.75° to 58.08° differential and 77.99° to
       83.44° common mode at commit e8e8a6e. ``obelta bench gmcore loop`` gives 59.71° and
       84.77° or more on the schematic, and 48.90° differential at ff and 125 °C after
       extraction, under the 50° aim (gmcore report, section Loop margins). The [[fault]]
       rz_shorted fails loop_dm_margin at -3.83° to -3.06°. ``tests/test_loop.py`` holds the
       reading against loops computed by hand, and the probe on the schematic and on
       extracted-style and broken netlists. The layout labels YP and YN for the probe, held by
       ``tests/test_layout.py``. On the whole cell, ``obelta bench gmcell loop`` and the bench
       cell_loop of ``signoff run`` read 57.17° and 81.57° or more at the ten corners on the
       schematic (commit 0d1df8e), with no rows of their own there, since the locked list of
       pending rows holds none for the cell's loops until its layout exists, and
       ``tests/test_cell_benches.py::test_nested_probe_brings_the_breaks_out_of_the_whole_cell``
       holds the probe. The margins in every optimiser trial wait for `obelta size`
       (unbuilt:gmcell:size/tpe)
   * - C4
     - Ccm makes two cells in a ring oscillate in common mode
     - The current into Ccm comes out of MA1, so the cell's common-mode gain into 100 fF reaches
       about 5.6
     - high
     - No capacitor from SC to VSS, Csx from SC to each X, and cm_gain at most 0.7
     - ``tests/test_netlist.py::test_no_capacitor_from_sc_to_vss``; cm_gain in the ac bench,
       held against 100 fF by ``tests/test_bench.py::test_cm_gain_of_100_ff_is_one``. On the
       extracted netlist it is 0.62 to 0.65, but about 0.99 with an estimate of the S wells'
       junctions, which neither the model nor the extraction has (the gmcore report (gmcore: the two-stage core, its layout and its ac bench), section Attempts
       on cm_gain). On the whole cell, the ac bench's cm_gain is the outputs' common-mode
       voltage into 100 fF each with the CMFB closed, 0.229 to 0.273 at the ten corners (row
       cm_gain_cell), and the ring bench holds two cells in a ring within 50 mV of VCM (rows
       ring_settle and ring_vocm, commit 61f4d21).
       ``tests/test_cell_benches.py::test_a_capacitor_from_sc_to_vss_fails_cm_gain`` puts 1 pF
       from SC to VSS on a copy, which reads cm_gain 1.10 against 0.251 at tt_lo
   * - C5
     - The bias law breaks the supply row when hot
     - A T/R reference drew 69.3 µA in the core at ff and 125 °C
     - medium
     - A reference that follows 1/R of rppd with a temperature coefficient near zero
     - The whole cell's reference mixes a constant-gm and a VGS-over-R current on rppd into
       IB3. The dc bench's supply current, worst over the control range, is 57.01 µA at ff_hi
       and within 60 µA at the five 3.63 V corners (supply_current/schematic in ``signoff
       run``), and ``tests/test_gmcell_cell.py::test_supply_current_is_the_sum_of_the_branches``
       holds the reading. At the crossings it is 39.97 µA at ss, 2.97 V, -40 °C and 64.77 µA at
       ff, 3.63 V, 125 °C, over 60 µA outside the corners, listed under
       unbuilt:gmcell:study/crossings (gm cell schematic report, section Crossings). thd at the
       crossings comes with the thd bench
   * - C6
     - The rout stretch row cannot be met
     - RS1 and RS2 of 1 MΩ each put 2 MΩ across the outputs
     - low
     - Each sense resistor above 5 MΩ, or a sensing that draws no current
     - Not built yet: the rout bench (unbuilt:gmcell:bench/rout)

Review of the work split
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 24 20

   * - #
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - W1
     - The core's ac bench had no defined output common mode
     - With a sense short alone the outputs of gmcore run to a rail on any mismatch of the bench
       bias, while .ac still returns a Gm and a phase
     - Each output held at VCM by a source of its own, Gm from the difference of their currents,
       and a run failed when a device of the signal path leaves saturation
     - benches/gmcell/ac.sp.j2, with
       ``tests/test_bench.py::test_device_out_of_saturation_fails_the_run`` and the saturation
       margins printed at every corner (gmcore report, sections Results on the schematic and
       Results after extraction)
   * - W2
     - A loop break written by our template never reaches `signoff`
     - `signoff` supplies the cell netlist and drops a deck's own copy, so the loop bench would
       run unbroken
     - The loop and cmloop benches are command benches that probe $SIGNOFF_NETLIST
     - The loop bench is the command ``python3 -m obelta.loop``, which reads $SIGNOFF_NETLIST
       and writes a probed copy; ``tests/test_loop.py::test_probe_moves_exactly_the_gates_of_ma1_and_ma1p``
       and the rz_shorted [[fault]], which signoff catches through that copy, cover it. The
       cmloop bench on the whole cell comes with the next step
   * - W3
     - Issues asked to update pending rows that do not exist
     - The list holds only rows under which something fails, so our own rows enter it only when
       their [[spec]] row exists and misses
     - One row per miss with its figure, and no blanket miss row
     - ``signoff lock`` in every CI run. The bare miss row is gone. cm_gain is a row of our own
       on gmcore, judged on the extracted netlist with the well junctions, and stands on
       signoff/pending with its figure while it misses
   * - W4
     - The degeneration fault's reasoning was the first core's
     - With R at 57 kΩ a third is about 19 kΩ, and the clamped Gm is 49 to 64 µS
     - The fault comes with the thd bench, the cut stays a third, and a miss is listed with its
       figures
     - Not built yet (unbuilt:gmcell:fault/degeneration_third)
   * - W5
     - The repairs came after the circuits they protect
     - A node with no DC path passes today, and the whole schematic adds the most new nodes
     - The repairs go before the whole-cell schematic
     - The repairs landed before the whole-cell schematic. A singular node that no completed
       gmin or source stepping follows fails the run
       (``tests/test_ngspice.py::test_floating_node_fails_naming_it`` and
       ``test_floating_node_in_a_live_run``, with the kit's rppd case passing), and a cell net
       with no DC path to a port fails the netlist
       (``tests/test_netlist.py::test_a_net_cut_off_in_gmcore_fails_the_netlist``). A bench that
       sets rshunt hides a floating node of its own from ngspice, which is the listed miss
       miss:ngspice:floating_rshunt

Review of the S node
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 24 20

   * - #
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The budget for C_S leaves out junctions that the benches will add
     - MT's well at SC and the junction model's fixed corner term were in no run, which adds
       about 0.09 to cm_gain
     - C_S is budgeted with every junction that the benches add, through the same model, at most
       65 fF a side
     - ``signoff run signoff/gmcell.toml`` judges cm_gain with the command bench core_ac on the
       extracted netlist at the ten corners, with the junctions of every well not at VDD (MT's
       well at SC included, the model's corner term once per well): 0.998 to 1.022 with R drawn
       narrow at commit 0e6e484. With the input devices' bulk at VDD and the layout for it
       (commit c52ac69), MT's well is the only junction added, C_S is 74.8 fF a side at tt_lo
       against 60.9 fF, and cm_gain reads 0.530 to 0.561 at the corners and at most 0.574 at
       the crossings, met (gmcore report, section The layout for the bulk at VDD);
       ``tests/test_cs.py`` holds the parts against ac runs
   * - S2
     - "M5 beside the well" breaks M5's common centroid
     - Split beside each well, M5 loses its centroid and about 0.4 mV of offset reaches the
       output
     - M5 and M5P as a cross-coupled quad between the two mirrored S wells
     - Superseded by the layout for the bulk at VDD, where the plan puts each half's M5 beside
       the input pair on its own side (commit c52ac69), so M5 and M5P share no centroid. The
       40 offset samples of ``signoff run`` run on the schematic, which holds no gradient, so
       the gradient's share of the offset is not measured (unbuilt:gmcell:layout,
       gmcell:spec:offset)
   * - S3
     - The excess phase spreads over temperature under a zero-TC bias
     - The loops' own ends (ss at 125 °C, ff at -40 °C) reach about -2.4 to -3.0° and +2.8 to
       +3.3°
     - Constant-gm current for IB1 and IB2, zero-TC current for IB3, and the same laws in the
       core's bench bias
     - The ac and loop benches at the loops' temperature ends (crossings ss_lo_hot and
       ff_hi_cold, ``obelta bench gmcore ac --crossings`` and ``loop --crossings`` on the
       extracted netlist, commit 0e6e484) show the finding under the bench's zero-TC bias:
       -4.74° and +2.35° under the zero-TC bias. With the cell's two laws in the bench bias
       (IB1 and IB2 proportional to T, M8 given 0.89 V) the same benches give -1.79° to +1.84°
       at the seven crossings (gmcore report, section The bias laws; the working tree that
       became commit 6a55a9c), and ``tests/test_bias.py`` holds the replica currents at -40, 27
       and 125 °C. The whole cell's reference gives IB1 and IB2 a constant-gm current
       (gm cell schematic report, section Reference); the phase of the whole cell comes with
       its ac bench
   * - S4
     - Sizing trials can't see the junctions
     - A trial's ac bench on the schematic lacks about 25 fF of well and MT share and 35 fF of S
       wiring, so the optimiser grows MA and MA1 at no cost
     - Each trial adds the junctions of a well outline computed from the sizing and a wiring
       allowance, with a guard band on cm_gain, and a post-layout stage
     - Not built yet: ``obelta size`` (unbuilt:gmcell:size/tpe, size/nsga2, size/post_layout).
       The ac bench already prints the junction capacitance it added per net
       (well_sp_ff, well_sn_ff, well_sc_ff)
   * - S5
     - The junction adder can attach to nothing and pass
     - A junction written to a net name that the extracted netlist doesn't hold makes a node of
       its own and loads nothing, and a well file from another build gives wrong areas
     - SP, SN and SC labelled on metal, the well file records the GDS's hash and each well's
       net, and a hash mismatch, a missing net or a junction count that differs from the file
       fails the bench
     - ``tests/test_wells.py``: ``test_missing_file_fails``,
       ``test_file_from_another_build_fails``, ``test_a_net_the_netlist_does_not_hold_fails``,
       ``test_junctions_added_twice_fail_on_their_count``, ``test_garbled_file_fails`` (a
       negative area among them) and ``test_junction_capacitance_is_the_hand_calculation``;
       ``tests/test_ac.py`` and ``tests/test_bench.py`` for the same failures through the
       signoff command and ``obelta bench``; ``tests/test_layout.py::test_y_and_s_nets_are_named_on_their_metal``

Findings of the review of the input devices' bulk
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 24 20

   * - #
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - B1
     - The degeneration fault no longer fails THD
     - R cut to a third tunes to 50 µS just above 0.8 V at four of the five 2.97 V corners
     - The fault's reasoning states the 0.74 factor, the cut stays a third, and a miss is listed
       with its figures
     - Not built yet: the thd bench with the fault entry (gmcell:spec:thd,
       unbuilt:gmcell:fault/degeneration_third)
   * - B2
     - The excess phase at the hot slow end leaves 2° after a trim that centres only the ten
       corners
     - The change moves every tuned condition 1.2 to 1.5° towards a lag, so ss, 2.97 V, 125 °C
       lands near -3.2°
     - gmcore's bench translator takes the re-tuned law, and CP is trimmed over the ten corners
       and the crossings after the layout
     - The bench translator takes the cell's law with its temperature slope, and every run
       tunes to 50 µS without a clamp. CP was searched on the extracted core over the ten
       corners and the seven crossings (gmcore report, section The layout for the bulk at VDD,
       table of CP sides). With CP at 6.5 µm, ``make ac-extracted`` at commit c52ac69 reads
       -0.65° to +1.61° at the corners and -1.65° to +1.74° at the crossings, and
       ``make loop-extracted`` 52.70° of differential margin at ff, 3.63 V, 125 °C. The
       whole cell's ac bench reads -0.01° to +1.65° at the corners on the schematic (commit
       0d1df8e); its extraction waits for the cell's layout (gmcell:spec:excess_phase)
   * - B3
     - gm_high at the hot slow end can't be recovered by more RG
     - 58.99 µS at ss, 2.97 V, 125 °C with RG 1.4 times as long
     - The re-tune is judged at the dc crossings, with a translator share that rises with
       temperature
     - ``make dc`` at commit dd74fd6 on the schematic with the bulk at VDD: gm_high 69.26 µS
       at ss, 2.97 V, 125 °C, gm_low at most 28.10 µS at the corners and 29.93 µS at the
       crossings, MT's gate at least 0.598 V. The share that rises with temperature was tried
       and did not lift the hot slow end, because RG in rhigh cancels the rise of the
       constant-gm current; MT made 6 µm wide does (gm cell schematic report, section The
       input devices' bulk at VDD, attempts P1, P2, PW and W4)
   * - B4
     - Common centroid of MA with MAP and MA1 with MA1P lengthens each S
     - Interleaved arrays put SP's halves at both ends, beside SN, XN and OUTN
     - The input pair in one short common-centroid row on the axis, each half's MA1 and M5
       beside it on its own side
     - gmcore's layout at commit c52ac69 draws the input row so, in one VDD well;
       ``tests/test_layout.py::test_input_pair_centroids_meet_at_the_row_centre`` and
       ``test_m5_and_ma1_flank_the_pair_on_their_own_side_mirrored`` hold it. ``make
       ac-extracted`` prints C_S part by part, 74.8 fF a side at tt_lo with 40.9 fF of wiring
       against 30, and ``signoff run`` judges cm_gain met (0.530 to 0.561). The floor keeps
       its trunk strip, so S still crosses it. The offset samples run on the schematic
   * - B5
     - The Verilog-A view can't show the supply dependence that the change adds
     - Gm at a fixed VTUNE rises 4.3 to 4.9% from 2.97 to 3.63 V
     - VDD is an axis of the view's characterisation, and its check runs at tt_lo and tt_hi
     - The dc bench prints Gm at VTUNE 1.4 V (gm_at_fixed_vtune_us), 62.46 µS at tt_lo and
       65.17 µS at tt_hi at commit dd74fd6, 4.1 to 4.5% apart at each process. Not built
       yet: the views (unbuilt:gmcell:view/verilog_a)

The same review moved the startup bench to ramps of 10 µs, 100 µs, 1 ms and 10 ms and a
brown-out. A copy of the cell with the input devices' bulk at VDD runs all of them at the ten
corners and the seven crossings (gm cell schematic report, section Start-up through the low
supply).
