// Conversion control of both arrays with its synchronisers and code register.
module lavra_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,               // 0 fast, 1 precise
    input  logic        decision,
    output logic [7:0]  code,
    output logic        valid,
    output logic        half,
    output logic [13:0] pa_n,
    output logic [13:0] pb_n,
    output logic        sample_a,
    output logic        sample_b,
    output logic        mux_a,
    output logic        mux_b,
    output logic        ref_b,
    output logic        vref_on
);

    // SYNCHRONISERS
    logic [1:0] reset_sync;
    logic [1:0] mode_sync;
    logic       run_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(negedge clk)
        mode_sync <= {mode_sync[0], mode};

    assign run_n = reset_sync[1];

    // HALVES
    logic       finish_a;
    logic       finish_b;
    logic [7:0] result_a;
    logic [7:0] result_b;

    lavra_sar #(.HALF(1'b0)) half_a (
        .clk      (clk),
        .rst_n    (run_n),
        .mode     (mode_sync[1]),
        .decision (decision),
        .plate_n  (pa_n),
        .sample   (sample_a),
        .mux      (mux_a),
        .ref_gate (vref_on),
        .finish   (finish_a),
        .result   (result_a)
    );

    lavra_sar #(.HALF(1'b1)) half_b (
        .clk      (clk),
        .rst_n    (run_n),
        .mode     (mode_sync[1]),
        .decision (decision),
        .plate_n  (pb_n),
        .sample   (sample_b),
        .mux      (mux_b),
        .ref_gate (ref_b),
        .finish   (finish_b),
        .result   (result_b)
    );

    // CODE REGISTER
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            code  <= 8'd0;
            valid <= 1'b0;
            half  <= 1'b0;
        end else begin
            valid <= finish_a || finish_b;
            if (finish_a) begin
                code <= result_a;
                half <= 1'b0;
            end else if (finish_b) begin
                code <= result_b;
                half <= 1'b1;
            end
        end
    end

endmodule
