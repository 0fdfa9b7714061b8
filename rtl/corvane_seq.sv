// -----------------------------------------------------------------------------
// corvane_seq.sv -- READY sequencer after start-up release
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module corvane_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic       STARTED,
    input  logic [3:0] COUNT,
    output logic       READY
);

    logic       clear;
    logic [1:0] sync;
    logic       enabled;
    logic [3:0] cycles;

    // Asynchronous clear, synchronous release
    assign clear   = PD | ~STARTED;
    assign enabled = sync[1];

    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // Cycle counter, held at COUNT
    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            cycles <= 4'd0;
        else if (enabled && cycles < COUNT)
            cycles <= cycles + 4'd1;
    end

    // READY holds until the next clear
    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            READY <= 1'b0;
        else if (enabled && cycles >= COUNT)
            READY <= 1'b1;
    end

endmodule
