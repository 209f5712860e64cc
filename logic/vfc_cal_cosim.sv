// Calibration logic for d_cosim

`timescale 1ns / 1ps

// Gather the ports into one input and one output vector, because the
// co-simulation shim orders separate ports by its own rule. Bit 0 of each
// vector is the last node in the d_cosim instance line.
module vfc_cal_cosim #(
    parameter int START_CODE = 16,
    parameter int START_BIT  = 4
) (
    input  logic [3:0]  cosim_in,
    output logic [22:0] cosim_out
);

    logic        range_tap;
    logic        sel_in;
    logic        sel_12;
    logic        sel_03;
    logic [4:0]  trim;
    logic        done;
    logic        error;
    logic [11:0] offset;

    vfc_cal #(
        .START_CODE (START_CODE),
        .START_BIT  (START_BIT)
    ) calibration (
        .clk       (cosim_in[3]),
        .rst_n     (cosim_in[2]),
        .range_pin (cosim_in[1]),
        .fout      (cosim_in[0]),
        .range_tap (range_tap),
        .sel_in    (sel_in),
        .sel_12    (sel_12),
        .sel_03    (sel_03),
        .trim      (trim),
        .done      (done),
        .error     (error),
        .offset    (offset)
    );

    assign cosim_out = {range_tap, sel_in, sel_12, sel_03, trim, done, error, offset};

endmodule
