// Real-number model of LAVRA: the product logic around a model of the analog core.
`timescale 1ns/1ps

module lavra_model (
    input  real        vin,                 // V
    input  real        vref,                // V
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,                // 0 fast, 1 precise
    input  logic [4:0] trim,
    output logic [7:0] code,
    output logic       valid,
    output logic       half
);

    logic [13:0] pa_n;
    logic [13:0] pb_n;
    logic        sample_a;
    logic        sample_b;
    logic        mux_a;
    logic        mux_b;
    logic        ref_b;
    logic        vref_on;
    logic        decision;

    lavra_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode     (mode),
        .decision (decision),
        .code     (code),
        .valid    (valid),
        .half     (half),
        .pa_n     (pa_n),
        .pb_n     (pb_n),
        .sample_a (sample_a),
        .sample_b (sample_b),
        .mux_a    (mux_a),
        .mux_b    (mux_b),
        .ref_b    (ref_b),
        .vref_on  (vref_on)
    );

    lavra_model_core core (
        .vin      (vin),
        .vref     (vref),
        .clk      (clk),
        .trim     (trim),
        .pa_n     (pa_n),
        .pb_n     (pb_n),
        .sample_a (sample_a),
        .sample_b (sample_b),
        .mux_a    (mux_a),
        .mux_b    (mux_b),
        .ref_b    (ref_b),
        .vref_on  (vref_on),
        .decision (decision)
    );

endmodule
