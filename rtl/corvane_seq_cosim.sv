// -----------------------------------------------------------------------------
// corvane_seq_cosim.sv -- d_cosim wrapper with vector ports
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// PINS[6:0] = {COUNT[3:0], STARTED, PD, CLK}. d_cosim maps the first node of
// its input list to PINS[6], so the instance lists COUNT3 first and CLK last.
module corvane_seq_cosim (
    input  logic [6:0] PINS,
    output logic [0:0] READY
);

    corvane_seq sequencer (
        .CLK     (PINS[0]),
        .PD      (PINS[1]),
        .STARTED (PINS[2]),
        .COUNT   (PINS[6:3]),
        .READY   (READY[0])
    );

endmodule
