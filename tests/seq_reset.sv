// -----------------------------------------------------------------------------
// seq_reset.sv -- sequencer reset test in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset;

    localparam int LIMIT_US = 1000;

    logic [1:0] done;
    int         samples  [2];
    int         unknowns [2];
    int         total_samples;
    int         total_unknowns;
    int         steps;

    // -------------------------------------------------------------------------
    // Starting states
    // -------------------------------------------------------------------------
    //           state                 PD    STARTED
    reset_case #("PD high",            1'b1, 1'b0) power_down (done[0], samples[0], unknowns[0]);
    reset_case #("PD and STARTED low", 1'b0, 1'b0) released   (done[1], samples[1], unknowns[1]);

    // -------------------------------------------------------------------------
    // Summary
    // -------------------------------------------------------------------------
    initial begin
        for (steps = 0; steps < LIMIT_US && done !== 2'b11; steps++)
            #1000.0;
        if (done !== 2'b11)
            $fatal(1, "seq_reset: the cases were still running after %0d us", LIMIT_US);

        total_samples  = samples[0] + samples[1];
        total_unknowns = unknowns[0] + unknowns[1];
        if (samples[0] == 0 || samples[1] == 0)
            $fatal(1, "seq_reset: the outputs were not sampled in one of the cases");

        $display("seq_reset: end of run, %0d samples", total_samples);
        $display("unknowns = %0d", total_unknowns);
        $finish(0);
    end

endmodule

// -----------------------------------------------------------------------------
// One sequencer from one starting state
// -----------------------------------------------------------------------------

module reset_case #(
    parameter string NAME          = "PD high",
    parameter logic  START_PD      = 1'b1,
    parameter logic  START_STARTED = 1'b0
) (
    output logic done,
    output int   samples,
    output int   unknowns
);

    localparam real PERIOD_NS   = 1000.0;
    localparam int  PRINT_LIMIT = 10;

    // Inputs are driven from time zero
    logic       clock    = 1'b0;
    logic       pd       = START_PD;
    logic       started  = START_STARTED;
    logic       lownoise = 1'b1;
    logic [3:0] count    = 4'd0;
    logic       ready;
    logic       filter;
    logic       running  = 1'b1;
    logic       armed    = 1'b0;

    corvane_seq sequencer (
        .CLK      (clock),
        .PD       (pd),
        .STARTED  (started),
        .LOWNOISE (lownoise),
        .COUNT    (count),
        .READY    (ready),
        .FILTER   (filter)
    );

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Edges fall on multiples of half a period, and the inputs change at least
    // 100 ns away from one. The clock holds its level while running is low.
    always begin
        #(PERIOD_NS / 2.0);
        if (running)
            clock = ~clock;
    end

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    task automatic sample;
        samples++;
        if ((ready !== 1'b0 && ready !== 1'b1) || (filter !== 1'b0 && filter !== 1'b1)) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("%s at %0.3f us: READY %b and FILTER %b with PD %b, STARTED %b, COUNT %0d",
                         NAME, $realtime / 1000.0, ready, filter, pd, started, count);
            if (unknowns == PRINT_LIMIT)
                $display("%s: further unknowns are counted but not printed", NAME);
        end
    endtask

    // A clear applied at time zero can pass unseen by the flops in Icarus, so
    // the first clear is the first clock edge, which still sees it held.
    // READY and FILTER are sampled 1 ns after it and after every later edge
    // and input change.
    initial begin
        @(posedge clock);
        #1.0;
        armed = 1'b1;
        sample;
    end

    always @(clock or pd or started or count)
        if (armed)
            fork
                begin
                    #1.0;
                    sample;
                end
            join_none

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic drive(input real periods, input logic clock_running, input logic pd_level,
                         input logic started_level, input logic [3:0] count_value);
        #(periods * PERIOD_NS);
        running = clock_running;
        pd      = pd_level;
        started = started_level;
        count   = count_value;
    endtask

    initial begin
        done     = 1'b0;
        samples  = 0;
        unknowns = 0;

        //    periods  clock  PD        STARTED        COUNT
        // starting state held, COUNT stepped
        drive(2.3,     1'b1,  START_PD, START_STARTED, 4'd15);
        drive(1.0,     1'b1,  START_PD, START_STARTED, 4'd8);
        drive(1.0,     1'b1,  START_PD, START_STARTED, 4'd1);

        // wake-up at COUNT 1, then COUNT stepped with READY high
        drive(1.0,     1'b1,  1'b0,     1'b0,          4'd1);
        drive(2.0,     1'b1,  1'b0,     1'b1,          4'd1);
        drive(8.0,     1'b1,  1'b0,     1'b1,          4'd15);
        drive(1.0,     1'b1,  1'b0,     1'b1,          4'd0);
        drive(1.0,     1'b1,  1'b0,     1'b1,          4'd8);

        // STARTED low for two cycles, then COUNT stepped during the count
        drive(1.0,     1'b1,  1'b0,     1'b0,          4'd8);
        drive(2.0,     1'b1,  1'b0,     1'b1,          4'd8);
        drive(4.0,     1'b1,  1'b0,     1'b1,          4'd3);
        drive(2.0,     1'b1,  1'b0,     1'b1,          4'd15);

        // PD pulse with STARTED high
        drive(6.0,     1'b1,  1'b1,     1'b1,          4'd15);
        drive(2.0,     1'b1,  1'b0,     1'b1,          4'd15);

        // FILTER high, then clock stopped low, PD pulse and STARTED dip while
        // it stands
        drive(30.0,    1'b0,  1'b0,     1'b1,          4'd15);
        drive(0.3,     1'b0,  1'b1,     1'b1,          4'd15);
        drive(1.0,     1'b0,  1'b0,     1'b1,          4'd15);
        drive(1.0,     1'b0,  1'b0,     1'b0,          4'd15);
        drive(1.0,     1'b0,  1'b0,     1'b1,          4'd15);
        drive(1.0,     1'b1,  1'b0,     1'b1,          4'd15);

        // clock stopped high, COUNT and STARTED changed while it stands
        drive(6.5,     1'b0,  1'b0,     1'b1,          4'd15);
        drive(0.3,     1'b0,  1'b0,     1'b1,          4'd0);
        drive(0.5,     1'b0,  1'b0,     1'b0,          4'd0);
        drive(1.0,     1'b0,  1'b0,     1'b1,          4'd0);
        drive(1.0,     1'b1,  1'b0,     1'b1,          4'd0);

        // PD and STARTED changed together
        drive(5.0,     1'b1,  1'b1,     1'b0,          4'd0);
        drive(2.0,     1'b1,  1'b0,     1'b1,          4'd0);

        // STARTED dip of 200 ns during a count at COUNT 8
        drive(5.0,     1'b1,  1'b0,     1'b0,          4'd8);
        drive(2.0,     1'b1,  1'b0,     1'b1,          4'd8);
        drive(4.0,     1'b1,  1'b0,     1'b0,          4'd8);
        drive(0.2,     1'b1,  1'b0,     1'b1,          4'd8);

        // power-down, STARTED following PD
        drive(15.8,    1'b1,  1'b1,     1'b1,          4'd8);
        drive(0.5,     1'b1,  1'b1,     1'b0,          4'd8);
        drive(3.0,     1'b1,  1'b1,     1'b0,          4'd8);
        done = 1'b1;
    end

endmodule
