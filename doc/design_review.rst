Design review
=============

This table records the findings of the design review of the architecture (R1 to R11), two of the template and its checks (T1 and T2), two from a second review of the SSVBB architecture (C1 and C2), ten of the characterisation (K1 to K10), nine of VBB_INV_X1 (P1 to P9), six of pin access (V1 and A1 to A5), two of the first block's flow (V2 and V5), one of the build (W1), one of fill (W8), six of the routing channel (G1 to G6), eight found while SSK_DFFR_X1 was drawn and simulated (D1 to D8), two from the review of the retention flip-flop (F1 and F2) nine found while the retention flip-flop was drawn and simulated (E1 to E9) three found while it was measured beside the kit's flip-flop (H1 to H3), seven of the second and third rounds of the architecture's review that the flip-flop's characterisation answers (V3, V4 and X1 to X5), fourteen found while it was characterised, signed off and placed (L1 to L14), and one of the documents (N1). A1 to A5 come from a review of the pin-access change by a reviewer who had no part in it, with runs of the kit's DRC deck on synthetic cells and a sweep of device widths. P1 to P5 were found while it was drawn, and P6 to P9 come from a review of the change by a reviewer who had no part in it, in runs of the generator and the kit's DRC deck on altered copies. K4 to K10 come from a review of the characteriser and its views by a reviewer who had no part in them. G1 to G6 come from a review of the routing channel by a reviewer who had no part in it, made while the router was written, with runs of the kit's DRC deck on small layouts. Each row gives the failing case, the fix in the design or the reason there is none, and the check that will catch a regression. Checks named in the last column belong to ``signoff run signoff/ssvbb.toml`` unless stated otherwise. Parts that are not built yet are given by their row key in ``signoff/pending``.

Figures in the failing cases of R4 to R8 come from one-off schematic-level ngspice runs with the kit's PSP models, made for the design review of the architecture. None of them is from an extracted cell.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - Sleep pins drawn edge to edge join S and SB of abutted cells that hang on different buffer branches. Routing then reports shorts and the routed LVS merges the nets.
     - S and SB pins end 0.09 um (half of M1.b) inside each cell side, and the router makes every join.
     - abutment and lef checks of every row cell, the pin ends in ``tests/test_lef.py`` and ``tests/test_draw.py``, and the routed check of the first block, where S and SB each join 208 cells
   * - R2
     - high
     - ``signoff validate`` rejects an analog configuration with only the typical and slow corners, because it needs a typical corner and two process extremes. Every CI run would end in SIGNOFF ERROR.
     - The study configuration declares the fast corner as well, and its rows name ``corners = [typ, slow]`` with the reason.
     - pending ``plan:study:config``
   * - R3
     - high
     - The kit's ``ntap1`` draws nBuLay around the tie. A pocket tie then needs NBL.d (2.20 um) to the row NWell across a 1.80 um gap, as well as NBL.e and NBL.c, so a VBB cell fails DRC alone and in abutment.
     - Ties are drawn by the generator from Activ, Cont, Metal1 and NWell or pSD. PCells are used only for ``nmos`` and ``pmos``.
     - drc and abutment of TAP and VBB_INV_X1
   * - R4
     - high
     - With the output-stage NMOS sleep gate of the flip-flop on S instead of SB, the state is still held. Sleep leakage moves by 3.9 pA at tt (26 pA at ss) and the falling clock-to-Q by about 7%, which no limit with normal margin catches.
     - The retention bench checks the state of every sleep device through the labelled stack nodes. A bypassed node lies within 5 mV of its rail in active mode, and the node of every off network with the supply across it rises above 5 mV in sleep (X1). With out_MNS on S in the extracted netlist, ``retention_ssk_dffr_x1_active_out_node`` reads 30.2 mV (typical) and 31.7 mV (slow) against at most 5 mV. The planted fault itself cannot be drawn (L5).
     - ``retention_ssk_dffr_x1`` rows, ``test_output_sleep_gate_on_s_reads_past_the_limit``, ``test_stack_nodes_are_labelled``, pending ``ssvbb:faults:s_for_sb_gate``
   * - R5
     - high
     - After SB falls the stack node is kicked to about -46 mV and the stack current takes about 200 us to settle (28 pA at 1 us, 2.78 pA settled). A leakage read within 1 us of sleep exceeds the active figure of a good cell. A ``gmin`` check cannot fail, because the PSP models ignore ``gmin``.
     - Leakage is taken from ``.op`` with the stored state set by ``.nodeset``, and compared once with the end of a 200 us transient at tt. There is no ``gmin`` check.
     - Liberty leakage of every state from ``.op`` in ``ssvbb.characterise``, simulated again by the arcs check. The 200 us comparison is pending ``plan:bench:study``.
   * - R6
     - medium
     - In sleep with A = 1 the SSK inverter draws 10.9 pA from VDD while A delivers 15.5 pA of gate tunnelling current (41% of the total). VDD current alone undercounts static power and skews one input state against the other.
     - Static power is the sum of V times I over every source (VDD, A, S, SB), and the gate share is reported beside it.
     - Liberty leakage uses the same sum, which the arcs check simulates again state by state (SSK_INV_X1, sleep with A = 1: 30.9 pW, of which 17.9 pW from the inputs, at the typical corner). The study part is pending ``plan:bench:study``.
   * - R7
     - medium
     - A clock made as CLK AND SB captures D whenever SB rises, so there is no setup or hold boundary to characterise. A wake with CLK high gives an extra capture that STA does not see.
     - The flip-flop latches SB while CLK is low, which makes SB a synchronous enable with setup and hold to the rising CLK.
     - logic and arcs checks of SSK_DFFR_X1 (SB setup and hold at one grid point), the wake with CLK high in ``retention_ssk_dffr_x1``, and ``make schematic-bench``
   * - R8
     - medium
     - At ss and 125 C the drain current of a 0.56 um PMOS falls from 214 pA at 0 V to 102 pA at 0.6 V and turns up at 0.65 V. The source current changes sign near 0.48 V through junction leakage, so a sweep to 0.6 V read at the source fails the monotonic row.
     - The sweep reads drain current from 0 to 0.5 V in 0.05 V steps.
     - spec rows ``vsb_nmos_step`` and ``vsb_pmos_step`` at both corners, and ``tests/test_vsb_sweep.py``
   * - R9
     - medium
     - Cross-checks that rerun a deck with another time step or ``gmin`` compare the deck with itself. They miss a swapped input state or a factor of 2.
     - ``sg13g2_inv_1`` runs through the characteriser and the study benches and is compared with the kit's Liberty for leakage in each input state and one delay point at each corner.
     - ``make kitcompare`` in ``make test`` and ``tests/test_kitcompare.py``, where a swapped state, a delay just past 10 % and a leakage just past a factor of 1.35 are each caught. The study part is pending ``plan:bench:study``.
   * - R10
     - high
     - Ten flip-flop constraint tables per corner on a 4 x 4 grid, with about ten bisection steps each, need about 1,700 runs (57 CPU minutes a corner). On 2 cores that gives 65 minutes of CI against the 60 minute limit.
     - Constraint tables are 3 x 3 with bisection seeded from the neighbouring point, budgets are in CPU minutes, and every step prints its wall time, its CPU minutes and ``nproc`` in the CI log. A setup and its hold share one process, and the hold starts from the setup's boundary mirrored (V4, X5).
     - the budget line of ``make characterise`` and the step lines of ``make test``, ``test_search_from_a_near_seed_takes_four_runs``
   * - R11
     - medium
     - A platform that replaces only the cells keeps the ihp-sg13g2 ``make_tracks.tcl`` (Metal2 tracks at 0.42 um), ``pdn.tcl`` (0.44 um rails) and ``tapcell.tcl`` (no taps). Pins on the 0.48 um grid then block two tracks, and the block fails latch-up spacing.
     - ``ssvbb.platform`` writes all three files from the rule file into the generated platform, with 0.30 um rails, Metal2 tracks 0.24 um into the row and TAPs at the row ends and at half the pitch.
     - ``tests/test_platform.py`` (values from the rule file, tracks on the pin grid of the block's real core, TAPs within reach), the routed check (TAP used, DRC clean) and ``ssvbb.tapcheck`` in ``make block``
   * - T1
     - medium
     - The row is 7.56 um high where the SSVBB architecture expected 6.30 um. The S and SB tracks are the second Metal1 tracks from each rail, and the rail-side diffusion of sleep cells must pass under them to a contact zone beside the rail.
     - None. The height is derived by the template loader and documented in the Row template reference (section Height).
     - template loader tests (``tests/test_template.py``)
   * - T2
     - medium
     - Sign-off takes the bodies of a tapless cell as tied by the row's taps and does not judge the ties of TAP in its own cell, so a TAP whose tie misses its well passes every cell check until a routed block exists.
     - The routed check of the first block runs LVS on rows of every cell between TAPs and compares the body of every transistor. The own row check (``ssvbb.rowcheck``), which stood in until a routed block existed, is retired. A TAP without its substrate tie is not caught in the first block, because the guard rings of its VBB_INV_X1 cells tie the same substrate to VSS within 20 um of every NMOS, so LVS matches and LU.b holds.
     - routed check, planted fault ``tap_without_nwell_tie`` (routed LVS must fail). The planted fault ``tap_without_substrate_tie`` is not caught and is listed in ``signoff/pending``.
   * - C1
     - high
     - Liberty times only SB against CLK. S and SB reach each cell through separate buffer branches, so S can rise before a capturing edge while SB still enables it. The D and clock-to-Q tables (taken at S = 0) then no longer hold, and a wrong bit can be retained with no timing report.
     - The first fix, setup and hold of S to the rising CLK, cannot be characterised, because a capture with S = 1 is slow however early S rose (X2). S and SB therefore change one clock period apart: sleep entry lowers SB and raises S on the next edge, and wake lowers S and raises SB on the next edge, so S is 1 only while every flip-flop is disabled. Liberty has no S constraint. The ``sleep_sequence`` bench runs the order on the extracted cell and prints the captures with S raised an edge early. A block timing run that checks SB at every flip-flop and S within half a period of SB waits for the flip-flop in the routed block (L11).
     - ``sleep_sequence`` rows at both corners, pending ``plan:review:C1`` and ``ssvbb:routed:uses/SSK_DFFR_X1``
   * - C2
     - high
     - The block's ``sleep`` input drives the INV_X1 and BUF_X4 tree directly. When it changes near a rising CLK, flip-flops on early and late branches stop on different edges, and the PRBS register holds a mix of two states.
     - Not built yet. A sequencer of three SSK_DFFR_X1, held active through TIELO and TIEHI, synchronises ``sleep`` in two stages and delays it by one more. It gives SB = !(q2 | q3) and S = q2 & q3, so S and SB change one clock period apart, and the tree is timed from it. The sequencer is a hand-written netlist module that the pass connecting S and SB to the tree must skip (finding B2 of the architecture's design review). The block description states how many clock edges must pass after ``sleep`` changes before CLK may stop.
     - pending ``plan:review:C2``

   * - K1
     - medium
     - The characteriser's falling delay of ``sg13g2_inv_1`` at 0.0966 ns and 0.0234 pF is 12.6 % (typical) and 11.4 % (slow) under the kit's Liberty, past the 10 % limit. The whole table agrees within 1 % for the fastest input into the heaviest load and differs most where input and output slews are alike.
     - None. A one-off probe that drove A through a kit inverter came within 1 % of the kit at three grid points, so the kit's tables follow an inverter-shaped input edge. The library keeps the straight ramp that sign-off simulates, and the rows stay listed.
     - ``make kitcompare``, pending ``plan:second_source:typ_1p20V_25C/delay/fall`` and ``plan:second_source:slow_1p08V_125C/delay/fall``
   * - K2
     - low
     - Liberty split the mode-change energy of S and SB evenly between the two pins, as if they switched together. Under the sleep order they switch a clock period apart, so a power tool that toggles one of them would count half of the wrong figure.
     - Each sleep pin is characterised alone with the other at the level that the order gives it (S moves with SB low, SB with S low), and each pin's ``internal_power`` holds its own edges (B4).
     - arcs check (energy of S and SB), ``test_each_sleep_pin_moves_with_the_other_at_its_step_level``, ``test_sleep_energy_reads_only_its_own_pin``
   * - K3
     - low
     - Every arc starts from the operating point, so the stack nodes of a sleep cell start where a long idle leaves them. An edge that follows another within nanoseconds starts from other stack-node voltages and can differ from the table.
     - None. The start state is the one that sign-off simulates, and it is the case of a cell that idles long. A one-off ngspice run of the extracted SSK_INV_X1 in sleep at the typical corner (0.0966 ns, 23.4 fF, edges 5 ns apart) gave 339.6 ps and 269.3 ps for the second and third edges against 341.5 ps and 270.8 ps in the table, so the table is the slower case there.
     - arcs check

   * - K4
     - high
     - The Liberty listed leakage only for the two modes. OpenSTA weighs each ``leakage_power`` by the probability of its ``when`` and gave the rest of the weight to ``cell_leakage_power``, the greatest state, so a one-off run showed the same 52.5 pW for an awake and a sleeping SSK_INV_X1 at the typical corner.
     - Leakage is characterised in every state of S and SB, the two where they are equal included, so the states cover every input. The Characterisation page (section Use in a block) says that power runs set the duty of S and SB, because case analysis does not change leakage.
     - ``test_leakage_states_cover_every_sleep_pin_state`` and the leakage items of the arcs check
   * - K5
     - medium
     - A 2 % settling margin let the output end short of its rail at large loads, and the load's full C V\ :sup:`2` was still subtracted. ``rise_power`` at the slow corner in sleep fell from 3.1 fJ to 0.69 fJ at 0.3 pF, and was 10 % low near ``max_capacitance``. The arcs check takes energy at 1 fF only and did not see it.
     - The window grows to 120 ns per pF, an output more than 1 % from its rail fails the run, and the load's share is C times VDD times the output voltage at the end of the window.
     - ``test_rising_output_is_charged_to_its_final_level`` and ``test_output_just_short_of_its_rail_fails``
   * - K6
     - medium
     - The datasheet said the sleep devices bypass the rail-side halves for every cell, which is false for VBB_INV_X1.
     - The side is taken from the schematic, from whether a sleep device touches an output.
     - ``test_sleep_devices_beside_the_output``
   * - K7
     - medium
     - A non-unate arc (SSK_XOR2_X1, the select of SSK_MUX2_X1) stops the whole characterisation. The kit names a mux select S, which this library reserves for the sleep pin.
     - None yet. The characteriser refuses non-unate arcs until those cells are drawn, and SSK_MUX2_X1 must name its select otherwise.
     - ``test_non_unate_arc_is_refused``, pending ``plan:cell:SSK_XOR2_X1`` and ``plan:cell:SSK_MUX2_X1``
   * - K8
     - medium
     - Pin capacitance was taken with the other inputs low, which holds the output of a NAND-like input still and leaves out its Miller charge. On A of SSK_INV_X1 a held output gave 3.05 fF against 3.59 fF.
     - Each input is taken in every state of the other inputs in which the output follows it, and the greatest charge is used.
     - ``test_capacitance_runs_in_sensitising_states`` and the capacitance items of the arcs check
   * - K9
     - low
     - The Verilog model gives X while S equals SB, where the transistors still compute the function. In a block whose S and SB come from different buffer branches, a mode change shows a short X window that the silicon does not have.
     - None. The X is kept so that a gate-level simulation shows where the sleep nets disagree, and the datasheets say that the cell still computes there. The synchroniser of C2 is to keep mode changes away from capturing edges.
     - ``tests/test_verilog.py`` (Icarus run of the model), pending ``plan:review:C2``
   * - K10
     - low
     - The mode-change energy picked the greater figure for entering and for leaving sleep independently, so a cell with several inputs could get a pair of edges that no sleep period has.
     - Both edges are taken from the input state whose full period costs most.
     - ``test_sleep_energy_takes_both_edges_of_the_costliest_cycle``
   * - P1
     - medium
     - The implant of the pocket PMOS reaches 0.30 um beyond its gate (pSD.i) and comes within 0.22 um of the substrate ring's implant, under pSD.b (0.31 um). The ring's implant at pSD.c1 round a 0.20 um strip is 0.26 um wide, under pSD.a. The template's band stack checks neither.
     - The ring's implant grows upward to 0.31 um, and the pocket PMOS implant is drawn as one piece with it.
     - drc of VBB_INV_X1, ``test_ring_implant_width``
   * - P2
     - high
     - XN of VBB_INV_X1 has three device ends, so it takes two NMOS columns. With Y between them, XN cannot be joined in Metal1, because Y must leave upward and the full-width SB track closes the way below.
     - The stick places Y at both ends of the NMOS row, so that XN joins over the VSS column, whose diffusion leaves downward under the SB track.
     - lvs of VBB_INV_X1, ``test_vbb_rows``
   * - P3
     - high
     - A gate poly across the ring's P+ Activ would make a device there, and a closed ring leaves the A gates of the pocket and the PMOS row no other way in.
     - The ring is open at the top. The A poly runs from the NMOS gates round the right side of the ring, and a gate of another net in its way stops the generator.
     - drc and lvs of VBB_INV_X1, ``test_other_gate_in_the_way_stops``
   * - P4
     - high
     - sign-off names the row NWell of a tapless cell after its PMOS bodies only where all of them share one net. With MP2 on XP the row NWell of VBB_INV_X1 stayed unnamed and lvs failed, although a row with TAP matches in the kit's LVS deck.
     - The row NWell of a pocket cell carries a VDD pin on NWell.pin, the net that a TAP ties it to. In a routed block only the TAP's tie joins the well to VDD.
     - lvs of VBB_INV_X1, ``test_row_well_named_vdd``, routed check and planted fault ``tap_without_nwell_tie``
   * - P5
     - medium
     - Metal1 from the ring cannot reach VSS, because the SB track spans the cell.
     - The ring's left side continues in P+ Activ under the SB track to a contact in the VSS contact zone, pSD.d clear of the NMOS diffusion.
     - lvs of VBB_INV_X1, ``test_ring_tied_to_vss_beside_the_rail``, ``test_ring_tie_to_nmos``
   * - P6
     - medium
     - The pocket tie was drawn without complaint where it breaks the cell. A tie in the column of MP2's XP diffusion merged into it and left the pocket untied (lvs failed, the kit's DRC reported only M1.d). Under a pocket device narrower than 0.41 um the tie fell under Act.d. A stick without a pocket tie was refused only by an unrelated check.
     - The generator refuses a tie nearer than Act.b to a pocket device and pocket devices whose bodies differ, and it grows the tie upward to Act.d. The stick needs exactly one pocket tie, whose net is still not compared with the schematic, so that a misplaced tie reaches lvs.
     - ``test_tie_on_the_pocket_device``, ``test_tie_to_pocket_device``, ``test_narrow_pocket_device_keeps_tie_area``, ``test_pocket_devices_on_two_bodies``, ``test_pocket_needs_one_tie``
   * - P7
     - low
     - The Vsb step ratio keeps its value when the current changes sign, so a drain current read the wrong way round passed both step rows.
     - The four current rows require a positive drain current.
     - spec rows ``vsb_nmos_off_0mv`` to ``vsb_pmos_off_500mv``, ``test_reversed_sense_fails_the_current_rows``
   * - P8
     - low
     - The pocket geometry tests compared the layout with the generator's own rule constants, so a wrong NW.e constant (0.20 um) broke the kit's DRC while they passed.
     - The generator takes NW.c, NW.e, NW.f, pSD.a, Act.b and Act.d from the loader's table of kit rules, and the tests state the rules in nm.
     - ``tests/test_pocket.py``
   * - P9
     - low
     - The loader did not check the pocket clearance. Below 0.90 um the pockets of abutted cells break NW.b1, and only abutment DRC would have found it.
     - The loader requires twice the clearance to reach NW.b1 and the clearance to hold the ring with half of pSD.b.
     - ``test_abutted_pockets_keep_nw_b1``, ``test_ring_implant_clear_of_abutted_ring``
   * - V1
     - high
     - The kit's Via1 has a Metal1 pad of 0.29 x 0.21 um, wider than the 0.16 um track. A pad on the S track of SSK_INV_X1 (y = 6.72 um) spans 6.615 to 6.825 um, which left 0.155 um to the PMOS band Metal1 at 6.46 um and 0.17 um to the VDD zone stubs at 6.995 um, both under M1.b (0.18 um). SB was the mirror case. No crossing of either sleep pin took a via in either orientation, so no block of these cells could be routed clean.
     - Band Metal1 keeps 0.285 um (M1.b and half the pad) from each sleep-track centre, so it ends at 6.435 um and starts at 1.125 um, and the Activ bands stay. The loader rejects a smaller clearance. The generator finds the crossings of every pin where the pad fits in either orientation and stops on a pin without one. On SSK_INV_X1 a pad now fits between the zone stubs on three of the five crossings of each sleep pin.
     - ``make viacheck``, ``test_every_site_clean`` (the kit's DRC deck on every site of every cell, abutted on both sides) and ``test_every_refused_crossing_breaks_m1b``, ``test_old_clearance_breaks_m1b``, ``test_old_clearance_refused``, ``test_band_metal_leaves_room_for_via``, ``test_site_counts``, and the routed check of the first block (0 router violations, DRC clean)
   * - A1
     - medium
     - Each site was checked alone. Two legal sites of different pins could not be used together: a vertical pad one track below S stands 0.17 um from a horizontal pad on S, and two vias 0.42 um apart on one Metal2 track overlap in Metal2. No committed cell had such a pair, but nothing stopped a later cell from having only such pairs.
     - The generator also finds a pattern, one site and orientation on each pin, whose pads keep M1.b, cuts V1.b and Metal2 stubs M2.b, and stops on a cell without one. The proof places each cell's pattern as well.
     - ``test_no_pattern_on_one_track``, ``test_pattern_refuses_close_pads``, ``test_pattern_on_another_track``, ``make viacheck``
   * - A2
     - medium
     - Below 0.30 um the PCell moves its contacts out of the columns that the generator assumes, and the widened rail stub of a 0.15 or 0.20 um NMOS gave M1.a and M1.b errors in the kit's deck with no complaint from the generator.
     - The generator refuses devices narrower than 0.30 um (Cnt.a and twice Cnt.c). The rail stub grows away from the track before it widens, and the generator stops on a stub under M1.a or within M1.b of its neighbours.
     - ``test_narrowest_device``, ``test_rail_stub_height``, ``test_rail_stub_width``
   * - A3
     - low
     - A gate pin was a 0.64 um piece centred on one track, so A of both inverters and Y of SSK_INV_X1 offered the router a single site.
     - The gate pin reaches the next free crossing, and a diffusion net's stub is filled out to a second crossing where there is room. A has two sites on VBB_INV_X1. The generator still requires only one. In the routing channel a pin bar covers one crossing, so A and Y of SSK_INV_X1 are back to one site each (D5).
     - ``test_site_counts``
   * - A4
     - low
     - The site counts hold for Metal2 tracks at 0.24 um plus a multiple of 0.48 um. The kit's own track files put Metal2 at an offset of 0, where every crossing falls on a cell side.
     - The generated platform writes Metal2 tracks at 0.24 um plus a multiple of 0.48 um from the first row's origin.
     - ``test_tracks_fall_on_the_pins`` on the block's real core, and the routed check
   * - A5
     - low
     - The old-clearance test passed on one M1.b error anywhere, the result reader did not check that the via rules had run, the proof never abutted rows or flipped the cell with the vias, and the deck ran on every core.
     - The old-clearance test places one via to a row and requires the deck to report exactly the vias that the old cells refuse. The reader requires the deck's categories of the Metal1, Via1 and Metal2 rules. Proof rows abut with every second row flipped, the copy is mirrored as well, and the deck runs on one thread.
     - ``test_old_clearance_breaks_m1b``, ``test_rule_not_run``, ``test_every_site_clean``
   * - V2
     - high
     - OpenROAD's ``tapcell -distance D`` puts its first tap D from each row start and, in the checkerboard, a tap only every 2D in alternate rows. With D = 38 um a device at a row start lay 37 um from a tie and alternate rows had one tap in 76 um, against the 20 um of LU.a and LU.b.
     - ``tapcell.tcl`` gives ``-distance`` as half the TAP pitch (19 um) and places a TAP at both ends of every row. ``signoff run --early`` cannot judge the distance (pending ``early/ssvbb:placement:taps``), so ``ssvbb.tapcheck`` reads the placed database and requires row-end TAPs, a pitch of at most 38 um and no row point more than 20 um from a tie.
     - ``ssvbb.tapcheck`` in ``make block`` (farthest Activ 18.50 um), ``test_block_core_gets_taps_within_reach`` and ``test_stock_tap_distance_misses_the_latch_up_rule`` on the block's real core, ``tests/test_tapcheck.py``, routed check (TAP used, LU.a and LU.b clean)
   * - V5
     - medium
     - The stock flow runs ``repair_tie_fanout``, buffers the ports, runs ``repair_design`` and builds a clock tree. Without TIELO, TIEHI or a buffer in the Liberty the installed OpenROAD stops at each of them (``get_lib_cell``, RSZ-0022, RSZ-0110).
     - The first block has no constants, no buffers and no clock, so its flow leaves these steps out (``SKIP_REPAIR_TIE_FANOUT``, ``DONT_BUFFER_PORTS``, ``block/no_buffers.tcl``, ``block/no_clock.tcl``) and the block page says why. They return with TIEHI, TIELO and BUF_X4.
     - ``make block`` in CI, pending ``plan:cell:TIEHI``, ``plan:cell:TIELO``, ``plan:cell:BUF_X4``
   * - W1
     - high
     - The kit's PyCell library, when imported, writes preprocessed modules under fixed names (``via_stack_code_pre.py``, ``bondpad_code_pre.py`` and others) into the temporary directory, imports them and removes them. Sign-off builds the two faults at the same time, so one build removed a file that the other was about to read, and the faults group failed with ``FileNotFoundError`` in a clean-clone CI run and in two of six reruns on one build.
     - The project's one PCell helper (``draw.pcell_library``) imports the library with ``tempfile`` and ``TMPDIR`` pointed at a new folder of its own process. Afterwards it restores both and removes the folder. No other import of the library exists in the project. The other parallel runs were searched for the same pattern. Characterisation workers keep a run folder each with its own ``.spiceinit``, the kit's DRC and LVS runners write only into the run folder that the row and Via1 checks and their tests give each run, and the hdl21 export writes to standard output. None shares a file of a fixed name.
     - ``tests/test_pcell_import.py``: eight processes on one shared ``TMPDIR`` import the library together for 10 rounds and none may fail or leave a file behind, and the helper must restore ``tempfile`` and ``TMPDIR`` and remove its folder, also when the import ends in an exit. The faults group of ``signoff run`` in CI.

   * - W8
     - medium
     - The cells end their NWell at the cell side with P+ Activ 0.285 um inside it, under NW.c (0.31 um), and a one-site gap leaves two NWells 0.48 um apart. A cell beside a gap or at a row end is therefore not clean.
     - FILL1 and FILL2 carry the rails, the row NWell and the pSD band, the flow fills every gap with them, and a TAP stands at each row end.
     - drc, abutment and lvs of FILL1 and FILL2, ``tests/test_fill.py``, routed check (DRC clean with 650 fill cells)

   * - G1
     - high
     - A layer change needs free Metal1 and free poly in both neighbouring columns, so a net can pass a Metal1 line and a poly line of other nets only where they stand four columns (1.02 um) apart. In the first stick of SSK_DFFR_X1 each stage left both rows with its output in one column, 0.255 um from its input gate, and 8 of 43 nets had no route even with only the straight lines in place (the clock gates of eni were shut in between the Metal1 line of ENB and the poly lines of SB and EN).
     - Every stage leaves the PMOS row with its output at the left end and the NMOS row with its output at the right end, so no output is a straight line, and other nets change track in poly at the sleep devices. The Routing channel section of the Row template reference states the four-column rule, and a failed route names any cycle of vertical constraints.
     - routing of SSK_DFFR_X1 in ``make build``, ``test_stage_outputs_leave_the_rows_at_opposite_ends``, ``test_cycle_in_one_layer_is_reported``
   * - G2
     - high
     - The grid set aside the shapes of every terminal before the nets with a single column were dropped, so the Metal1 of 30 series nodes counted as free and tracks 3 and 15 inside the rows were offered. ENB was routed over the Metal1 of ``enf_n2`` at (7.44, 1.26) um.
     - Only a routed terminal's own shape is set aside, and only for its own entry, which must lie outside its device. Every other node must clear all shapes of the rows.
     - ``test_metal_and_poly_keep_their_spacing``, drc and lvs of SSK_DFFR_X1
   * - G3
     - medium
     - Layer changes of two nets on the diagonal, at (c, t) and (c + 1, t + 1), leave their poly pads 0.12 um apart under Gat.b. The router counted only the four neighbours in line.
     - The diagonal neighbours count as a conflict too.
     - ``test_diagonal_layer_changes_of_two_nets_conflict``
   * - G4
     - medium
     - A pad beside its own net's poly where that poly leaves the track in the next column leaves a notch of 0.04 um above or below the joint.
     - The gap between the pad and the next column's wire is filled on the side of the turn (E5 replaced the fill at the pad's full height).
     - ``test_pad_fill_only_on_the_side_of_the_turn``, ``test_metal_and_poly_keep_their_spacing``, drc of SSK_DFFR_X1
   * - G5
     - medium
     - Pin pieces on the first and last channel track had no legal Via1 site next to the rows' Metal1, pin bars 0.29 um tall on neighbouring tracks stood 0.13 um apart, and a pin net with only gate terminals had 0.0744 um2 of Metal1, under M1.d.
     - A pin is one bar round a Metal1 node, at least 0.32 um long and clear of the rows' Metal1 by M1.b, holding the upright pad over a Metal2 crossing within 0.25 um of the node. The net takes both neighbouring nodes, and bars of two nets on neighbouring tracks stand four columns apart.
     - ``test_pin_bar_reach``, ``test_pin_bar_keeps_from_the_sides``, ``test_pin_bars_of_two_nets_keep_apart_on_neighbouring_tracks``, ``test_every_pin_offers_a_via_site``, ``make viacheck``
   * - G6
     - low
     - The routing text looked only at Activ, promised tracks that the flip-flop's rail stubs closed, and said that SB never enters the channel, while the code joined the SB gates of the latch there and gave SB a channel pin piece as well.
     - The text follows the code, and the sleep nets are left out of the pins that the channel must place.
     - Row template reference, section Routing channel
   * - D1
     - high
     - In the PMOS row of a sleepy NAND2 every unbroken order puts the output between two columns of the stack node, whose join then closes the output's way down.
     - MP2B stands apart behind a diffusion break, so the output leaves the PMOS row at both ends of the stage. The NMOS row gets the same number of slots.
     - lvs of SSK_DFFR_X1, routing in ``make build``
   * - D2
     - high
     - Routing the failed net first and all others again did not converge on the flip-flop's 43 nets, nor did 20 seeded random orders. With the negotiated price past 1e15, the search compared ``total < total + 1``, which is false in floating point, and stopped relaxing every node.
     - Nets are routed by negotiated congestion with a history price on nodes in conflict, and an unreached node costs infinity.
     - ``tests/test_channel.py``, routing of SSK_DFFR_X1 in ``make build``
   * - D3
     - medium
     - The node between two series devices kept the PCell's contacts and a lone Metal1 of 0.26 x 0.275 um (0.0715 um2), under M1.d.
     - Its contacts and Metal1 are removed, and the node lives in the shared diffusion.
     - ``test_series_nodes_have_no_contact``, ``test_every_metal_piece_meets_the_least_area``, drc of SSK_DFFR_X1
   * - D4
     - medium
     - The Metal1 stub over a rail column grew to the tallest device of its row, so the 0.37 um output NMOS of the flip-flop lifted every VSS stub to 1.47 um and closed track 4 over the whole cell.
     - A stub grows only as far as its neighbouring devices reach, and is widened for M1.d where that is short.
     - drc of every cell, routing of SSK_DFFR_X1
   * - D5
     - low
     - SSK_INV_X1 offers one Via1 site on A and one on Y, down from two each (A3), because a pin bar now covers one Metal2 crossing.
     - None. One site meets the generator's requirement and the routed block.
     - ``test_site_counts``, routed check
   * - D6
     - medium
     - Two drawing tests failed. A one-slot inverter found no node for its gate pin that keeps three columns from its output line, and the three-slot cell with gate B between the two A gates had no room for the layer changes by which A passes B.
     - Since straight lines are laid only where they wall no net in (E1), the three-slot cell and the one-slot inverter with 0.30 um devices route. The one-slot inverter at the fold widths (0.50 and 0.80 um) still finds no node for its pin, and its two tests stay as tests that must fail (``test_at_fold_width``, ``test_wide_devices_keep_contact_endcaps``). INV_X1, a one-slot cell, will need the room for its pin.
     - pending ``test:draw:one_slot_gate_pin``, ``test_crossed_gates_through_the_channel``, ``test_narrowest_device``
   * - D7
     - high
     - The all-sleepy-stack SSK_DFFR_X1 was 39.36 um wide. TAPs stand at most 38 um apart (37.44 um in the first block), which leaves at most 37.04 um between two TAPs, so no block could place the cell, and with any cell beside it the kit's deck reported LU.a at its middle.
     - The data inverter and the master are power-gated behind one header and one footer (architecture, section Flip-flop), which leaves 100 devices. With the stages that drive one net sharing its diffusion, they take 61 slots. The cell is 31.68 um (66 sites) wide, inside the gap, and ``make viacheck`` places it beside every other cell. The aim of 31.2 um is not met (H3).
     - ``test_drawn_width_fits_between_two_taps``, ``test_width_just_past_the_tap_gap_is_lone``, ``make viacheck``, pending ``plan:cell:SSK_DFFR_X1:width_aim``
   * - D8
     - high
     - On the extracted layout the flip-flop was 1.77 to 1.90 times slower than its schematic (911 and 1059 ps at the typical corner), and at the slow corner Q and GCK settled after the testbench's sampling points, so three checks failed. The internal clock carries about 8.7 fF of channel wiring, driven by stacks of 0.30 um devices.
     - The clock-gate stages gckb and gck use 0.45 um NMOS and 0.56 um PMOS halves. The extracted cell then passes every check at both corners (839 and 869 ps at the typical corner, 1.68 times the schematic).
     - ``make schematic-bench`` with ``--netlist`` and ``--compare`` (not in CI, runs named on the SSK_DFFR_X1 page), ``tests/test_schematic_bench.py``
   * - F1
     - high
     - SB falls 2 ns after an enabled edge and the clock stops high. The enable latch keeps EN = 1 until CLK falls, so the slave stays transparent, but a footer on SB is already off and the master's low node MB is held by charge alone. In the architecture's design review, MB rose to 0.65 V in 30 us at the slow corner and Q fell through VDD/2 at 23.0 us.
     - The footer takes the latched enable EN, which falls only while CLK is low. With the footer on EN the stopped-clock deck holds Q at 1.080 V through 30 us at the slow corner, on the schematic and on the extracted cell, with MB at 0.000 V. A copy of the schematic with the footer on SB fails the same deck at the slow corner (Q at -3.0 mV at the end of the stop, MB at 0.590 V).
     - stopped-clock deck of ``make schematic-bench`` (both netlists, both corners, not in CI), ``tests/test_schematic_bench.py``
   * - F2
     - low
     - In the architecture's design review, a schematic of the gated cell missed the sleep-power aim of 0.25 times the kit's 2634 pW at the slow corner in one stored state (0.262 with Q = 0), though not on the mean (0.232).
     - The aim is the mean over the stored states, as the kit's ``cell_leakage_power`` is. On the extracted cell the mean asleep is 626.5 pW, 0.239 of the extracted kit cell's 2626.7 pW, and the state Q = 0 alone is 0.268.
     - ``make schematic-bench`` with ``--power`` (not in CI, run named on the SSK_DFFR_X1 page), ``tests/test_schematic_bench.py``
   * - E1
     - high
     - A straight line of one net, laid before any other routing, walled gate columns in. In the gated master, the gate poly of D stood between the Metal1 line of DB on one side and the poly line of DB two columns on, and the router stopped with "net D finds no route".
     - A straight line is laid only if every net with a terminal within four columns of it can still reach its other terminals, and a pin node where it needs one, past the lines and entries already held. Otherwise the two terminals are routed by negotiation with the rest. The cells drawn before are unchanged by it.
     - ``test_line_that_walls_a_gate_in_is_seen``, ``test_sealed_gate_column_now_routes``, ``test_sealed_gate_column_without_room_fails_with_the_net_named``, routing of SSK_DFFR_X1 in ``make build``
   * - E2
     - high
     - Routed in the channel, the virtual rails of the gated master must cross MA and MB beside the device rows, where the gate entries leave no room for a layer change.
     - The virtual rails' columns run under the sleep tracks to contacts in the contact zones, where one Metal1 strap joins them (Row template reference, section Virtual rails), so they never enter the channel.
     - ``test_virtual_rails_are_strapped_in_their_contact_zone``, ``test_rail_column_between_strap_columns_stops``, lvs of SSK_DFFR_X1
   * - E3
     - high
     - The sleep header's gate on S stands between its VDD and VVDD strips. Its contact on the S track would need 0.14 um from both, which the 0.51 um column pitch does not leave.
     - Such a gate joins the nearest free gate of its net through the channel, as the SB gates of the PMOS row already did.
     - ``test_gate_between_two_rail_strips_joins_through_the_channel``, ``test_gate_beside_one_rail_strip_reaches_its_track``, ``test_only_gates_between_rail_strips_stop``, lvs of SSK_DFFR_X1
   * - E4
     - high
     - The 0.56 um header shared its VVDD column with a 0.30 um device and the 0.45 um footer its VVSS column with another. The generator drew both, and the kit's deck reported CntB.a1, CntB.h1 and Gat.d twice each, because the PCells' contacts overlapped into a contact bar and the narrower gate came 0.04 um from the wider Activ.
     - The generator stops on devices of unequal width in one diffusion column, and the header and footer stand behind a break (one slot in each row).
     - ``test_devices_of_unequal_width_sharing_diffusion_stop``, drc of SSK_DFFR_X1
   * - E5
     - medium
     - The fill beside a pad, drawn at the pad's full height (G4), came 0.177 um from the fill of another net's pad on the neighbouring track (GCK and GCKB), under Gat.b. The generator's own spacing check stopped the drawing.
     - The fill is drawn only on the side where the next column's poly turns up or down, which is where the notch of G4 lies. The cells drawn before are unchanged by it.
     - ``test_pad_fill_only_on_the_side_of_the_turn``, ``test_no_pad_fill_beside_straight_poly``, ``test_metal_and_poly_keep_their_spacing``
   * - E6
     - medium
     - A pin bar, 0.29 um tall, left a notch of 0.095 um to a wire of its own net that turned up two columns away, under M1.b. The pin-access step of ``make build`` stopped on it.
     - The gap between the bar's end and such a wire is filled on the side of the turn.
     - ``test_bar_fill_beside_a_turn_two_columns_away``, ``test_no_bar_fill_beside_a_straight_wire``, ``test_every_pin_offers_a_via_site``
   * - E7
     - low
     - On the 65-slot cell Q offered one Via1 site, down from 13 on the all-sleepy-stack cell, because its only Metal1 over a track crossing was its pin bar. On the 61-slot cell Q offers 13 and D one.
     - None yet. One site meets the generator's requirement, and ``make viacheck`` passes with the cell beside every other cell. The block that places the flip-flop will show whether the router reaches it.
     - ``make viacheck``, pending ``ssvbb:routed:uses/SSK_DFFR_X1``
   * - E8
     - low
     - While asleep, VVDD stands above VDD: 1.243 and 1.249 V in the schematic at the typical corner, and 1.321 and 1.328 V (typical) and 1.166 and 1.182 V (slow) on the extracted cell. S rising couples into the floating rail through the header's overlap and, in the layout, through 1.26 fF between the S track and the VVDD strap. The master's PMOS sources then stand up to 0.13 V above their well.
     - None. The forward bias stays far below a junction's turn-on, the master holds nothing through sleep, and every wake check passes on both netlists at both corners. The testbench prints the virtual rails, unjudged.
     - INFO lines of ``make schematic-bench``
   * - E9
     - low
     - ``make schematic-bench --compare`` fails its edge-order check at the slow corner. The rising and falling clock to Q of the schematic differ by less than 1 ps (both 785 ps, the rise slower), so its slower edge differs from the extracted cell's (1246 and 1275 ps). On the 65-slot cell the check failed at the typical corner instead.
     - None. The check stays as it is and its failure is listed.
     - pending ``test:schematic_bench:edge_order``
   * - H1
     - medium
     - Extracted, the cell's clock to Q is 754 / 774 ps at the typical corner and 1246 / 1275 ps at the slow corner, 4.03 and 4.34 times the extracted ``sg13g2_dfrbp_1`` (192 and 294 ps), against the aim of 2.5. On copies with wider slave, output and gated-clock stages it fell to 678 / 646 ps (3.53 times), and the mean sleep power at the slow corner rose from 0.239 to 0.375 of the kit cell's.
     - None in this release. The narrow stages are kept, because no width reached the clock aim and every width that gained speed lost the sleep aim. A faster cell needs a shorter clock path than five sleepy-stack stages, or less wiring on GCKB and GCK.
     - AIM lines of ``make schematic-bench`` with ``--second`` and ``--power``, pending ``plan:cell:SSK_DFFR_X1:clock_to_q``
   * - H2
     - high
     - An operating point started from the node levels 1 us into the sleep did not converge directly in three of the four asleep cases, and ngspice fell back to gmin or source stepping, which starts from no stored state. At the slow corner asleep holding 1 it settled with Q = 0, and its power would have been reported for the wrong state. The floating VVSS was still far from its settled level (0.03 V at 1 us against 0.49 V at the typical corner holding 0).
     - The power decks hold the state for 1 ms before the operating point. A point reached by stepping fails the run, and Q (and Q_N of the kit cell) must keep its state. On the 65-slot cell, 300 us transients with every source's power read out came to within 0.3 % of the operating point at the slow corner holding 1 (549.5 pW), and the reading after 1 us was 12 % high at that corner and 12 % low at the typical corner holding 0.
     - ``test_garbled_or_doubtful_operating_point_fails``, ``test_settled_q_just_past_ten_percent_fails``, ``test_settled_state_lost_fails_the_power_run``, ``test_kit_q_n_must_hold_the_complement``
   * - H3
     - low
     - The cell is 31.68 um (66 sites, 61 slots) wide against the aim of 31.2 um (65 sites, 60 slots). Both rows would have to lose one more break. The break beside the header or footer stays because their diffusion cannot step in width (E4). With one break between mi and mf in the NMOS row instead of two, GCK found no route in the channel.
     - None in this release. The remaining breaks are forced by the nets except those named.
     - ``test_area_against_the_kit``, ``test_rows_hold_61_slots``, pending ``plan:cell:SSK_DFFR_X1:width_aim``
   * - V3
     - medium
     - S does not appear in the flip-flop's ``next_state``, so the arcs check of ``signoff`` finds no order of inputs that shows an S setup or hold and cannot simulate S tables. A claim that every constraint table agrees with fresh ngspice runs would be false for S tables.
     - Superseded by X2: there are no S tables. The datasheet of SSK_DFFR_X1 says which constraints ``signoff`` simulates again (D and SB setup and hold, RB recovery and removal, pulse widths) and that the project's ``sleep_sequence`` bench covers the order of S and SB. On the extracted cell that bench gave clock to Q within 0.3 to 1.1 % of the Liberty tables before sleep and after wake, and Q matched the Verilog model at all 109 edges, at both corners.
     - ``sleep_sequence`` rows at both corners, datasheet of SSK_DFFR_X1 (section Sleep and wake sequence)
   * - V4
     - medium
     - One transient of a 100-device flip-flop takes about 1 s of CPU after a 0.6 s start, so the constraint tables alone could take the whole characterisation budget of 30 CPU minutes, and past 60 minutes of CI on 2 cores.
     - Each searched table runs in one ngspice process, which reshapes its sources with ``alter`` rather than re-reading the models with ``reset`` (L1), and a hold or removal is read from the runs of its setup or recovery. At the 10 ps steps that the searches need (L12), and with a start process before each searched table (L14), the whole characterisation took 58.4 CPU minutes, past the budget. The characterisation is printed against the budget, and ``make test`` prints each step's CPU minutes and the total that it implies on 2 cores.
     - budget lines of ``make characterise`` and ``make test`` in the CI log, pending ``plan:budget:characterisation``
   * - X1
     - high
     - A disabled clocked inverter holds its output at its own off network's rail, so no voltage lies across that network and its stack node stays at the rail. The sleep row "the node of every off network rises above 5 mV" fails a correct flip-flop, so a fault caught by it would prove nothing.
     - The sleep row judges only off networks with the supply across them and prints the others (``sleep_held_node_mv``, 0.23 to 14.8 mV typical, 0 to 0.71 mV slow). The fault entry names the output stage's awake row, where out_xn reads 0 mV good and 30.2 mV with the gate on S.
     - ``retention_ssk_dffr_x1`` stack-node rows, ``[[fault]]`` of ``s_for_sb_gate``
   * - X2
     - high
     - With SB = 1, a capture with S = 1 is slow however early S rose (13 to 31 % on the schematic of the all-sleepy-stack cell), so no S setup boundary exists.
     - S and SB change one clock period apart, Liberty has no S constraint, and the models give X only where both are high. On the gated cell the case is worse: with S raised one edge before SB falls the master's header is off, and the ``sleep_sequence`` bench found a rising capture 24.2 % slow and no falling capture at all, at both corners (L8).
     - ``sleep_sequence`` bench (printed ``illegal_*`` figures), logic check with ``legal = "!(S & SB)"``, ``tests/test_verilog.py``
   * - X3
     - medium
     - At sleep entry with S rising together with SB, the SB-fall setup moves from 220 to 240 ps to 340 to 360 ps at tt, so a table characterised with S = 0 passes an entry that captures once more.
     - The order of X2 keeps S at 0 whenever SB changes, so the SB tables are characterised with S held at 0, and a rising SB starts from a powered-down master.
     - SB constraint tables in the Liberty files, arcs check at one grid point, ``sleep_sequence`` bench
   * - X4
     - medium
     - The area estimate of the plan (150 um2, 2.9 times ``sg13g2_dfrbp_1``) assumed a 6.30 um row. At 7.56 um the all-sleepy-stack cell needed about 5.3 times.
     - Restated by the gated cell: 239.5 um2, 4.55 times (H3).
     - ``test_area_against_the_kit``, datasheet of SSK_DFFR_X1 (section Area)
   * - X5
     - medium
     - At 1.2 to 1.5 s a 4 ns transient and 7 runs a point, 14 tables of 9 points are about 40 CPU minutes a corner.
     - The S tables go (X2), each searched table runs in one process, each point starts from its neighbours, and the second table of a pair is read from the first's runs. A seed within 10 ps takes five runs (``test_search_from_a_near_seed_takes_five_runs``). On the extracted cell a searched point still took 8.2 to 8.6 runs on average, because the first row and column of each table start from one coarse seed.
     - budget line of ``make characterise``, ``search_runs`` in the figure files of ``build/char``
   * - L1
     - medium
     - Each search run of the first characteriser took 0.58 s on the extracted flip-flop, of which ``reset`` took 0.33 s, because it reads the model library again. The flip-flop alone took 24 CPU minutes at two corners.
     - The sources are pwl sources that ``alter`` reshapes between runs, with no ``reset``, which saves 0.33 s a run.
     - budget line of ``make characterise``
   * - L2
     - medium
     - Leakage of the flip-flop from ``.op`` with every node set from a 1 ms hold did not converge directly in 9 of 72 states, and the gmin and source stepping that ngspice then used lost the stored state.
     - Each state is held for 10 ms under gear and read as every source's mean power over the last 200 us. The storage nodes must keep their levels and the power halfway must agree within 1 %. Where ``.op`` did converge, the two agreed to four digits, and the eight states of ``make schematic-bench --power`` agree within 0.02 %.
     - ``test_leakage_of_a_lost_state_fails``, ``test_leakage_that_still_moves_halfway_fails``, ``test_leakage_against_the_operating_point_after_a_sleep_entry``
   * - L3
     - medium
     - Two leakage items of the arcs check fail: sign-off's states hold the enable latch opposite to SB with the clock high. At the typical corner its ``.op`` then fell back on gmin stepping to a point with EN and ENB both near 0.58 V (13.6 uW), where a 10 ms transient from its own node levels settles at 341 pW. At the slow corner its state has EN high with S high, which the sleep order excludes, and draws 1231 pW against 746 pW with EN low.
     - None in the cell. Liberty gives the settled state with EN equal to SB, which the cell leaves only from a change of SB after a rising edge to the next falling edge. Both items stand in ``signoff/pending`` with a ``tool:`` reason, and the characteriser's own checks of L2 stand in for them.
     - pending ``ssvbb:arcs:SSK_DFFR_X1/typ_1p20V_25C/leakage/CLK&D&RB&!S&SB&!Q`` and ``ssvbb:arcs:SSK_DFFR_X1/slow_1p08V_125C/leakage/CLK&D&!RB&S&!SB&!Q``
   * - L4
     - low
     - A powered-down master left free at the start of a leakage hold settled at other levels than after a real sleep entry: 320 pW against 226 pW at the typical corner, asleep with Q = 0.
     - The hold starts the master and its virtual rails from their powered levels, as a sleep entry leaves them.
     - ``test_powered_down_master_starts_from_its_powered_levels_in_a_hold``, ``test_leakage_against_the_operating_point_after_a_sleep_entry``
   * - L5
     - medium
     - The planted fault that moves the output stage's NMOS sleep gate from SB to S cannot be drawn: the channel router stops with "net S still shares 3 nodes after 100 passes in a channel of 16 tracks". Sign-off counts the failed build as no catch.
     - None. The cell is not changed to make the fault drawable. On the extracted netlist with the gate moved by hand, the retention row catches it by a factor of 6.
     - pending ``ssvbb:faults:s_for_sb_gate``, ``test_output_sleep_gate_on_s_reads_past_the_limit``
   * - L6
     - low
     - The minimum pulse widths at clock slews of 0.3294 and 1.263 ns are the ramp time (0.549 and 2.105 ns), not a measured limit, because a narrower pulse never reaches the other rail.
     - None. The kit's tables do the same. The widths at a slew of 0.0186 ns are searched (typical corner: CLK high 398.75 ps, CLK low 278.75 ps, RB low 267.5 ps).
     - arcs check (pulse widths at one grid point)
   * - L7
     - low
     - Under the sleep order S = SB = 0 is a legal step of one clock period in which the cells compute, but the inverters' Liberty has arcs only for active and sleep.
     - Not built yet. Without case analysis a timer takes the slower of the two modes. The falling output of VBB_INV_X1 is slower in the step than in sleep, so its sleep arcs do not cover the step.
     - pending ``plan:models:step_arcs``
   * - L8
     - medium
     - With S raised one edge before SB falls, the gated master loses its header while the footer is still on, VVDD falls to 0.50 V, and a falling capture does not happen (Q stays at 1.2 V at the typical corner).
     - The sleep order (X2). The sequencer that makes it is not built yet.
     - printed ``illegal_*`` figures of ``sleep_sequence``, pending ``plan:review:C2``
   * - L9
     - medium
     - The arcs check failed the clock low pulse width: the table gave 235 ps, found by capturing a 0, and sign-off's capture of a 1 still failed at 256 ps.
     - Each pulse width is searched for both captured levels and the wider is taken.
     - arcs check (pulse widths), ``pulses`` in ``ssvbb.sequential``
   * - L10
     - medium
     - The arcs check failed the clock-to-Q rise transition at 1 fF by 16.5 % (81.8 ps against 70.2 ps), because the 50 ps largest step sampled a 70 ps edge too coarsely.
     - Under a load the step is at most 5 ps plus 1 ns per pF, about a tenth of the output slew.
     - arcs check (slews of SSK_DFFR_X1)
   * - L11
     - high
     - With SSK_DFFR_X1 at the end of each lane of the first block, the flow passed the routed check (DRC clean, LVS 2048 devices) and every SB setup and hold slack was positive, but it took 44 CPU minutes (1394 s wall on 3 cores) against a budget of 10. Pin access of the flip-flop alone took 575 s in a one-off ``pin_access`` run with one thread, 12 s with its Metal1 obstructions removed, and 84 s with Via1 kept inside the pins, which left VBB_INV_X1/A without an access point. Both TAP faults rebuild the block, so CI would hold three such flows.
     - Not fixed. The first block leaves the flip-flop out, and its place in the block stands in ``signoff/pending``. The flip-flop's pin and obstruction view must first be made quick to access, for example pins drawn where the kit's Via1 fits inside them.
     - pending ``ssvbb:routed:uses/SSK_DFFR_X1``
   * - L12
     - high
     - D holds were searched from Q at the kept level, at 0.1 ns steps. From the other level, three middle entries lost D within their limit.
     - Each D hold is the later of both levels, searched at 10 ps steps.
     - ``test_hold_from_the_other_stored_level_within_the_limit``
   * - L13
     - high
     - The SB tables capture D = 1 from IQ = 0 only. With D = 0 from IQ = 1, a one-off probe of the same searches gave a rising SB setup of 668.75 ps at the slow corner's middle entry, against 282.5 ps in the Liberty.
     - Not fixed yet. Each SB table must take the worse of both data levels.
     - pending ``plan:models:sb_tables_data_level``
   * - L14
     - high
     - Searches started from the operating point. After an earlier clock edge, D setup rise missed its limit at both middle entries (typical -3.0 ps, slow +37.0 ps).
     - Every search starts from the levels that an edge one cycle earlier leaves.
     - ``test_setup_after_an_earlier_edge_within_the_limit``
   * - N1
     - low
     - Documents read constraint figures as push-out bounded, VBB_INV_X1's sleep arcs as covering the step, and the block's lanes as inverting.
     - Each statement now says what the runs and netlist show.
     - ``tests/test_datasheet.py`` for datasheets, none for pages

The design review of the architecture also estimated the template height at about 6.06 um. T1 replaces that estimate.
