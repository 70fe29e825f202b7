`timescale 1ns/1ps

// d_cosim (ivlng) takes the ports in declaration order and gives the first
// node of each list to the most significant bit. A port holds 32 bits at
// most, so the 34 outputs are split in two ports that follow one another in
// the d_cosim output list: pa_n13 .. pa_n0, pb_n13 .. pb_n0, sample_a,
// sample_b, mux_a, mux_b, ref_b, vref_on.
module lavra_cosim (
    input  wire [3:0]  in_bits,             // clk, rst_n, mode, decision
    output wire [27:0] plate_bits,          // pa_n[13:0], pb_n[13:0]
    output wire [5:0]  gate_bits            // sample_a, sample_b, mux_a, mux_b, ref_b, vref_on
);

    wire       clk      = in_bits[3];
    wire       rst_n    = in_bits[2];
    wire       mode     = in_bits[1];
    wire       decision = in_bits[0];
    wire [7:0] code;
    wire       valid;
    wire       half;

    lavra_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode     (mode),
        .decision (decision),
        .code     (code),
        .valid    (valid),
        .half     (half),
        .pa_n     (plate_bits[27:14]),
        .pb_n     (plate_bits[13:0]),
        .sample_a (gate_bits[5]),
        .sample_b (gate_bits[4]),
        .mux_a    (gate_bits[3]),
        .mux_b    (gate_bits[2]),
        .ref_b    (gate_bits[1]),
        .vref_on  (gate_bits[0])
    );

    // CODE LOG
    integer log_file;
    reg     frame_precise;

    initial log_file = $fopen("codes.txt", "w");

    // Read before the edge updates the mode register, so a fast code that
    // ends at a mode boundary is logged as fast.
    always @(negedge clk)
        frame_precise = dut.half_a.precise;

    always @(posedge valid) begin
        $fdisplay(log_file, "%0.3f %0d %0d %0d", $realtime, code, half, frame_precise);
        $fflush(log_file);
    end

endmodule
