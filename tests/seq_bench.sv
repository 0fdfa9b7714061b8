// -----------------------------------------------------------------------------
// seq_bench.sv -- self-checking sequencer testbench around the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_bench;

    localparam real PERIOD_NS    = 1000.0;
    localparam int  LIMIT_CYCLES = 10000;

    logic       clock = 1'b0;
    logic [2:0] done;
    int         checks   [3];
    int         failures [3];
    int         total_checks;
    int         total_failures;
    int         cycles;

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Rising edges sit 5 ns off the model's 10 ns steps, so that STARTED never
    // changes on a clock edge.
    initial begin
        #5.0;
        forever begin
            clock = 1'b1;
            #(PERIOD_NS / 2.0);
            clock = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // -------------------------------------------------------------------------
    // Timing sets
    // -------------------------------------------------------------------------
    // Transistor wake-up figures that the model bench prints at tt, ss and ff
    // (started_us, release_fraction, settle_us, discharge_ns), and the filter
    // time constant that the filter leaf's bench prints (filter_tau_us), with
    // the supply and temperature of each corner, from the CI run of commit
    // 1860744. STARTED is its last rise.
    //           set   STARTED_US  RELEASE  SETTLE_US  DISCHARGE_NS  FILTER_US  VDD     TEMP
    seq_timing #("tt", 5.872,      0.776,   5.072,     62.9,         80.17,     1.80,   27.0) typical (clock, done[0], checks[0], failures[0]);
    seq_timing #("ss", 6.587,      0.576,   6.919,     80.5,         93.76,     1.62,  -40.0) slow    (clock, done[1], checks[1], failures[1]);
    seq_timing #("ff", 6.236,      0.987,   2.168,     59.4,         68.44,     1.98,  125.0) fast    (clock, done[2], checks[2], failures[2]);

    // -------------------------------------------------------------------------
    // Summary
    // -------------------------------------------------------------------------
    initial begin
        for (cycles = 0; cycles < LIMIT_CYCLES && done !== 3'b111; cycles++)
            @(posedge clock);

        total_checks   = checks[0] + checks[1] + checks[2];
        total_failures = failures[0] + failures[1] + failures[2];
        if (done !== 3'b111) begin
            total_failures++;
            $display("seq_bench: the cases were still running after %0d cycles", LIMIT_CYCLES);
        end
        if (total_checks == 0) begin
            total_failures++;
            $display("seq_bench: no check ran");
        end

        $display("seq_bench: end of run, %0d checks", total_checks);
        $display("failures = %0d", total_failures);
        $finish(0);
    end

endmodule

// -----------------------------------------------------------------------------
// One model and one sequencer for each timing set
// -----------------------------------------------------------------------------

module seq_timing #(
    parameter string NAME         = "tt",
    parameter real   STARTED_US   = 1.5,
    parameter real   RELEASE      = 0.80,
    parameter real   SETTLE_US    = 4.0,
    parameter real   DISCHARGE_NS = 60.0,
    parameter real   FILTER_US    = 80.0,
    parameter real   SUPPLY       = 1.80,
    parameter real   TEMPERATURE  = 27.0
) (
    input  logic CLK,
    output logic done,
    output int   checks,
    output int   failures
);

    localparam real        PERIOD_NS     = 1000.0;
    localparam int         LEAST_SAFE    = 5;      // least COUNT with VREF settled at READY, CF on VREF
    localparam real        BAND          = 0.005;
    localparam real        OFF_LEVEL     = 0.90;
    localparam real        BROWN_OUT_V   = 1.0;    // below VDD_RUN
    localparam int         WAIT_CYCLES   = 40;
    localparam int         HOLD_CYCLES   = 4;
    localparam int         FILTER_CYCLES = 8;      // READY to FILTER
    localparam logic [3:0] PTAT_CODE     = 4'd8;
    localparam logic [2:0] TRIM_CODE     = 3'd4;

    real        vdd;
    real        temperature;
    real        vraw;
    real        vref;
    real        final_value;
    logic       pd;
    logic       started;
    logic       lownoise;
    logic [3:0] count;
    logic       ready;
    logic       filter;
    logic       armed;

    corvane_model #(
        .STARTED_US   (STARTED_US),
        .RELEASE      (RELEASE),
        .SETTLE_US    (SETTLE_US),
        .DISCHARGE_NS (DISCHARGE_NS),
        .FILTER_US    (FILTER_US)
    ) model (
        .VDD     (vdd),
        .TEMP    (temperature),
        .PD      (pd),
        .PTAT    (PTAT_CODE),
        .TRIM    (TRIM_CODE),
        .FILTER  (filter),
        .VRAW    (vraw),
        .VREF    (vref),
        .STARTED (started)
    );

    corvane_seq sequencer (
        .CLK      (CLK),
        .PD       (pd),
        .STARTED  (started),
        .LOWNOISE (lownoise),
        .COUNT    (count),
        .READY    (ready),
        .FILTER   (filter)
    );

    // Failed checks
    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("%s at %0.3f us: %s", NAME, $realtime / 1000.0, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Edges after STARTED
    // -------------------------------------------------------------------------
    // Edge 1 is the first rising CLK edge after STARTED rises, and READY must
    // rise on edge 3 + COUNT. Tasks wait on counted rather than on CLK, so
    // that they read the count of the edge that woke them.
    int   edge_count = 0;
    int   edge_index = 0;
    real  edge_time  = 0.0;
    event counted;

    always @(posedge started)
        edge_count = 0;

    always @(posedge CLK) begin
        edge_count = edge_count + 1;
        edge_index = edge_index + 1;
        edge_time  = $realtime;
        -> counted;
    end

    // -------------------------------------------------------------------------
    // Edges of FILTER
    // -------------------------------------------------------------------------
    // Edge indices count from the start of the run. Each one below is the last
    // edge before its event, or the edge that READY rose on. The clear also
    // empties the LOWNOISE synchroniser, so the synchronised LOWNOISE rises on
    // the second edge after STARTED or LOWNOISE, whichever rose later. FILTER
    // rises FILTER_CYCLES edges after that or after READY, whichever is later,
    // and falls on the third edge after LOWNOISE falls.
    int started_index  = 0;
    int lownoise_index = 0;
    int ready_index    = 0;

    always @(posedge started)
        started_index = edge_index;

    function automatic int filter_rise_edge;
        int synchronised;
        synchronised = (started_index > lownoise_index ? started_index : lownoise_index) + 2;
        return (ready_index > synchronised ? ready_index : synchronised) + FILTER_CYCLES;
    endfunction

    function automatic int filter_fall_edge;
        return lownoise_index + 3;
    endfunction

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // READY low while PD is high or STARTED is low
    always @(pd or started or ready)
        if (armed)
            fork
                begin
                    #1.0;
                    if (pd !== 1'b0 || started !== 1'b1)
                        check(ready === 1'b0, $sformatf("READY %b with PD %b and STARTED %b",
                                                        ready, pd, started));
                end
            join_none

    // FILTER low while READY is low
    always @(ready or filter)
        if (armed)
            fork
                begin
                    #1.0;
                    if (ready !== 1'b1)
                        check(filter === 1'b0, $sformatf("FILTER %b with READY %b", filter, ready));
                end
            join_none

    // READY edges, with the filter bypassed at the rise
    always @(ready)
        if (armed) begin
            if (ready === 1'b1) begin
                ready_index = edge_index;
                check(edge_count == 3 + count && $realtime == edge_time,
                      $sformatf("READY rose %0.3f us after edge %0d of STARTED, expected on edge %0d",
                                ($realtime - edge_time) / 1000.0, edge_count, 3 + count));
                check(vref == vraw && filter === 1'b0,
                      $sformatf("READY rose with FILTER %b and VREF %+0.3f%% from VRAW",
                                filter, 100.0 * (vref / vraw - 1.0)));
            end else if (ready === 1'b0)
                check(pd !== 1'b0 || started !== 1'b1, "READY fell with PD low and STARTED high");
            else
                check(1'b0, $sformatf("READY went to %b", ready));
        end

    // FILTER edges
    always @(filter)
        if (armed) begin
            if (filter === 1'b1)
                check(lownoise === 1'b1 && edge_index == filter_rise_edge() && $realtime == edge_time,
                      $sformatf("FILTER rose %0.3f us after edge %0d with LOWNOISE %b, expected on edge %0d",
                                ($realtime - edge_time) / 1000.0, edge_index, lownoise,
                                filter_rise_edge()));
            else if (filter === 1'b0)
                check(pd !== 1'b0 || started !== 1'b1
                      || (lownoise === 1'b0 && edge_index == filter_fall_edge()
                          && $realtime == edge_time),
                      $sformatf("FILTER fell %0.3f us after edge %0d with PD %b, STARTED %b and LOWNOISE %b",
                                ($realtime - edge_time) / 1000.0, edge_index, pd, started,
                                lownoise));
            else
                check(1'b0, $sformatf("FILTER went to %b", filter));
        end

    // VREF settled while READY is high, from the least safe COUNT up. The model
    // drops VREF and STARTED in the same step, so VREF is read 1 ns after each
    // change, as the clear is.
    bit band_failed = 1'b0;

    task automatic check_band;
        real   error;
        bit    in_band;
        string state;
        if (ready !== 1'b1 || count < LEAST_SAFE) begin
            band_failed = 1'b0;
        end else if (!band_failed) begin
            error   = vref / final_value - 1.0;
            in_band = error >= -BAND && error <= BAND;
            state   = vref < OFF_LEVEL * final_value ? "off, " : "";
            check(in_band, $sformatf("READY high at COUNT %0d with VREF %s%+0.3f%% from final",
                                     count, state, 100.0 * error));
            band_failed = !in_band;
        end
    endtask

    always @(vref or ready)
        fork
            begin
                #1.0;
                check_band;
            end
        join_none

    // -------------------------------------------------------------------------
    // Drivers
    // -------------------------------------------------------------------------
    task automatic after_edge(input real fraction);
        @(counted);
        #(fraction * PERIOD_NS);
    endtask

    // Time from now to a restart that puts STARTED a phase of a period after a
    // clock edge, at least least_ns from now. STARTED follows PD falling or
    // VDD returning by STARTED_US, to within one model step.
    function automatic real restart_delay(input real phase, input real least_ns);
        real started_ns;
        real target;
        started_ns = 1000.0 * STARTED_US;
        target     = edge_time + PERIOD_NS
                   * ($ceil(($realtime + least_ns + started_ns - edge_time) / PERIOD_NS) + phase);
        return target - started_ns - $realtime;
    endfunction

    task automatic stop_reference(input bit brown_out);
        if (brown_out)
            vdd = BROWN_OUT_V;
        else
            pd = 1'b1;
    endtask

    // PD falls or VDD returns while STARTED is low, so its own phase does not
    // reach the sequencer. It is timed to set the phase of STARTED instead.
    task automatic restart_reference(input bit brown_out, input real phase, input real least_ns);
        #(restart_delay(phase, least_ns));
        if (brown_out)
            vdd = SUPPLY;
        else
            pd = 1'b0;
    endtask

    task automatic set_lownoise(input logic level);
        lownoise       = level;
        lownoise_index = edge_index;
    endtask

    task automatic power_down(input string what);
        if (pd !== 1'b1) begin
            after_edge(0.4);
            pd = 1'b1;
        end
        repeat (HOLD_CYCLES)
            @(counted);
        check(started === 1'b0, $sformatf("%s: STARTED %b after %0d cycles of PD",
                                          what, started, HOLD_CYCLES));
        check(filter === 1'b0, $sformatf("%s: FILTER %b after %0d cycles of PD",
                                         what, filter, HOLD_CYCLES));
    endtask

    // -------------------------------------------------------------------------
    // Waits, each bounded in cycles
    // -------------------------------------------------------------------------
    task automatic await_started(input string what, output bit seen);
        int cycles;
        for (cycles = 0; cycles < WAIT_CYCLES && started !== 1'b1; cycles++)
            @(counted);
        seen = started === 1'b1;
        check(seen, $sformatf("%s: STARTED still low after %0d cycles", what, WAIT_CYCLES));
    endtask

    task automatic await_index(input string what, input int index);
        int cycles;
        for (cycles = 0; cycles < WAIT_CYCLES && edge_index < index; cycles++)
            @(counted);
        check(edge_index == index,
              $sformatf("%s: the bench is at edge %0d of the run, expected edge %0d",
                        what, edge_index, index));
    endtask

    task automatic await_edge(input string what, input int edge_number);
        int cycles;
        for (cycles = 0; cycles < WAIT_CYCLES && edge_count < edge_number; cycles++)
            @(counted);
        check(edge_count == edge_number,
              $sformatf("%s: the bench is at edge %0d of STARTED, expected edge %0d",
                        what, edge_count, edge_number));
    endtask

    // READY low 1 ns before edge 3 + COUNT and high 1 ns after it
    task automatic check_ready(input string what);
        int target;
        bit seen;
        target = 3 + count;
        await_started(what, seen);
        if (!seen)
            return;
        await_edge(what, target - 1);

        #(edge_time + PERIOD_NS - 1.0 - $realtime);
        check(ready === 1'b0, $sformatf("%s: READY %b 1 ns before edge %0d", what, ready, target));
        @(counted);
        #1.0;
        check(ready === 1'b1, $sformatf("%s: READY %b 1 ns after edge %0d", what, ready, target));
    endtask

    // FILTER at the other level 1 ns before its edge and at level 1 ns after
    task automatic check_filter(input string what, input logic level);
        int target;
        target = level ? filter_rise_edge() : filter_fall_edge();
        await_index(what, target - 1);

        #(edge_time + PERIOD_NS - 1.0 - $realtime);
        check(filter === !level, $sformatf("%s: FILTER %b 1 ns before edge %0d",
                                           what, filter, target));
        @(counted);
        #1.0;
        check(filter === level, $sformatf("%s: FILTER %b 1 ns after edge %0d",
                                          what, filter, target));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // Wake-up from a discharged output
    task automatic wake_up(input int value, input real phase);
        string what;
        what = $sformatf("wake-up at COUNT %0d, STARTED at phase %0.1f", value, phase);
        power_down(what);
        count = value;
        restart_reference(1'b0, phase, 0.0);
        check_ready(what);
        check_filter(what, 1'b1);
        repeat (HOLD_CYCLES)
            @(counted);
    endtask

    // PD pulse or brown-out during the count, then with READY high
    task automatic interruption(input int value, input bit brown_out);
        string what;
        bit    seen;
        what = $sformatf("%s at COUNT %0d", brown_out ? "brown-out" : "PD pulse", value);
        power_down(what);
        count = value;
        restart_reference(1'b0, 0.3, 0.0);
        await_started(what, seen);
        if (!seen)
            return;

        // during the count
        await_edge(what, 2 + value / 2);
        #(0.4 * PERIOD_NS);
        stop_reference(brown_out);
        restart_reference(brown_out, 0.7, 3.0 * PERIOD_NS);
        check(started === 1'b0, $sformatf("%s: STARTED %b at the end of the interruption",
                                          what, started));
        check_ready({what, ", during the count"});
        check_filter({what, ", during the count"}, 1'b1);

        // with READY and FILTER high
        after_edge(0.6);
        stop_reference(brown_out);
        restart_reference(brown_out, 0.5, 3.0 * PERIOD_NS);
        check(started === 1'b0, $sformatf("%s: STARTED %b at the end of the interruption",
                                          what, started));
        check_ready({what, ", with READY high"});
        check_filter({what, ", with READY high"}, 1'b1);
    endtask

    // PD high until VREF has fallen to about half, then low. With the filter
    // in, the bypass conducts from PD on, so CF discharges with VRAW.
    task automatic half_discharge(input int value, input bit filtered);
        string what;
        real   hold_ns;
        real   fraction;
        what = $sformatf("re-enable at half VREF, COUNT %0d%s", value,
                         filtered ? ", filtered" : "");
        power_down(what);
        count = value;
        restart_reference(1'b0, 0.5, 0.0);
        check_ready(what);
        if (filtered)
            check_filter(what, 1'b1);
        repeat (HOLD_CYCLES)
            @(counted);

        hold_ns = DISCHARGE_NS * $ln(2.0);
        #(restart_delay(0.2, hold_ns) - hold_ns);
        pd = 1'b1;
        #(hold_ns);
        pd = 1'b0;

        // the model takes the edge in its own process, so read a step later
        #1.0;
        fraction = vref / final_value;
        check(fraction > 0.35 && fraction < 0.65,
              $sformatf("%s: VREF at %0.2f of final when PD fell, expected about half",
                        what, fraction));
        check(started === 1'b0, $sformatf("%s: STARTED %b when PD fell", what, started));
        check(filter === 1'b0, $sformatf("%s: FILTER %b when PD fell", what, filter));
        check_ready(what);
        check_filter(what, 1'b1);
    endtask

    // Wake-up with LOWNOISE low, then LOWNOISE raised, dropped and raised again
    task automatic mode_switch(input int value);
        string what;
        what = $sformatf("LOWNOISE switched at COUNT %0d", value);
        power_down(what);
        set_lownoise(1'b0);
        count = value;
        restart_reference(1'b0, 0.5, 0.0);
        check_ready(what);
        repeat (FILTER_CYCLES + HOLD_CYCLES)
            @(counted);
        #1.0;
        check(filter === 1'b0, $sformatf("%s: FILTER %b %0d cycles after READY with LOWNOISE low",
                                         what, filter, FILTER_CYCLES + HOLD_CYCLES));

        after_edge(0.3);
        set_lownoise(1'b1);
        check_filter({what, ", raised"}, 1'b1);
        repeat (HOLD_CYCLES)
            @(counted);

        after_edge(0.6);
        set_lownoise(1'b0);
        check_filter({what, ", dropped"}, 1'b0);
        repeat (HOLD_CYCLES)
            @(counted);

        after_edge(0.9);
        set_lownoise(1'b1);
        check_filter({what, ", raised again"}, 1'b1);
        repeat (HOLD_CYCLES)
            @(counted);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    int value;
    int interrupt_counts [3] = '{3, 8, 15};

    initial begin
        done        = 1'b0;
        checks      = 0;
        failures    = 0;
        armed       = 1'b0;
        vdd         = SUPPLY;
        temperature = TEMPERATURE;
        pd          = 1'b1;
        lownoise    = 1'b1;
        count       = 4'd0;
        final_value = model.settled(SUPPLY, TEMPERATURE, PTAT_CODE, TRIM_CODE);

        // A clear applied at time zero can pass unseen by the flops in
        // Icarus, so the checks start after the first clock edge. The reset
        // test covers power-up.
        @(counted);
        #1.0;
        armed = 1'b1;

        for (value = 0; value < 16; value++) begin
            wake_up(value, 0.1);
            wake_up(value, 0.5);
            wake_up(value, 0.9);
        end
        foreach (interrupt_counts[index]) begin
            interruption(interrupt_counts[index], 1'b0);
            half_discharge(interrupt_counts[index], 1'b0);
            half_discharge(interrupt_counts[index], 1'b1);
            interruption(interrupt_counts[index], 1'b1);
            mode_switch(interrupt_counts[index]);
        end

        power_down("end of run");
        done = 1'b1;
    end

endmodule
