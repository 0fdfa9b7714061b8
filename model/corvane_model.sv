// -----------------------------------------------------------------------------
// corvane_model.sv -- real-number model of the Corvane reference
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// VRAW = R2(TRIM) * (VGS(T) / R1 + n(T) VT ln 8 / R0(PTAT)) * (1 + LINE (VDD - VDD_FIT))
// VREF = VRAW / (1 + s FILTER_US) with FILTER high and the reference running
// VREF = VRAW otherwise, through the bypass across RF
//
// Resistances are in units of one res_high_po segment, so the resistor TC and
// its corner spread cancel. VGS is the diode voltage of MN1 at its operating
// current. VGS and n are parabolas about 27 C, because the slope factor of the
// weak-inversion pair falls with temperature and bends the PTAT term.
//
// The fitted defaults are the model bench's fit at tt, 27 C and 1.8 V: the
// static fit of the extracted core and OTA in the CI run of commit 052f629,
// and the start-up and discharge fit of the five extracted leaves in the CI run
// of commit 1860744. The bench fits them again at each corner. VDD_RUN is a set
// value, not a fitted one, and FILTER_US is the filter time constant that the
// filter leaf's bench measures with a 2 pF load.

module corvane_model #(
    // static fit
    parameter real VGS_27       = 0.423131,   // V at 27 C
    parameter real VGS_SLOPE    = -1.04234e-3, // V/K
    parameter real VGS_CURVE    = 1.67981e-7, // V/K^2
    parameter real SLOPE_N      = 1.79691,
    parameter real N_SLOPE      = -2.20617e-4, // relative change of n, 1/K
    parameter real N_CURVE      = 1.44725e-6, // 1/K^2
    parameter real LINE         = 2.12659e-3, // 1/V
    parameter real VDD_FIT      = 1.80,       // V

    // start-up and power-down
    parameter real STARTED_US   = 5.872,      // PD falling to the last rise of STARTED
    parameter real RELEASE      = 0.776,      // VREF / final at STARTED
    parameter real SETTLE_US    = 5.072,      // STARTED to within 0.5%
    parameter real DISCHARGE_NS = 62.9,       // time constant with PD high
    parameter real VDD_RUN      = 1.30,       // brown-out, STARTED falls below
    parameter real STEP_NS      = 10.0,

    // output filter
    parameter real FILTER_US    = 80.17       // RF (CF + load) of the drawn filter at tt
) (
    input  real        VDD,
    input  real        TEMP,
    input  logic       PD,
    input  logic [3:0] PTAT,
    input  logic [2:0] TRIM,
    input  logic       FILTER,
    output real        VRAW,
    output real        VREF,
    output logic       STARTED
);

    // -------------------------------------------------------------------------
    // Constants and trim tables
    // -------------------------------------------------------------------------
    localparam real K_OVER_Q = 8.617333e-5;  // V/K
    localparam real LN8      = 2.0794415;
    localparam real R1       = 21.0;

    // R0: 5.5 units, then 8/8, 4/8, 2/8 and 1/8 of a unit shorted by PTAT[3:0]
    function automatic real r0_units(input logic [3:0] code);
        r0_units = 5.5 + (15 - code) / 8.0;
    endfunction

    // R2 tap: 13 1/8 units, then a quarter unit a code
    function automatic real r2_units(input logic [2:0] code);
        r2_units = 13.125 + 0.25 * code;
    endfunction

    // -------------------------------------------------------------------------
    // Settled output
    // -------------------------------------------------------------------------
    function automatic real vgs(input real temp);
        real delta;
        delta = temp - 27.0;
        vgs = VGS_27 + VGS_SLOPE * delta + VGS_CURVE * delta * delta;
    endfunction

    function automatic real slope_factor(input real temp);
        real delta;
        delta = temp - 27.0;
        slope_factor = SLOPE_N * (1.0 + N_SLOPE * delta + N_CURVE * delta * delta);
    endfunction

    function automatic real settled(input real vdd, input real temp,
                                    input logic [3:0] ptat, input logic [2:0] trim);
        real kelvin, thermal, ctat, ptat_term;
        kelvin    = temp + 273.15;
        thermal   = K_OVER_Q * kelvin;
        ctat      = vgs(temp) / R1;
        ptat_term = slope_factor(temp) * thermal * LN8 / r0_units(ptat);
        settled   = r2_units(trim) * (ctat + ptat_term) * (1.0 + LINE * (vdd - VDD_FIT));
    endfunction

    // -------------------------------------------------------------------------
    // Start-up, discharge and filter
    // -------------------------------------------------------------------------
    // VRAW follows its settled value through one pole before STARTED and
    // another after, placed so that it reaches RELEASE at STARTED_US and the
    // 0.5% band SETTLE_US later. PD or a brown-out clears STARTED and restarts
    // the count, and PD discharges VRAW. VREF follows VRAW through FILTER_US
    // while the filter is in, and equals VRAW whenever the bypass conducts,
    // which includes power-down.
    //
    // The state advances every STEP_NS and also at once on PD, VDD and FILTER,
    // because a PD pulse can be shorter than a step (VRAW halves in under
    // 10 ns). The interval before an event is integrated in the state that
    // held during it.
    real  final_value;
    real  release_level;
    real  rise_ns;
    real  settle_ns;
    real  running_ns;
    real  last_ns;
    logic running;
    logic was_running;
    logic filtered;
    logic was_filtered;

    initial begin
        VRAW          = 0.0;
        VREF          = 0.0;
        STARTED       = 1'b0;
        running_ns    = 0.0;
        last_ns       = 0.0;
        was_running   = 1'b0;
        was_filtered  = 1'b0;
        release_level = (RELEASE < 0.99) ? RELEASE : 0.99;
        rise_ns       = 1000.0 * STARTED_US / $ln(1.0 / (1.0 - release_level));
        settle_ns     = 1000.0 * SETTLE_US / $ln((1.0 - release_level) / 0.005);
    end

    assign running  = (PD === 1'b0) && (VDD >= VDD_RUN);
    assign filtered = running && (FILTER === 1'b1);

    task automatic advance;
        real elapsed;
        elapsed = $realtime - last_ns;
        last_ns = $realtime;
        final_value = settled(VDD, TEMP, PTAT, TRIM);

        if (elapsed > 0.0) begin
            if (!was_running) begin
                VRAW = VRAW * $exp(-elapsed / DISCHARGE_NS);
            end else begin
                running_ns = running_ns + elapsed;
                if (running_ns >= 1000.0 * STARTED_US)
                    STARTED = 1'b1;
                VRAW = final_value + (VRAW - final_value)
                     * $exp(-elapsed / (STARTED ? settle_ns : rise_ns));
            end

            if (was_filtered)
                VREF = VRAW + (VREF - VRAW) * $exp(-elapsed / (1000.0 * FILTER_US));
        end

        // bypass across RF
        if (!was_filtered || !filtered)
            VREF = VRAW;

        was_running  = running;
        was_filtered = filtered;
        if (!running) begin
            running_ns = 0.0;
            STARTED    = 1'b0;
        end
    endtask

    always begin
        #(STEP_NS);
        advance();
    end

    always @(PD or VDD or FILTER)
        advance();

endmodule
