Design review
=============

Findings on the plan
--------------------

Three reviewers read only the requirements and the architecture, one hunting faults in ordinary operation, one at limits, errors and mode changes, one against the budgets. Each finding has its failing case, the fix taken into the plan, and the test or run that covers it now or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - ep_pdly4_2h (36 to 50 devices) and ep_pdly8_2h (about 90) cannot be proven minimal in one placement model within a count limit, and a two-row model cannot place a double-height cell.
     - Placement per slice of about 20 devices, in proven stages (breaks, columns, Metal1 span); double-height cells stack two rows of slices; minimality is claimed per slice.
     - tests/test_route.py::test_every_stage_proven for the two built cells, which are one slice each. Several slices and double height come with the double-height issue.
   * - 2
     - high
     - Routing accepted FEASIBLE, which CP-SAT returns when the limit is reached.
     - Every routing stage must end OPTIMAL; FEASIBLE and UNKNOWN stop the build with the cell, part, stage and status.
     - tests/test_route.py::test_tiny_route_limit_stops_the_build and test_tiny_place_limit_stops_the_build.
   * - 3
     - high
     - The matched delay tracks the carry path, so cutting one stage fails at every temperature or at none, and removing one inverting stage stalls the handshake.
     - One match row per temperature; the cut removes a non-inverting pair; "125 C only" is listed as a miss if the ratio is flatter than one stage.
     - The mdly_stage_cut fault, with ep_mdly_2h and the adder stage (not built yet, listed in signoff/pending).
   * - 4
     - medium
     - The kit has no majority or full-adder cell, so synthesis maps the carry onto gates of its own choice.
     - ep_maj3_1 and ep_xor3_1, instantiated by name; ep_mdly_2h replicates ep_maj3_1's carry path.
     - The routed block's netlist (adder stage, not built yet).
   * - 5
     - medium
     - Characterisation, the block flow and the benches overrun 60 minutes on 2 cores.
     - Batched characterisation, one block flow run, stage times in build/times.txt.
     - build/times.txt, printed by .ci/run; a CI run pinned to two cores is reported with each landing.
   * - 6
     - medium
     - Nine Metal1 tracks were counted, but the tracks at 0.42 and 3.36 lie 0.12 um from the rails, and the platform's stock tracks differ from the grid that access points are counted on.
     - Six signal tracks, vertical Metal1 at device columns, Metal2 as a last resort; block/flow/make_tracks.tcl sets 0.48 by 0.42 um tracks and the generator reads it. Since the grid change (finding 25) there are eight tracks at the kit's Metal1 pitch, all M1_e clear of the rails, and Metal2 is in the model from the first solve.
     - The pin access table in each cell's report, tests/test_route.py::test_two_access_points_a_pin, and tests/test_template.py for the tracks.
   * - 7
     - medium
     - On the plan's grid most spacing conflicts never bind, so a patch removing one may change no layout.
     - The patch removes a class that binds. It was the rail keep-out on the first grid; since the grid change it is an in-cell Via1 landing's clearance (finding 27).
     - tests/test_faults.py::test_solver_spacing_changes_a_solution and the solver_spacing fault, which drc catches (M1.b).
   * - 8
     - medium
     - Removing a hold buffer without joining and rerouting the nets leaves D undriven or open.
     - OpenROAD's buffer removal joins the nets, the joined net is ECO-routed, and the fault picks the endpoint with the least surplus.
     - The hold_cell_removed fault (adder stage, not built yet).
   * - 9
     - medium
     - Without a reset the C-element powers up at either rail or between them.
     - A reset port; a kit nor2 of ack_in and reset drives the C-element's second input; every bench starts in reset.
     - The lfsr and lis benches (adder stage, not built yet).
   * - 10
     - medium
     - repair_timing -hold never inserts ep_holdbuf_2.
     - ep_holdbuf_2 is instantiated in the RTL and kept from resizing.
     - signoff's routed check (adder stage, not built yet).
   * - 11
     - low
     - The make corners configuration had only typical corners.
     - It judges the extra temperatures together with the typical and slow corners.
     - make corners (not built yet).

Findings on the generator
-------------------------

One reviewer read the requirements of the first issue, doc/generator.md and doc/template.md, and ran the generator on cases of its own. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 12
     - high
     - An AND2 (nand2 into an inverter with a narrower n device) was proven unroutable at every width, because the router never went back to placement.
     - A placement proven unroutable at every width and origin is cut away with its mirror image and the slice is placed again, up to a counted number of tries, in Metal1 before Metal2. Besides, p devices now hang from the p row's top edge, gate contacts may sit on 1.26 or 2.10 um next to narrow devices, and a strap's own net may use the place just past the strap's end. With these the case routes in Metal1 at 3.84 um, and a trial signoff run (drc, lvs, lef, abutment; not part of CI) passed on it.
     - tests/test_route.py::test_and2_routes (the case, in tests/cases/cells/) and test_unroutable_placements_stop_the_build.
   * - 13
     - medium
     - A p device with its bulk on a signal net was drawn in the common NWell, and LVS failed with no error from the build.
     - The build stops when a device's bulk is not its row's supply; this also catches supplies given in the wrong order.
     - tests/test_build.py::test_bulk_off_the_supply and test_supplies_swapped.
   * - 14
     - low
     - The brute force put exactly one empty slot at each break, so its slot count could exceed the solver's, and the build never compared the break counts.
     - The brute force tries one to three empty slots at each break, and the build stops when its break count differs from the solver's.
     - tests/test_brute.py, and every build of a slice of up to six devices.

The reviewer also noted that Metal1 wide-metal spacing (M1_e) is applied only between the rails and the grid. No run has shown a violation of it inside a cell.

Known misses
~~~~~~~~~~~~

- ep_celem2_1 was proven unroutable in Metal1 for each of its first twelve placements on the 0.42 um grid, and the Metal2 model ended its access stage UNKNOWN at its limit (120). It routes on the grid of the layout-model change below, at 4.32 um with six Metal2 places and two Via1, on its first placement (4.80 um before the span was dropped from the proofs, finding 28).

Findings on the generator's changes
-----------------------------------

A second reviewer read the requirements, doc/generator.md and doc/template.md after the changes of finding 12, and ran cases of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 18
     - high
     - A bridge on the 2.10 um track next to an n-only gate column: the gate line drawn up to the bridge came 0.04 um from the Activ of a wide p device beyond a break, and the kit's DRC reported Gat.d. The check looked at the bridge box only, which starts at the gate's centre.
     - The bridge is checked together with the full width of the gate lines that reach it.
     - tests/test_route.py::test_bridge_keeps_the_gate_line_clear (the case is in tests/cases/cells/bridge_beside_break/); it fails on the router before the fix.
   * - 19
     - medium
     - After cuts, placements came back shifted one slot, so four of ten tries on an inverter repeated earlier ones; when no placement was left, the build stopped before trying Metal2.
     - The first slot must hold a device; running out of placements ends the Metal1 pass and goes on to Metal2.
     - tests/test_route.py::test_cut_placements_are_all_new_and_run_out.
   * - 20
     - medium
     - The mirror image of a placement was cut with it, although the router's origins and the access grid are not mirror-symmetric, so no proof covered it (shown on the AND2 case: the two mirrors first route at different origins).
     - Mirror images are no longer cut.
     - doc/generator.md states it; no test shows a mirror that routes where its original does not.
   * - 21
     - medium
     - With several slices, every slice moves to its next placement after a failure, so combinations are not searched (from reading the code; no cell has several slices yet).
     - Not changed; stated in doc/generator.md.
     - Listed here as a known limitation until a cell has several slices.
   * - 22
     - low
     - M1_e is not modelled inside the cell (from reading the code; no run showed a violation).
     - Not changed; stated in doc/generator.md. signoff's DRC would fail such a cell.
     - The drc check on every built cell.

Findings on the layout-model change
-----------------------------------

One reviewer read the requirements and the changed plan for the routing grid (the review recorded with the plan). Its findings 25 and 27 are taken here; 23 and 24 concern placement and come with that change.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 25
     - medium
     - On a 0.34 um grid a 0.20 um high strap pad comes 0.16 um from a wire on the next track, a Via1 landing (0.29 x 0.21 um) comes 0.155 um from both neighbours, and with the grid started at 0.52 um no channel track meets a router line.
     - The tracks are 0.66 to 3.04 um, with 1.68 on a router line. A place is 0.16 um high with the contact's end caps along the track, the rows are placed so that every diffusion contact is centred on a track, and a supply strap ends flush with its last contact. Every Via1 landing takes the kit's Via1_XY Metal1 box and forbids other nets on both neighbouring tracks.
     - tests/test_route_rules.py::test_contact_pad_beside_a_wire_on_the_next_track (at M1_b and one grid step past it), test_via_landing_blocks_both_neighbouring_tracks (both sides, and the track beyond left free), tests/test_template.py::test_tracks_at_the_kit_pitch_with_one_on_a_router_line, and signoff's drc on the three cells.
   * - 27
     - low
     - On the new grid no place lies within M1_e of a rail and neighbouring landings never conflict, so a patch dropping either changes no layout.
     - tests/faults/solver_spacing.patch removes an in-cell Via1 landing's clearance to other nets on the neighbouring tracks. ep_celem2_1 uses in-cell Metal2, and with the patch its Metal2 stage ends at 5 places and vias instead of 8, with Metal1 of another net 0.155 um from a landing. Access-point landings keep their clearance under the patch, because without it the patched ep_dly4_1 ran its last stage for over ten minutes.
     - tests/test_faults.py::test_solver_spacing_changes_a_solution, and the solver_spacing [[fault]], which signoff's drc catches (M1.b, two markers in ep_celem2_1 in a trial run of the patched cell).
   * - 22
     - low
     - M1_e was not modelled inside the cell.
     - A block of one net two tracks high and four columns long keeps another net off the four places of the track beside it.
     - tests/test_route_rules.py::test_wide_run_keeps_m1_e_from_a_run_as_long (four columns against four, and three against three).

Review of the routing model on the new grid
-------------------------------------------

Connectivity by cuts, the span of a net and the crossing rule changed the layout model, so one fresh reviewer read only the requirements of the grid change and a description of the model as built, and hunted faults with cases of its own (small schematics, relaxed builds, signoff's drc and lvs on the results, a Via1 drawn at every counted access point). It found no cut that removes a connected solution, no layout that the kit's DRC or LVS rejected among and2_narrow_inverter, aoi_mux2, ep_celem2_1 and the access vias of five cells, and identical GDS from runs with different hash seeds.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 28
     - high
     - The span (a net's metal within its terminals' columns and a margin) made the legal stage prove ep_celem2_1 unroutable at 4.32 um. With the span widened the cell routes there, and that layout passed the kit's DRC and LVS; pin B needed a place one column past its margin for the landing of an access via.
     - The span only narrows the search. A width and origin that the bounded model finds infeasible is solved again without it, and only that proof moves the router on. A pin's margin is now four columns.
     - tests/test_route.py::test_span_is_dropped_before_a_width_is_called_unroutable and test_widths_are_proven_without_the_span.
   * - 29
     - low
     - By reading: a Via1 landing (0.29 um) can join places two columns apart on one track, which the crossing rule did not count, so the least Metal1 could come out one place high.
     - A Via1 whose landing touches places on both sides of a column boundary counts as a crossing of it.
     - Not covered by a case; no built cell has such a via.
   * - 30
     - low
     - By reading: a gate reaches a contact only on its own column, on the next column, or through one bridge; a longer poly chain, or one gate line with pads on two tracks, is legal but not in the model.
     - Not changed. doc/generator.md states these as rules of the model, under which minimality is claimed.
     - Listed here.
   * - 31
     - low
     - By reading: access points are counted pin by pin, so two pins' points may block each other (Metal2 pads at (x, y) and (x, y + 0.42) come 0.13 um apart, under Mn_b), and a pin with two points could lose both to another pin's via.
     - Not changed.
     - Listed in signoff/pending (brief:router:access_between_pins).

Findings 23 and 24 on placement
-------------------------------

These two findings of the layout-model review concern placement and are taken with the placement-density change.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 23
     - high
     - A split column with a 0.74 um n device and a p device whose Activ starts at 2.16 um leaves 0.82 um for two gate pads that need 0.92 um.
     - Split gates are not built yet; every column carries one gate net, so no such column is drawn.
     - tests/cases/cells/tgate_mux2 (0.74 and 1.00 um pass devices) is written and does not build, for another reason (its pass inputs are taken as outputs); it stands in signoff/pending with brief:generator:split_gates. The unit test of the split rule comes with split gates.
   * - 24
     - high
     - Three gates of different nets at the 0.31 um pitch leave the middle pad a 0.13 um window.
     - Only two gates of one net stand at the tight pitch, where pads and lines of one net may touch; gates of different nets keep the contacted pitch. Gate contacts on one track keep Cnt_b by their drawn distance, which keeps the two contacts of a tight pair off one track.
     - tests/test_cases.py::test_only_gates_of_one_net_stand_tight (three_gate_stack has no tight pair, stack2_inverter has one), tests/test_brute.py::test_stack_of_two_gate_nets_stays_contacted, tests/test_route.py::test_contacts_of_a_tight_pair_keep_cnt_b (it fails with the earlier rule, which excluded contacts on neighbouring columns only), and ep_celem2_1 built with every stage OPTIMAL (tests/test_route.py::test_every_stage_proven).

Review of the placement-density change
--------------------------------------

Shared diffusion at unequal widths, the tight pitch and long channels changed the layout model, so one fresh reviewer read only the requirements of the placement-density issue and the plan as built (doc/generator.md and the change), and hunted faults with cases of its own: small schematics, random slices against the brute force, and the kit's DRC and LVS through signoff on the built cases. Solver and brute force agreed on 200 random slices of 3 to 5 devices and 60 of up to 6 under both sharing rules, and LVS passed on every cell it built. The fixes were checked by building the failing cases again and running `signoff run --only drc,lvs` on them together with tight3_equal and stack3_stack3: all nine passed. That run is not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 32
     - high
     - A stacked inverter whose stack devices differ in width (0.42 and 0.74 um n): at the tight pitch the step, Gat_d from the narrower gate, left 0.11 um of Activ past the wider gate, and the kit's DRC reported Act.c (0.23 um) twice.
     - Only a node shared at equal widths, by two gates of the minimum length, makes a tight pair (place.inner_nets, Frame.is_tight).
     - tests/cases/cells/tight_unequal, built with no tight pair (tests/test_cases.py::test_only_gates_of_one_net_stand_tight), and tests/test_brute.py::test_inner_nets_are_two_ends_of_one_row.
   * - 33
     - high
     - A two-high and a three-high stack on one input: a contact pad on a gate of a tight pair came 0.095 um from the other gate's line, where no bridge joined them on that track (Gat.b, three markers).
     - A pad on a gate of a tight pair needs the bridge between the two on its track.
     - tests/cases/cells/stack2_stack3_one_input, built in CI by tests/test_cases.py and DRC clean in the trial run above.
   * - 34
     - medium
     - Two places of one net two columns apart beside a tight column stand 0.41 um apart, a 0.15 um notch, and were joined only through another track (M1.b).
     - Two places of one net on a track that come closer than M1_b without touching hold every place between them.
     - tests/cases/cells/notch_beside_tight, built in CI by tests/test_cases.py and DRC clean in the trial run above.
   * - 35
     - medium
     - A Via1 landing, 0.21 um tall, came 0.105 um from a wire drawn between two tracks of its own net one column away (M1.b, two markers). The layout came from the new placement; the reviewer could not show it on the earlier code.
     - A landing forbids a same-net wire between tracks that comes closer than M1_b without touching it.
     - tests/cases/cells/landing_notch, built in CI by tests/test_cases.py and DRC clean in the trial run above.
   * - 36
     - medium
     - The extent ignored long gates, so two placements of one netlist with a 1.0 um gate counted the same extent and drew 3.27 and 2.40 um of devices; the wider one ran out of its limit at 3.84 um.
     - The extent adds each slot's extra gate length, in the solver and in the brute force.
     - tests/cases/cells/long_columns_a, whose extent must count the long gate (tests/test_cases.py::test_long_gates_count_in_the_extent); it routes at 3.36 um in the trial run.
   * - 37
     - low
     - The report's sentence and two tests wrote the pitches as numbers.
     - The report takes them from the build, and the tests from the template.
     - The cell reports.

Review of the double-height plan
--------------------------------

The double-height template and ep_pdly4_2h add a second row, crossings over the VDD rail and a programmable cell, so one fresh reviewer read only the requirements of the double-height issue and the plan (rows routed one after the other, crossing nets leaving each row on Metal2 at one x, the NAND tree mux, the select-swap patch), and hunted faults with the kit's LVS deck, ngspice on the schematic and OpenROAD. Its scripts ran on the schematic with no parasitics.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 38
     - high
     - The inverted S1 was a net named s1. SPICE and the LVS deck fold case, so it was the port S1: the select inverter had its input on its output, codes 0 and 1 held Y at 0 V at every corner, and a correct layout failed LVS against the schematic.
     - The net is s1n, and the netlist reader stops on two nets that differ only in case.
     - tests/test_netlist.py::test_nets_that_differ_only_in_case and ::test_the_programmable_delay_keeps_its_select_nets_apart; the pdly4 bench met its row on the mended schematic in a trial.
   * - 39
     - high
     - The platform's power grid joins the Metal1 rails to TopMetal1 stripes with a via stack. In an OpenROAD run with a stripe over the cell, pdngen put a Via1 and its Metal2 pad on the middle VDD rail across the cell's Metal2 crossing, with no complaint from placement. The crossing and the grid's Metal2 then short.
     - The rows cross the rail on GatPoly through a gap in the well tie, in crossing slices of their own, and the build stops on any cell Metal2 within Mn_b of a rail's via-stack pad (y from 0.43 to 3.35 um in each row).
     - tests/test_double.py::test_the_middle_net_crosses_the_vdd_rail_on_poly_only, tests/test_join.py::test_rail_band_just_inside_and_just_past and ::test_middle_rail_of_a_double_row; the trial of double_inverters and double_two_crossings through signoff's drc, lvs, lef and abutment (doc/generator.md); the block trial with a TopMetal1 stripe over the cell (doc/template.md).
   * - 40
     - high
     - Track 7 lies over the p Activ, so every VDD strap of a p device holds it in its column. The first row routed cannot see which columns the other row's straps hold, and forbidding only the exact set of crossings it chose lets the next try fail the same way.
     - Every slice of both rows is routed on its own and one join connects both rows. A crossing is a slice with no devices, so no strap of either row can stand on it, and no row chooses a crossing for the other.
     - tests/test_double.py::test_both_rows_are_in_one_join; the double_two_crossings case, whose two crossings stand side by side (tests/test_cases.py::test_two_nets_cross_the_rail_side_by_side).
   * - 41
     - medium
     - With S0 and S1 swapped in the layout, the kit's LVS deck matches the netlists when top-level port names are ignored, because the swapped circuit has the same structure relabelled. After the swap S1, not S0, crosses the rows, so a build that names the crossing row of S0 stops before LVS runs.
     - signoff's lvs compares ports by name and order. The build finds the crossing nets from the netlist (build.lay_double); the patch, when written, must move S1's pin row with the swap, and the fault entries must show a build that succeeds and an LVS report of the port mismatch.
     - The select-swap faults, which are not built yet (ep_pdly4_2h has no layout).
   * - 42
     - medium
     - A change of S while A is high glitches Y. At the grid load of 23.4 fF Y stays above 1.07 V at the typical corner, but at 1 fF a fall of S1 (code 3 to 0 or 2 to 0) pulls Y to 0.40 V, below VDD/2 for 29 to 56 ps, and up to 98 ps at the slow corner. With A low there is no glitch. The Liberty has no S to Y arc.
     - Listed as a miss. The datasheet says the code may change only while A is low; a consensus term in the mux would remove the glitch and is not built.
     - Listed in signoff/pending (brief:case:pdly4_select_glitch). The pdly4 bench drives a second copy of the cell at 1 fF and prints the depth and the time past VDD/2 (glitch_high_1ff_mv, glitch_width_1ff_ps); on the schematic it gave 50.8, 94.0 and 29.0 ps at the typical, slow and fast corners, for code 3 to 0 with A high.
   * - 43
     - medium
     - The sign-off LEF list did not name lib/ep_sites.lef. Without it OpenROAD reports an unknown site and makes no double-height rows; with it the rows lie on VSS-bottom lines and the cell legalises in both orientations.
     - The configuration lists lib/ep_sites.lef with the cell LEFs when the first double-height cell enters the library.
     - signoff's lef and abutment checks once ep_pdly4_2h is listed.
   * - 44
     - low
     - The codes do not differ by the chain alone: the steps on the schematic are 175, 187 and 146 ps at the typical corner, because the taps enter the NAND stacks at different heights and t3 drives a lighter load.
     - The datasheet prints every step.
     - The pdly4 bench prints each step; the locked row bounds only the least.

Review of the two-level routing plan
------------------------------------

Cells of many devices are routed in two levels, each slice alone and then a join on Metal2, and the rows of a double-height cell meet under the VDD rail on GatPoly, so one fresh reviewer read only the requirements and the plan, routed ep_pdly4_2h's slices alone with the router of that time, and ran a drawn rail crossing through the kit's DRC decks. The join did not exist then. What each finding got in the built join and crossing:

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 45
     - high
     - A crossing in one empty slot passes 0.04 um from p Activ on each side (Gat_d 0.07), since every p device reaches y = 3.19 um; the kit's deck reported Gat.d, or Cnt.e and stray gates where the pad stood.
     - A crossing takes two sites in both rows, its line under the middle site line. The well tie stops Gat_d from the line, tie contacts keep Cnt_c from the gap, and the piece of tie beyond the last crossing of a row is left out where it would be under Act_d.
     - tests/test_crossing.py, each rule with a case just inside and just past it (the tie's gap against Gat_d, a tie contact against the gap's end, the last piece against Act_d); the double-height cases through the kit's DRC and LVS in a trial.
   * - 46
     - high
     - A slice that gives a net exactly two access points loses one to the join's Via1, and the Metal2 pad of a point 0.42 um above comes 0.13 um from it (Mn_b 0.21), so a pin held by one slice can keep a single free point.
     - A pin that the join reaches keeps three access points in its slice, other nets that leave a slice two. The join counts a point as free only where no join shape comes within Mn_b of its pad, no join cut within V1_b and no join landing within M1_b, and requires two free points a pin. A proof that needs a pin's free points names the pin, and its slices are routed again with one more point for it.
     - The pin_beside_join case (pin B held by one slice, passed by a join net) keeps two free points; tests/test_join.py::test_pins_keep_two_free_points; aoi_mux2 built after two joins proven infeasible, with its term_a and term_b slices routed again (a case build of this change). Three points on every net that leaves a slice is not built (brief:generator:slice_access_three).
   * - 47
     - high
     - Slices routed alone took vertical Metal2 across most of the row, so no horizontal join line could pass them, and the join of ep_pdly4_2h's bottom row was infeasible at either end.
     - A slice's Metal2 stays on the tracks 1.34 to 2.36 um, so the join lines at 0.84 and 2.94 um pass every slice. Before the proof, the nets that must pass each slice are counted against the lines its Metal2 leaves open, and the build stops with the slice's name.
     - tests/test_join.py::test_slice_metal2_stays_between_the_outer_join_lines and ::test_passage_count_at_the_limit_and_one_past. The cell case metal2_passed_twice does not build, because its C-element slice does not route under the track rule (brief:case:metal2_passed_twice).
   * - 48
     - medium
     - Widening a row by a device column moves every later slice off the 0.48 um grid, and with it every access point off the join's grid.
     - Slices have whole-site widths and stand side by side with no gap. The slices' Metal2 and the pins' free points stand behind assumptions, so a join proven infeasible names the slices and pins its proof needed; those slices are routed again (without Metal2, or with one more point for the pin), at most twice.
     - tests/test_cases.py::test_slices_stand_on_whole_sites on every built case of several slices; tests/test_join.py::test_a_point_walled_in_by_a_slices_metal2_names_that_slice. The cell case metal2_passed_thrice does not build (brief:case:metal2_passed_thrice).
   * - 49
     - medium
     - The join had no limit and the budgets no row for cell generation, so one join stage run to a 600-unit limit would pass CI's 60 minutes before the build failed.
     - A cell of several slices needs join_limit in its options. Each net is first joined alone and the sum of those optima bounds the least Metal2, which took the eight-slice chain's join from 35 units to under 2.
     - build/times.txt per cell in CI; the growth table in doc/generator.md, from 2 to 24 slices.

Review of the bypass plan for ep_pdly4_2h
-----------------------------------------

The four-tap chain with its tree mux did not build: S0 has to reach both first-level muxes, and the join, on one Metal2 layer, could not pass the nets between them (doc/generator.md). The plan changed ep_pdly4_2h to two bypass stages in cascade, one pair of stacked inverters under S0 and two under S1, so that each select pin drives one mux and only one net crosses the VDD rail. That changes the architecture's row for the cell, so one fresh reviewer read only the requirements of the double-height issue and the plan, and hunted faults with ngspice on the plan's schematic at the three corners (no parasitics), with netgen on a netlist with S0 and S1 swapped. Its decks reproduced the tap tree's glitch widths of findings 42 and 44 before it ran the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 50
     - high
     - Codes 0 and 2 entered through the mux NAND and codes 1 and 3 through pair_1, whose delay grows with the input slew about twice as fast. At 2.5074 ns on A the fall step from code 1 to code 2 was -28 to -39 ps at the typical and fast corners at every load, so the characteriser's check that each code is slower than the one below would stop the cell.
     - An input buffer of two inverters at the chain's widths drives pair_1 and the mux NAND, so every code starts from one edge. The reviewer's grid with the buffer gave a least step of 139.0, 218.4 and 93.5 ps over four slews and three loads.
     - benches/pdly4.sp at the grid point in signoff. The characteriser's check of every code at every grid point (characterise.check_codes) has not run on the cell, which is not characterised yet (signoff/pending, brief:liberty:ep_pdly4_2h).
   * - 51
     - medium
     - Y pulls down through two 0.74 um devices and up through one, so at 23.4 fF its slew was 157 to 164 ps rising and 143 ps falling against sg13g2_buf_1's 104 and 80 ps, and at 0.3 pF and the slow corner 2.70 to 2.81 ns, past the 2.5074 ns that the library allows on an input.
     - Not taken: a wider output NAND (1.48 um n, 1.12 um p) met the transition but deepened the S1 hazard of finding 53 (31.9 to 60.3 ps past VDD/2 at 1 fF, typical).
     - signoff/pending, brief:case:pdly4_drive.
   * - 52
     - medium
     - With A low but its fall still in the chain, raising S1 (code 0 to 2) 150 to 550 ps after A fell put a full pulse on Y (for example 1274 mV, 279 ps past VDD/2 at 1 fF, typical). A rule that the code changes only while A is low does not prevent it.
     - The datasheet asks that the code change only after A has been low for longer than the slowest fall delay of code 3 at the slow corner. The bench does not yet change the code that soon after A falls.
     - signoff/pending, brief:case:pdly4_code_in_flight.
   * - 53
     - low
     - Every fall of S1 with A high is a static-1 hazard of the NAND mux that reaches Y (25 to 32 ps past VDD/2 at 1 fF, typical), not only code 3 to 0. Changes of S0 alone moved Y by at most 1.1 mV, and with A low Y stayed within 2.2 mV of ground.
     - No consensus term is built; the datasheet names any fall of S1 while A is high.
     - benches/pdly4.sp prints Y at 1 fF for all twelve changes; signoff/pending, brief:case:pdly4_select_glitch.

The reviewer found no fault in the swap faults: with S0 and S1 swapped, min_step was -169, -271 and -110 ps on the schematic, and netgen matched the swapped netlist's devices and failed only on the pins, so the swap is visible to LVS through the port names alone. Over temperature the plan's steps tracked the carry gate slightly less well than the tap tree's (worst spread 5.50% against 4.27% at the fast corner), which no row bounds. No layout, extraction or Monte Carlo was run in the review.

Cases from a second review of the plan
--------------------------------------

These cases were found by reading the plan; none of the parts they concern is built yet. The rules are written into doc/adder_stage.md and the cases stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - case
     - rule taken
   * - 15
     - With one clock on req_in, the operands' setup is checked against the next request, so hold padding can push them past the edge that captures them while timing still reports most of a period of slack.
     - The operands' latest arrival is constrained against the req_in edge that captures them (setup multicycle 0 to the registers), and the lfsr deck applies operands only as req_in rises.
   * - 16
     - A hold multicycle of -1 with setup multicycle 0 puts the hold check on the same req_out edge as setup, which no path meets.
     - The hold multicycle is left at 0, so hold is checked against the previous req_out edge.
   * - 17
     - Reset with req_in high leaves the C-element holding c high, so req_out stays asserted over cleared data.
     - reset gates req_in too, so both C-element inputs are low in reset; a bench asserts reset with req_in and c high.
