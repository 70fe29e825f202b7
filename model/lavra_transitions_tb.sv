// Code transitions of the model in both modes, found by bisection on vin.
`timescale 1ns/1ps

module lavra_transitions_tb;

    // PINS
    real        vin = 0.0;
    real        vref = 0.0;
    logic       clk;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic [4:0] trim = 5'd0;
    logic [7:0] code;
    logic       valid;
    logic       half;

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

    // CLOCK
    // 5 ns in fast mode, 10 ns in precise mode
    logic slow = 1'b0;

    initial begin
        clk = 1'b1;
        forever begin
            if (slow)
                #5.0;
            else
                #2.5;
            clk = ~clk;
        end
    end

    task automatic quarter_period();
        if (slow)
            #2.5;
        else
            #1.25;
    endtask

    // RESET AND MODE
    // rst_n is asserted between edges and rises a quarter period after a falling edge, as on the
    // decks; the mode and the clock change while it is held.
    task automatic restart(input logic precise);
        @(negedge clk);
        quarter_period();
        rst_n = 1'b0;
        mode = precise;
        slow = precise;
        repeat (8) @(negedge clk);
        quarter_period();
        rst_n = 1'b1;
    endtask

    // CONVERSION
    // vin moves while the half tracks and the other half holds, so no sampling instant comes between
    // the move and the half's own sample, and it holds until the half's code; the code is the
    // half's first after that sample.
    task automatic convert(input bit which, input real level, output int result);
        real held;
        if (which)
            wait (dut.sample_b === 1'b1 && dut.sample_a !== 1'b1);
        else
            wait (dut.sample_a === 1'b1 && dut.sample_b !== 1'b1);
        #1.0;
        vin = level;

        if (which)
            @(negedge dut.sample_b);
        else
            @(negedge dut.sample_a);
        #0.1;
        held = which ? dut.core.vin_s_b : dut.core.vin_s_a;
        if (held != level)
            $fatal(1, "half %s sampled %.9f V instead of %.9f V", which ? "b" : "a", held, level);

        do
            @(posedge valid);
        while (half !== which);
        result = int'(code);
    endtask

    // BRACKETS
    // Transition K of a half lies between low[half][K], where a code below K came out, and
    // high[half][K], where a code of K or more did. Both rise with K while the code rises with vin,
    // so a conversion narrows only the brackets next to its code, and the loops stop early.
    real vdda;
    real low [0:1][0:255];
    real high [0:1][0:255];
    real found [0:2][0:255];                // fast a, fast b, precise a

    task automatic probe(input bit which, input int top, input real level, output int result);
        convert(which, level, result);
        if (result >= 1 && level <= low[which][result])
            $fatal(1, "half %s: code %0d at %.9f V but below %0d at %.9f V: the code falls as vin rises",
                   which ? "b" : "a", result, level, result, low[which][result]);
        if (result < top && level >= high[which][result + 1])
            $fatal(1, "half %s: code %0d at %.9f V but %0d or more at %.9f V: the code falls as vin rises",
                   which ? "b" : "a", result, level, result + 1, high[which][result + 1]);
        for (int k = result; k >= 1 && high[which][k] > level; k--)
            high[which][k] = level;
        for (int k = result + 1; k <= top && low[which][k] < level; k++)
            low[which][k] = level;
    endtask

    // Every transition lies within half a full scale beyond the input range, or the run stops.
    task automatic search(input bit which, input int bits, input logic [1:0] slot);
        int  top;
        int  result;
        real resolution;
        top = (1 << bits) - 1;
        resolution = 1e-4 * vdda / real'(1 << bits);
        for (int k = 1; k <= top; k++) begin
            low[which][k] = -vdda;
            high[which][k] = 2.0 * vdda;
        end

        // outer bracket, from 0 to vdda unless a code there shows otherwise
        probe(which, top, 0.0, result);
        if (result > 0) begin
            probe(which, top, -0.5 * vdda, result);
            if (result > 0)
                $fatal(1, "half %s: code %0d at -vdda/2", which ? "b" : "a", result);
        end
        probe(which, top, vdda, result);
        if (result < top) begin
            probe(which, top, 1.5 * vdda, result);
            if (result < top)
                $fatal(1, "half %s: code %0d at 1.5 vdda", which ? "b" : "a", result);
        end

        // bisection
        for (int k = 1; k <= top; k++) begin
            while (high[which][k] - low[which][k] > resolution)
                probe(which, top, 0.5 * (low[which][k] + high[which][k]), result);
            found[slot][k] = 0.5 * (low[which][k] + high[which][k]);
        end
    endtask

    // WATCHDOG
    // The nominal run ends after 0.9 ms.
    initial begin
        #10_000_000;
        $fatal(1, "no result after 10 ms of simulated time");
    end

    // RUN
    string out_path;
    int    out;
    int    trim_code;

    initial begin
        wait (dut.core.params.loaded === 1'b1);
        if (dut.core.noise_on)
            $fatal(1, "the transitions are searched with the noise off, so +noise does not apply");
        vdda = dut.core.params.vdda;
        vref = dut.core.params.vref;
        if (!$value$plusargs("trim=%d", trim_code))
            trim_code = dut.core.params.cmp_trim_code;
        if (trim_code < 0 || trim_code > 31)
            $fatal(1, "trim %0d is no trim code from 0 to 31", trim_code);
        trim = 5'(trim_code);
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no output file, give +out=FILE");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", out_path);

        // fast mode, one half after the other: a half's off input gate leaks toward vin while
        // it converts, so vin must stay at that half's own level until its code
        restart(1'b0);
        search(1'b0, 7, 2'd0);
        search(1'b1, 7, 2'd1);

        // precise mode
        restart(1'b1);
        search(1'b0, 8, 2'd2);

        $fdisplay(out, "vdda %.10f", vdda);
        for (int k = 1; k < 128; k++)
            $fdisplay(out, "fast a %0d %.10f", k, found[0][k]);
        for (int k = 1; k < 128; k++)
            $fdisplay(out, "fast b %0d %.10f", k, found[1][k]);
        for (int k = 1; k < 256; k++)
            $fdisplay(out, "precise a %0d %.10f", k, found[2][k]);
        $fclose(out);
        $display("transitions of trim %0d written to %s at %.1f ns", trim_code, out_path, $realtime);
        $finish;
    end

endmodule
