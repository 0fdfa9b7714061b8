// -----------------------------------------------------------------------------
// model_defaults.sv -- start-up and discharge defaults of the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The model is instantiated with no parameter given, and the default of each
// start-up and discharge parameter is printed as "default NAME VALUE", so that
// the model bench compares the values that the compiler reads with its fit.
module model_defaults;

    real  vdd  = 1.8;
    real  temp = 27.0;
    real  vref;
    logic started;

    corvane_model model (
        .VDD     (vdd),
        .TEMP    (temp),
        .PD      (1'b1),
        .PTAT    (4'd8),
        .TRIM    (3'd4),
        .FILTER  (1'b0),
        .VRAW    (),
        .VREF    (vref),
        .STARTED (started)
    );

    initial begin
        $display("default STARTED_US %.9g", model.STARTED_US);
        $display("default RELEASE %.9g", model.RELEASE);
        $display("default SETTLE_US %.9g", model.SETTLE_US);
        $display("default DISCHARGE_NS %.9g", model.DISCHARGE_NS);
        $finish;
    end

endmodule
