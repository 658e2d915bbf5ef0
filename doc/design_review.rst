Design review findings
======================

Before any cell was drawn, three readings of the plan each looked for one kind of failure (Design review of the architecture), and a later reading of the plan and the specification added four cases. This table gives each finding with its fix and the test or run that covers it. Where the covering part is not built yet, the row names the step that brings it, and the part stands on the pending list (``signoff/pending``) until then.

Steps are those of the plan. Step 1 is the row template with eg_inv_1, eg_nand2_1, eg_tiel_1, eg_tap and eg_fill_1, their timing models and a routed block. Step 2 brings eg_rhllat_1 with its transcription test, upset engine and layout QA. Step 3 brings eg_dlat_1 and the reference bench.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 33 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1.12 um PMOS finger ends 0.18 um below the pSD edge, against the 0.40 um of pSD.i1.
     - high
     - The PMOS band is 2.30 to 3.20 um, so one finger is at most 0.90 um. Wider PMOS are folded into two fingers.
     - The spec checks ``pmos_to_psd`` and ``finger`` in ``tests/spec.test`` (a band top of 3.21 um is refused), and signoff drc of every cell. eg_rhllat_1 draws TP3, TP4, TP9 and TP10 as two fingers of 0.565 and 0.56 um within the band, and passes signoff drc.
   * - 2
     - Magic grows pSD 0.40 um around thick-oxide PMOS gates, so an early band reached over the ntap of the row above. eg_tap alone failed NW.e1.
     - high
     - The band top at 3.20 um keeps the grown pSD at 3.60 um, and the NWell reaches 0.77 um past the VDD edge.
     - The spec checks ``ntap_to_psd``, ``ntap_to_flipped`` and ``well_over_vdd``, signoff drc of eg_tap alone, and signoff abutment of every cell pair in every flip.
   * - 3
     - A ptap centred on the VSS rail puts its pSD 0.12 um from the NMOS gates of the flipped row that shares the rail.
     - high
     - The ptap sits inside eg_tap and is strapped to VSS in Metal1. We moved it further than the plan (see the note below the table).
     - The spec checks ``ptap_to_gates`` and ``ptap_to_flipped``, signoff abutment, and the DRC of the routed block eghv_ctrl, whose rows share rails in both flips.
   * - 4
     - OpenROAD-flow-scripts always resizes, buffers ports and builds a clock tree, and stops on a library with no buffer cell.
     - high
     - The block flow drives OpenROAD directly, with no resizer or clock tree step.
     - signoff routed on eghv_ctrl (DRC and LVS of the block).
   * - 5
     - Staggered taps meet a double-height cell every 10 um, so the storage cells cannot be placed.
     - high
     - eg_tap columns are aligned in every row at 36 um, and storage cells carry their own ties.
     - The spec check ``tap_pitch`` (half the pitch within LU.a and LU.b), the column tests in ``tests/flow.test``, and the DRC of eghv_ctrl, whose deck runs LU.a and LU.b. eg_rhllat_1 ties its own wells with three ptap columns and an ntap in each of its four NWell islands, and ``template::end`` refuses a double-height cell without a column or with an untied island (``tests/template.test``). It is 32.64 um wide, within the 35 um between tap columns, and signoff routed places it in eghv_ctrl.
   * - 6
     - The PMOS writers of the RHL cannot pull S4 low against W/L = 2.5 holders on weak-zero gates, and no test wrote the latch.
     - high
     - The transcription test writes each value over the other at tt and ss, and the writers' connection is chosen by that test.
     - ``rhl-write-tt-from-q1``, ``-from-q0`` and their ss twins in ``tests/rhl.test`` write each value over the other within one 10 ns transparent phase and check every storage node and Q 10 ns after CLK rises. The paper's PMOS writers alone cannot write a 1 into S4 and S8, so the schematic gives those two writers an NMOS each (TW4 and TW8), as ``doc/rhl_transcription.rst`` records with the other candidates.
   * - 7
     - A weak zero near 0.90 V turns on NMOS devices that the paper lists as off, so a device-by-device test can never pass.
     - medium
     - The transcription test judges branches and the leakage-only supply current in each stored state.
     - ``rhl-hold-CORNER-qV-clkC-dD`` in ``tests/rhl.test``, twelve states at tt and ss. Every branch with a device the reading turns off holds a device below its threshold, every device on towards its own rail has the overdrive ``on_margin_v``, the weak zeros stay below ``weak_zero_max_v`` and the supply current below ``hold_supply_max_a``. The test prints the weak-zero levels.
   * - 8
     - A bench that holds only sg13g2_dlhq_1 is not measured by signoff.
     - high
     - One bench, upset_ref, holds eg_dlat_1 and runs the kit cell at its own supply.
     - The upset_ref rows, pending until step 3. The engine that upset_ref will call runs any latch of the bench definitions, as the ideal latches of ``tests/upset.test`` show.
   * - 9
     - S4 and F4 are the drain and source of one transistor, so no ptap can lie between them.
     - high
     - Drains are taken from the CDL's drain terminal, and one device's own channel is outside the rule. TN2 is a separate island.
     - eg_rhllat_1 draws TN2 as an island of its own across a ptap column from every S4 diffusion, joined to TN6's source in metal, and TN10 likewise from S8. ``hardening/pairs_qa.tcl`` reads the built layout in Magic and measures the drains of (S4,F4) 2.652 um apart and those of (S8,F10) 2.649 um apart, each pair with a ptap column between, counting only islands that some device drains (``doc/pairs_qa.rst``). ``pairs-qa-facing-apart`` in ``tests/pairs_qa.test`` keeps a source that faces its drain across the device's own channel outside the rule, and ``pairs-qa-facing-shared`` fails an F4 drain on that source strip at 0.45 um. The planted fault s4_f4_close moves TN2 onto the F4 strip of TN6 in a copy, and signoff's faults check requires both rhl_pairs_untapped and rhl_pairs_spacing to fail on it.
   * - 10
     - upset_rhl needs at least 620 runs a corner against the first cap of 400.
     - high
     - The run count is computed from the spec lists before a bench starts, against locked caps of 800 and 500.
     - ``upset::count`` in ``hardening/upset.tcl`` counts the settle runs, controls, ladders, top runs and pair grids before the strikes start and stops past the cap (``upset-count-at-cap``, ``-past-cap``, ``-mixed``, ``-empty`` and ``-garbled-*`` in ``tests/upset.test``, and ``upset-rhl-count`` for the real bench). upset_rhl prints ``runs`` for the rhl_runs row, judged on the schematic (``doc/upset.rst`` gives the counts). ref_runs waits for step 3.
   * - 11
     - Timed runs of characterisation and upset benches exceed the 60 minute CI limit.
     - high
     - Runs start from the settled hold state at a 20 ps step, corners run side by side, and every stage prints its count and time.
     - ``.ci/run`` prints the time of each stage. upset_rhl prints its run count and time at each corner, and the closing note of step 2b gives them. The reference bench of step 3 adds its own.
   * - 12
     - With TP6 open, S2 is never written, so the S2 bench catches the fault at zero charge whatever the injection does.
     - medium
     - Every case has a zero-charge control and counts as unwritten when it fails. upset_rhl_s2 starts from the intact cell's hold voltages.
     - One control per stored value and corner, whose failure makes every case of that value unwritten (``upset-unwritten`` in ``tests/upset.test`` runs latches with no write path and gets 8 unwritten cases and no flip). upset_rhl_s2 reads the hold voltages that ``make hold`` writes from the intact CDL into build/, and the fault tp6_open is caught by ``rhl_s2_flips`` in every signoff run. The rhl_unwritten and rhl_s2_unwritten rows are judged on the schematic.
   * - 13
     - The locked counts sat below the lists they guard, so a bench that drops nodes still passed.
     - medium
     - cases >= 36, pairs >= 6 and missing = 0 are locked.
     - upset_rhl counts and names every listed node or pair that the netlist lacks or that touches no diffusion (``upset-plan-missing-*``, ``upset-plan-no-diffusion`` and ``upset-missing-run``, where one missing name gives missing = 1). The rhl_cases and rhl_missing rows are judged on the schematic. pairs_qa counts the guarded pairs it measures for the pairs >= 6 row and names every listed pair whose drains it cannot find (``pairs-qa-missing`` gives missing = 1 for one absent node, and ``pairs-qa-all-missing`` stops the QA when no pair is left to measure).
   * - 14
     - Taps placed every 20 um put a row's taps 40 um apart.
     - low
     - Replaced by the aligned columns of item 5.
     - As item 5.

The ptap of item 3 sits at y = 0.19 to 0.53 um, not at 0.13 to 0.43 um as first planned. Two eg_tap cells in rows that share the VSS rail put their ptap implants 0.20 um apart at the planned height, against the 0.31 um of pSD.b, and the implant around a 0.30 um tall ptap was below the 0.25 um2 of pSD.k. At 0.19 um the implants of the two rows are 0.32 um apart, and the NMOS gates of the row below stay 0.46 um away (pSD.j1 asks 0.40 um). The tap contacts sit on the cell's centre line (x = 0.48 um), which is a site edge, instead of on the two site centres. Contacts at 0.24 and 0.72 um need the diffusion to reach within 0.09 um of the cell side, and two eg_tap cells side by side then failed Act.b. Every contact stays on the site grid, so the taps of two rows still land on each other or a whole site apart.

The routed block showed one more fault, which the first review did not list. ``initialize_floorplan -additional_sites eghv_dbl`` adds double-height rows in both orientations, and pdngen took the bottom edge of a flipped double-height row for a VDD rail, which shorted VDD to VSS (found by the LVS of signoff routed). The flow takes those rows out while the grid is built and puts them back before placement.

Second review
-------------

The four cases of the second reading concerned parts that were not built then. Each held for the plan as written, by reasoning on the plan and the specification (no simulation was possible without the cells). Each stands on the pending list under the key given until its part is built, and the rule below belongs to the part. Case 4 is now covered by the upset engine and case 3 by the pairs QA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20 16

   * - #
     - Case
     - Rule for the part
     - Pending key
     - Status
   * - 1
     - The slave of eg_rhldff_1 needs a clock inverted inside the cell. A 1000 fC strike on that inverter's NMOS drain opens the slave's writers while D differs from the stored value, and no bench strikes clock nodes.
     - The two modules of the slave are driven from separate clock inverters, and the upset bench runs on eg_rhldff_1 too, striking every internal clock node while D is opposite to the stored value.
     - library:case:dff_clock_strike
     - not built yet
   * - 2
     - While eg_rhllat_1 is transparent, Q follows D through TP20/TN20 before the weak writers have set the storage nodes, so a setup time judged on Q alone is too short.
     - Setup, hold and least pulse width also require Q and every storage node to hold the new value at the end of the hold phase after the closing edge.
     - library:case:setup_storage (for eg_rhldff_1)
     - ``char::judge_run`` passes a setup, hold or pulse width point only when S1 to S8 and Q end the hold phase on the new value's side, at least 5 % of the supply from half of it, and ``char::read_search`` judges every run of a session again. ``tests/char_latch.test`` refuses a run where Q is right and one node is half written. On the drawn latch the storage nodes, not Q, bind the setup, which is 11.9 ns at tt for a falling D while Q follows D within half a nanosecond. The row stays for the flip-flop, which is not built yet.
   * - 3
     - The writers TP16 to TP19 conduct both ways, so whether their S4 or S8 diffusion counts as a drain in pairs_qa depends only on the CDL's terminal order.
     - pairs_qa counts both ends of every writer and transmission-gate transistor as drains.
     - (was library:case:writer_ends)
     - ``hardening/pairs_qa.tcl`` counts both ends of every transistor gated by a clock as drains where neither end is a supply, the clocks being CLK and the nets that inverters drive from it. ``pairs-qa-writer`` and ``pairs-qa-writer-swapped`` in ``tests/pairs_qa.test`` give the same result for a writer listed in both CDL orders, and ``pairs-qa-drain-order`` and ``pairs-qa-drain-clocked`` show the rule at work on one device.
   * - 4
     - After 230 single-node runs and 36 named-pair runs, the 800-run cap leaves room for about 29 close pairs, fewer than a compact double-height latch is likely to have within 2.0 um.
     - The run count of upset_rhl is worked out from the floorplan of eg_rhllat_1 before the cell is drawn. Pair strikes that push either node towards the rail it already holds may be left out, because the single-node sweep covers them.
     - (was library:case:pair_budget)
     - ``hardening/floorplan.tcl`` gave the close pairs of the sketch in ``doc/rhl_transcription.rst`` (Floorplan) before the cell was drawn. upset_rhl now takes them from the pairs table that ``hardening/pairs_qa.tcl`` measures on the drawn cell (61 pairs against the sketch's 58), and ``upset::count`` counts the bench from them before it starts. ``doc/upset.rst`` gives the count against 800 and the runs that the pruning saves. ``upset-rhl-count-tt`` and ``-ss`` hold the count of the real bench.

Review of the step 2 plan
-------------------------

A reading of the step 2 plan against its work items found five faults between the parts. The plan carries every fix. This table gives each with the test or run that covers it, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - S4 is also the drain of the holder TP4 in the PMOS band, 1.24 um from F4's drain (TN2) across the band gap, where no ptap can lie, so (S4,F4) and (S8,F10) fail the layout rule on the intact cell.
     - high
     - TN2 is drawn across the central ptap column from every S4 diffusion and joined in metal (TN14 likewise from S8), and the QA counts a node's drains in both bands.
     - The drawn eg_rhllat_1 (``layout/eg_rhllat_1.tcl``, ``doc/rhl_layout.rst``) puts TN2 on track 18 across cell-1's ptap column from every S4 diffusion and TN10 on track 49 across cell-2's from every S8 diffusion. ``tclsh hardening/floorplan.tcl drawn`` on the strips that the layout build records gives (S4,F4) 2.652 um and (S8,F10) 2.649 um between drains, with a column between each, and counts a node's drains in both bands (``floorplan-drawn-latch`` and ``floorplan-drawn-hand-s4-f4`` in ``tests/floorplan.test``). ``hardening/strips_check.py`` holds the recorded strips to the cell's GDS (``strips-check-built``). ``hardening/pairs_qa.tcl`` reads the layout itself in Magic, counts a node's drains in both bands (``pairs-qa-bands`` fails a node whose PMOS drain lies 1.24 um above its partner across the band gap) and passes every pairs_qa row on the drawn cell (``pairs-qa-latch``). ``pairs-qa-latch-second-measure`` finds the same guarded distances and close pairs in the recorded strips.
   * - S2
     - Single nodes alone fill most of the 800 runs of upset_rhl, and the close pairs that the band gaps create add hundreds more.
     - high
     - One zero-charge control per stored value and corner, single strikes towards a held rail run once, close pairs only where both nodes are pushed away, ladder and bisection in one session, and the count worked out from the floorplan.
     - ``hardening/upset.tcl``: one control per stored value, a single top run for a strike towards the held rail, close pairs pruned where a node cannot be pushed away, and the ladder and bisection of every case in one ngspice session for each stored value. ``upset-plan-*`` and ``upset-count-*`` in ``tests/upset.test`` cover the pruning and the count, ``upset-cap-*`` the bisection stopped at the cap. ``doc/upset.rst`` gives the runs and times per corner.
   * - S3
     - Setup and hold searches of the latch at 3 s a run overrun the characterisation budget.
     - medium
     - A latch run is timed on the schematic before the timing models are planned, and every search runs in one session.
     - ``char/latch.tcl`` runs each kind of search and edge of D as one ngspice session over its nine grid points, each point starting from its neighbour's result. On the extracted cell the 36 setup and hold points took 99 to 105 runs a session (11 to 12 a point) and the six pulse widths 35 runs a session, 0.4 s to 0.8 s a run. The searches took 316 s at tt and 393 s at ss, and the whole characterisation of eg_rhllat_1 427 s and 512 s, run side by side on a shared machine (183 s and 239 s for the searches on a quieter one). ``doc/latch_timing.rst`` gives the runs and times of every step. In CI on two cores (commit ed2bde6) the latch took 336 s at tt and 443 s at ss, of which the searches 245 s and 344 s, beside the block's place and route (306 s). The build stage then took 702 s, the suite 292 s and signoff 478 s, 1473 s in all.
   * - S4
     - signoff refuses a fault whose fails key is the whole row while only the schematic item of that row passes.
     - medium
     - tp6_open named ``spec:rhl_s2_flips/schematic`` until the layout existed, and names ``spec:rhl_s2_flips`` since.
     - ``[[fault]] tp6_open`` in ``signoff/eghv.toml`` with fails = ``spec:rhl_s2_flips``. Its patch opens TP6 in the schematic and the layout alike, and signoff remakes the layouts of the copy before it extracts it. signoff's faults check passes on it in every run (``doc/upset.rst`` gives the critical charge of S2 with the fault).
   * - S5
     - Every way to make the latch write departs from the paper somewhere (diffusion types, node count or sizes), and the choice was not judged on that.
     - high
     - Candidates are judged on write margin and on what they change of the paper, and the smallest departure is chosen and recorded.
     - The comparison table in ``doc/rhl_transcription.rst``. The chosen NMOS writers TW4 and TW8 touch only S4 and S8, which already carry NMOS diffusion, so no node changes its type. ``rhl-sensitive-undriven-q1`` and ``-q0`` check the paper's lists and counts on the chosen schematic, and ``rhl-write-*`` its write.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 33 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A 0 written over a long-held 1 needed 54.9 ns at ss, 3.0 V and 25 C, past the slow Liberty.
     - high
     - TC1 and TC7 cut the holders of S1 and S5 while CLK = 0.
     - Bench write_rhl, rows rhl_write_*.
   * - L2
     - (S3,F5) and (S7,F11) pulled down at Q = 0 flip the latch at tt and ss, after a write or a long hold. upset_rhl strikes F5 and F11 upwards from its start.
     - medium
     - None yet.
     - library:case:rhl_long_hold, until the bench strikes from a real write.
