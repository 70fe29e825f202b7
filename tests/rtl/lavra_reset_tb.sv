// Reset test of the model's logic with every input but rst_n unknown.
`timescale 1ns/1ps

module lavra_reset_tb;

    // PINS
    // vin and vref are real and cannot be X, so they hold NaN.
    real        vin = $bitstoreal(64'h7ff8_0000_0000_0000);
    real        vref = $bitstoreal(64'h7ff8_0000_0000_0000);
    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       mode = 1'bx;
    logic [4:0] trim = 5'bx;
    wire  [7:0] code;
    wire        valid;
    wire        half;

    lavra_model dut (
        .vin   (vin),
        .vref  (vref),
        .clk   (clk),
        .rst_n (rst_n),
        .mode  (mode),
        .trim  (trim),
        .code  (code),
        .valid (valid),
        .half  (half)
    );

    // OUTPUTS TO THE ANALOG CORE
    wire [13:0] pa_n     = dut.ctrl.pa_n;
    wire [13:0] pb_n     = dut.ctrl.pb_n;
    wire        sample_a = dut.ctrl.sample_a;
    wire        sample_b = dut.ctrl.sample_b;
    wire        mux_a    = dut.ctrl.mux_a;
    wire        mux_b    = dut.ctrl.mux_b;
    wire        ref_b    = dut.ctrl.ref_b;
    wire        vref_on  = dut.ctrl.vref_on;

    // UNKNOWN BITS
    // Counted bit by bit with === against x and z: Icarus 13's $isunknown returned 1 for a
    // concatenation of known outputs.
    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    int unknown_outputs = 0;

    // Each signal is counted alone and within one concatenation of all of them, and the two counts
    // must agree. The groups not tested at a step are left out of both.
    task automatic count_step(input string step, input bit pins, input bit muxes, input bit tracking,
                              input bit plates);
        int    count;
        int    joined;
        string names;
        count = 0;
        names = "";
        if (pins) begin
            if (unknown_bits(code, 8) > 0) names = {names, " code"};
            if (unknown_bits(valid, 1) > 0) names = {names, " valid"};
            if (unknown_bits(half, 1) > 0) names = {names, " half"};
            count += unknown_bits(code, 8) + unknown_bits(valid, 1) + unknown_bits(half, 1);
        end
        if (muxes) begin
            if (unknown_bits(mux_a, 1) > 0) names = {names, " mux_a"};
            if (unknown_bits(mux_b, 1) > 0) names = {names, " mux_b"};
            count += unknown_bits(mux_a, 1) + unknown_bits(mux_b, 1);
        end
        if (tracking) begin
            if (unknown_bits(sample_a, 1) > 0) names = {names, " sample_a"};
            if (unknown_bits(vref_on, 1) > 0) names = {names, " vref_on"};
            count += unknown_bits(sample_a, 1) + unknown_bits(vref_on, 1);
        end
        if (plates) begin
            if (unknown_bits(pa_n, 14) > 0) names = {names, " pa_n"};
            if (unknown_bits(pb_n, 14) > 0) names = {names, " pb_n"};
            if (unknown_bits(sample_b, 1) > 0) names = {names, " sample_b"};
            if (unknown_bits(ref_b, 1) > 0) names = {names, " ref_b"};
            count += unknown_bits(pa_n, 14) + unknown_bits(pb_n, 14) + unknown_bits(sample_b, 1)
                     + unknown_bits(ref_b, 1);
        end

        joined = unknown_bits({pins ? {code, valid, half} : 10'd0,
                               muxes ? {mux_a, mux_b} : 2'd0,
                               tracking ? {sample_a, vref_on} : 2'd0,
                               plates ? {pa_n, pb_n, sample_b, ref_b} : 30'd0}, 44);
        if (joined != count)
            $fatal(1, "lavra_reset_tb: %s: %0d unknown bits counted alone, %0d in one concatenation",
                   step, count, joined);

        $display("%s: %0d unknown bits%s", step, count, names);
        unknown_outputs += count;
    endtask

    task automatic falling_edges(input int count);
        repeat (count) @(negedge clk);
        #1.0;
    endtask

    // RUN
    initial begin
        // counter self-test on known, x and z bits, then on the outputs before any reset
        if (unknown_bits(64'h0123_4567_89ab_cdef, 64) != 0 || unknown_bits({63'd0, 1'bx}, 64) != 1
            || unknown_bits({1'bz, 63'd0}, 64) != 1 || unknown_bits({62'd0, 2'bxz}, 1) != 1)
            $fatal(1, "lavra_reset_tb: the unknown-bit count fails its own test");
        wait (dut.core.params.loaded === 1'b1);
        #0.5;
        if (unknown_bits({code, valid, half}, 10) != 10)
            $fatal(1, "lavra_reset_tb: code, valid and half should be unknown before reset, %0d of 10 bits are",
                   unknown_bits({code, valid, half}, 10));

        // step 1: rst_n falls, clk and mode unknown; the pins and the muxes have an asynchronous reset
        #0.5;
        rst_n = 1'b0;
        #1.0;
        count_step("step 1, rst_n low, clk and mode unknown: code, valid, half, mux_a, mux_b",
                   1'b1, 1'b1, 1'b0, 1'b0);

        // step 2: the clock runs at 200 MHz with the mode unknown; in reset A tracks and the vref copy
        // gate is on whatever the mode
        #3.0;
        clk = 1'b1;
        fork
            forever begin
                #2.5 clk = ~clk;
            end
        join_none
        falling_edges(4);
        count_step("step 2, four falling edges, mode unknown: also sample_a and vref_on",
                   1'b1, 1'b1, 1'b1, 1'b0);

        // step 3: mode 0 for four falling edges; every output to the analog core is set
        @(posedge clk);
        #0.2;
        mode = 1'b0;
        falling_edges(4);
        count_step("step 3, mode 0 for four falling edges: every output", 1'b1, 1'b1, 1'b1, 1'b1);

        // step 4: mode 1 for four falling edges
        @(posedge clk);
        #0.2;
        mode = 1'b1;
        falling_edges(4);
        count_step("step 4, mode 1 for four falling edges: every output", 1'b1, 1'b1, 1'b1, 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
