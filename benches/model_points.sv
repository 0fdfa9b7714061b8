// -----------------------------------------------------------------------------
// model_points.sv -- settled model VREF at listed points
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each line of +points=FILE is "ptat trim vdd temp". The model runs out of
// power-down into the first point, and each later point is held for WAIT_US
// before VREF is printed, so the printed value is the model's own output.
module model_points #(
    parameter real VGS_27     = 0.423131,
    parameter real VGS_SLOPE  = -1.04234e-3,
    parameter real VGS_CURVE  = 1.67981e-7,
    parameter real SLOPE_N    = 1.79691,
    parameter real N_SLOPE    = -2.20617e-4,
    parameter real N_CURVE    = 1.44725e-6,
    parameter real LINE       = 2.12659e-3,
    parameter real VDD_FIT    = 1.8,
    parameter real WAIT_US    = 100.0
);

    real        vdd;
    real        temp;
    real        vref;
    logic       pd;
    logic       started;
    logic [3:0] ptat;
    logic [2:0] trim;

    corvane_model #(
        .VGS_27     (VGS_27),
        .VGS_SLOPE  (VGS_SLOPE),
        .VGS_CURVE  (VGS_CURVE),
        .SLOPE_N    (SLOPE_N),
        .N_SLOPE    (N_SLOPE),
        .N_CURVE    (N_CURVE),
        .LINE       (LINE),
        .VDD_FIT    (VDD_FIT)
    ) model (
        .VDD     (vdd),
        .TEMP    (temp),
        .PD      (pd),
        .PTAT    (ptat),
        .TRIM    (trim),
        .FILTER  (1'b0),
        .VRAW    (),
        .VREF    (vref),
        .STARTED (started)
    );

    string  path;
    integer file;
    integer index;
    integer fields;
    integer ptat_code;
    integer trim_code;

    initial begin
        if (!$value$plusargs("points=%s", path)) begin
            $display("error: no +points file");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot read %0s", path);
            $fatal(1);
        end

        pd = 1'b1;
        #1000;
        pd = 1'b0;

        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %f %f\n", ptat_code, trim_code, vdd, temp);
            if (fields != 4) begin
                $display("error: point %0d of %0s has %0d fields", index, path, fields);
                $fatal(1);
            end
            ptat = ptat_code[3:0];
            trim = trim_code[2:0];
            #(WAIT_US * 1000.0);
            if (!started) begin
                $display("error: point %0d reached no STARTED", index);
                $fatal(1);
            end
            $display("point %0d %.7f", index, vref);
            index = index + 1;
        end
        $fclose(file);
        $finish;
    end

endmodule
