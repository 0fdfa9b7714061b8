// -----------------------------------------------------------------------------
// corvane_seq.sv -- READY and FILTER sequencer after start-up release
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module corvane_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic       STARTED,
    input  logic       LOWNOISE,
    input  logic [3:0] COUNT,
    output logic       READY,
    output logic       FILTER
);

    logic       clear;
    logic [1:0] sync;
    logic       enabled;
    logic [3:0] cycles;
    logic [1:0] mode;
    logic       lownoise;
    logic       filtering;
    logic [2:0] filter_cycles;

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

    // LOWNOISE synchroniser
    assign lownoise  = mode[1];
    assign filtering = READY & lownoise;

    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            mode <= 2'b00;
        else
            mode <= {mode[0], LOWNOISE};
    end

    // Filter delay, held at 7
    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            filter_cycles <= 3'd0;
        else if (!filtering)
            filter_cycles <= 3'd0;
        else if (filter_cycles != 3'd7)
            filter_cycles <= filter_cycles + 3'd1;
    end

    // FILTER eight edges after READY and LOWNOISE are both high
    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            FILTER <= 1'b0;
        else
            FILTER <= filtering && filter_cycles == 3'd7;
    end

endmodule
