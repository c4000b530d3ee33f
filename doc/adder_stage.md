# Adder stage

The adder stage is one pipeline stage of a 4-phase bundled-data datapath: a C-element, input registers, a 4-bit ripple-carry adder of ep_maj3_1 and ep_xor3_1, and two request paths (the tracking matched delay and the generic chain) selected by a kit mux. It is not built yet. The rules below come from a second review of the plan and bind the block when it is built.

## Timing constraints

- Operands are bundled with req_in, so they may become valid just as req_in rises, and that same edge clocks the registers through the C-element. Their latest arrival is constrained against the req_in edge that captures them (a setup multicycle of 0 from the operand ports to the registers), at every corner, so that hold padding cannot push them past the capturing edge.
- sum and cout are judged against the generated clock on req_out with a setup multicycle of 0 and the hold multicycle left at 0. The hold check then falls on the previous req_out edge, which is the real condition: new data must not disturb the previous request's capture. A hold multicycle of -1 would move the hold check onto the same edge as setup, which no path can meet.

## Reset

- reset gates req_in as well as ack_in, so both C-element inputs are low whenever reset is high, and c, ack_out and req_out fall even when reset arrives with req_in high. Register recovery at the release of reset is checked.
- The lfsr deck applies operands only as req_in rises and changes them as soon as ack_out rises, so that the benches do not pass on early operands.
- A bench case asserts reset with req_in and c high and checks that req_out and ack_out go low.
