# Characterisation

We characterise each cell with ngspice 45 on build/extracted/NAME.spice, the netlist that `signoff extract` writes, so that our tables and signoff's re-simulation see the same parasitics. `make characterise` runs `epoch_trim.characterise` for every modelled cell at the three locked corners, and `make liberty` turns the records in build/char/ into lib/epoch_trim_CORNER.lib, the Verilog specify delays and the datasheets.

## Timing groups

The characteriser reads the cell's one output function from its options file and works out the timing groups from it (src/epoch_trim/logic.py). A group is one input together with a state of the other inputs under which that input moves the output. Groups that behave alike under every state of the other inputs are merged into one group with no `when`. For the delay cells this leaves one positive-unate group, A to Y.

A function that names its own output holds state. For the C-element, Y = A·B + Y·(A + B), the groups are:

| input | when | output edge | sense |
|---|---|---|---|
| A | B | rise | positive unate |
| A | !B | fall | positive unate |
| B | A | rise | positive unate |
| B | !A | fall | positive unate |

Liberty gets a statetable on the inputs and an internal node IQ, with `state_function : "IQ"` on Y, and one `timing` and one `internal_power` group for each row above, each with its `when` and `sdf_cond` and only the tables of its own edge. OpenSTA reads this form without a warning and times A and B as combinational inputs of Y (see the architecture notes).

## Stimulus

A group's transient starts just before its first edge, with the inputs held at that state. For a cell that holds state, the output is set there by an initial condition (`.ic`), which ngspice holds while it solves the operating point and then releases. For the C-element's A-falls group this is A high and B low with Y high, and then A falls. Where a group has both edges, as in the delay cells, the second follows the first in the same transient, and any input changes needed between them are found by a shortest walk of single input changes. Each measured change is a straight ramp at the grid point's slew, followed by twice the ramp, 5 ns and 40 ns/pF of the load to settle. After the start and after every change, the output must lie within 1% of VDD of the rail that the function gives, or the run fails with the cell, group, corner and grid point named. ngspice's step is at most 20 ps over the whole transient; the ramps' corners are breakpoints, and its truncation error sets the step on the edges. It was also held to a twentieth of the ramp until ep_maj3_1 came in: on ep_maj3_1 at the typical corner that bound took 203 s of runs against 117 s without it, for delays that moved by at most 0.03%, slews by 0.11% and energies by 1.05% (two characterisations of the same extracted netlist, on 0e13ce3 with ep_maj3_1 added).

One ngspice process runs the 49 grid points of one group at one corner, with `alter` between transients, in its own folder and with one thread. All runs of all cells and corners share one pool with a worker for each core that the process may use.

## Measurements

| figure | how |
|---|---|
| delay | input at 50% to output at 50%, both searched from the start of the measured change |
| slew | output 20% to 80% |
| internal energy | supply charge times VDD over the change's window, less the leakage of the state before (to the ramp's halfway point) and after, and less the load's C·VDD² where the output rises |
| pin capacitance | charge into the input over its swing, the input raised and lowered from all inputs low at 96.6 ps and 1 fF; rise and fall kept apart |
| leakage | power delivered by VDD and by the inputs held high, at an operating point in every resting state that the cell reaches from all inputs low; gate leakage into a high input counts |

A state-holding cell has two resting states for some inputs. Its operating points are solved in two runs, one with a nodeset on the output at 0 V and one at VDD, and the output must rest at the expected rail. The C-element so has six leakage states, named as in the kit's latches (for example `!A&B&Y`), and its cell leakage is their mean.

Delays must grow with load along every row of a table and no delay or slew may be negative or zero. A failed simulation, a missing or non-numeric measurement, or a line that does not parse stops the run.

## Select pins

A programmable delay such as ep_pdly4_2h has Y = A, and a code on its select pins sets how long Y takes to follow. The options file names these pins in a `[select]` table, the high bit first, so ep_pdly4_2h has `pins = ["S1", "S0"]`. The function does not read them, and the characteriser refuses a select pin that the function reads, one that is not an input port of the netlist, one named twice, and an empty list.

We work out the groups as for any other cell and then make one set for each code, with the code's levels added to every `when`. For ep_pdly4_2h this gives four A to Y groups, each positive unate with both edges:

| code | S1 | S0 | when | sdf_cond |
|---|---|---|---|---|
| 0 | 0 | 0 | !S1&!S0 | S1 == 1'b0 && S0 == 1'b0 |
| 1 | 0 | 1 | !S1&S0 | S1 == 1'b0 && S0 == 1'b1 |
| 2 | 1 | 0 | S1&!S0 | S1 == 1'b1 && S0 == 1'b0 |
| 3 | 1 | 1 | S1&S0 | S1 == 1'b1 && S0 == 1'b1 |

Each group has its own ngspice run at each corner. The select pins sit at the code's levels from the start of every transient to its end, and A rises and then falls as in the delay cells. Each code's delay must be longer than the code below's at every grid point, rise and fall apart, or the run stops with the code and grid point named. Select pins swapped in the layout would break this order.

The pins run covers the select pins like any other input, each raised and lowered from all inputs low, so A's capacitance is that of code 0. Leakage is taken in every resting state, which for this cell means the four codes with A low and the four with A high, named as `!A&!S1&!S0` to `A&S1&S0`.

The views carry the codes through:

| view | what a select cell gets |
|---|---|
| Liberty | on Y, `function : "A"` and one `timing` and one `internal_power` group for each code, with its `when` and `sdf_cond`, and S0 and S1 as input pins with capacitance and no timing |
| Verilog | one conditional path for each code, such as `if (!S1 && !S0) (A => Y) = (rise, fall);`, at the typical corner's grid point, and an `ifnone` path with the slowest rise and the slowest fall, which a simulator takes while a select pin is unknown |
| datasheet | the delay of each code at each corner with the step from the code below, the least and greatest step, and a plot of delay against code (NAME_delay.svg beside the datasheet) |

The Liberty, Verilog and datasheet writers stop when a record of a select cell lacks the group of a code. Cells without select pins come out as before, with one unconditional specify path for each input.

ngspice folds the case of names, so two nets whose names differ only in case are one net in every run. The characteriser refuses such a netlist. An inverted select named `s1` beside the port `S1` is the likely case, and in ep_pdly4_2h it would hold Y low while S1 is low.

## Kit references for the C-element and the adder's gates

The kit has no C-element. Its datasheet sets ours beside one built from kit gates: sg13g2_and2_1 and sg13g2_or2_1 into sg13g2_a21o_1, with Y fed back to A2 (cells/ep_celem2_1/kit_celem2.spice). ep_maj3_1 stands beside the same three gates with the carry in A on A2 (cells/ep_maj3_1/kit_maj3.spice), and ep_xor3_1 beside two sg13g2_xor2_1, the carry in A on the second (cells/ep_xor3_1/kit_xor3.spice). Each [reference] table gives the sentence that the datasheet opens with (`reason`). These circuits are characterised in the same run, at the kit's grid point only, on the kit's schematic netlists (sg13g2_stdcell.spice), which carry device junctions but no wiring parasitics.

## Tracking study

benches/tracking.sp drives ep_maj3_1 (the adder's carry gate, A to Y with B high and C low, so that the carry in decides), ep_holdbuf_1, ep_dly4_1 and the kit's sg13g2_buf_1, sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1 from one ramp at the kit's grid point (0.0966 ns, 23.4 fF each), at -40, 27 and 125 C in one ngspice run; signoff runs it on the extracted netlists at each of the three corners. benches/tracking_ratios.py turns the delays (the mean of rise and fall) into each cell's ratio to the carry gate, the spread of that ratio over temperature (largest less least, over the mean) and the gains of the locked rows: sg13g2_buf_1's spread over ep_holdbuf_1's, and sg13g2_dlygate4sd3_1's over ep_dly4_1's. benches/tracking_table.py collects them from a signoff run into doc/tracking.csv, which the two datasheets quote with the run that made it.

In the signoff run on ac7ba4f, dly4_gain was 28.5, 79.9 and 14.4 at the typical, slow and fast corners (the stretch row asks for 10), and holdbuf_gain 4.50, 1.92 and 1.57 (it asks for 3), so holdbuf_tracking is met only at the typical corner and stands in signoff/pending. At the fast corner ep_holdbuf_1's ratio falls from 0.958 to 0.947 over temperature while the carry gate slows more than it does.

tests/test_tracking_bench.py runs the bench deck and a second deck of its own (tests/cases/tracking_second.sp: a source for each cell, pulses, .temp rather than the control loop, and delays from crossing times) and requires ep_holdbuf_1's ratio to the carry gate at 27 C to agree within 1.5% for each edge; the two edges' ratios differ by more than that, so a swapped edge fails it.
