// -----------------------------------------------------------------------------
// corvane_seq_cosim.sv -- d_cosim wrapper with vector ports
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// PINS = {LOWNOISE, COUNT[3:0], STARTED, PD, CLK} and OUTS = {FILTER, READY}.
// d_cosim maps the first node of each list to the top bit, so the instance
// lists LOWNOISE first among its inputs and FILTER first among its outputs.
module corvane_seq_cosim (
    input  logic [7:0] PINS,
    output logic [1:0] OUTS
);

    corvane_seq sequencer (
        .CLK      (PINS[0]),
        .PD       (PINS[1]),
        .STARTED  (PINS[2]),
        .LOWNOISE (PINS[7]),
        .COUNT    (PINS[6:3]),
        .READY    (OUTS[0]),
        .FILTER   (OUTS[1])
    );

endmodule
