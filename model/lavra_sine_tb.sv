// Codes of the model for a coherent sine in one mode, in sampling order.
`timescale 1ns/1ps

module lavra_sine_tb;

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
    logic running = 1'b0;                   // the clock waits for the mode

    initial begin
        clk = 1'b0;
        wait (running);
        forever begin
            if (slow)
                #5.0;
            else
                #2.5;
            clk = ~clk;
        end
    end

    // SAMPLES
    // Sample n goes to half A and half B in turn in fast mode, to half A in precise mode. vin moves
    // while the half tracks and the other half holds, so each half samples its own value.
    int  samples;
    int  cycles;
    real amplitude;
    bit  pending [$];                       // half of each sample whose code is still to come
    int  logged;

    task automatic take_sample(input int n);
        bit which;
        which = !slow && n % 2 == 1;
        if (which)
            wait (dut.sample_b === 1'b1 && dut.sample_a !== 1'b1);
        else
            wait (dut.sample_a === 1'b1 && dut.sample_b !== 1'b1);
        #1.0;
        vin = dut.core.params.vdda / 2.0 + amplitude * $sin(6.283185307179586 * cycles * n / samples);
        if (which)
            @(negedge dut.sample_b);
        else
            @(negedge dut.sample_a);
        pending.push_back(which);
    endtask

    // CODE LOG
    // A code whose half is not the oldest pending one comes from a sample taken before the first.
    string out_path;
    int    out;

    initial begin
        logged = 0;
        forever begin
            @(posedge valid);
            if (pending.size() > 0 && pending[0] == half) begin
                $fdisplay(out, "%0.3f %0d %0d %0d", $realtime, code, half, slow);
                void'(pending.pop_front());
                logged++;
            end
        end
    end

    // WATCHDOG
    // A precise sample takes 160 ns.
    initial begin
        wait (running);
        repeat (samples + 100)
            #200;
        $fatal(1, "%0d codes of %0d after %0d ns", logged, samples, 200 * (samples + 100));
    end

    // RUN
    string mode_name;
    int    trim_code;

    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no output file, give +out=FILE");
        if (!$value$plusargs("mode=%s", mode_name))
            mode_name = "fast";
        if (mode_name != "fast" && mode_name != "precise")
            $fatal(1, "mode %s is neither fast nor precise", mode_name);
        if (!$value$plusargs("samples=%d", samples))
            samples = 1024;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 101;
        if (samples < 4 || cycles < 1 || 2 * cycles >= samples)
            $fatal(1, "%0d cycles in %0d samples is no coherent sine below half the sampling rate", cycles, samples);
        wait (dut.core.params.loaded === 1'b1);
        if (!$value$plusargs("trim=%d", trim_code))
            trim_code = dut.core.params.cmp_trim_code;
        if (trim_code < 0 || trim_code > 31)
            $fatal(1, "trim %0d is no trim code from 0 to 31", trim_code);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", out_path);

        trim = 5'(trim_code);
        vref = dut.core.params.vref;
        amplitude = 0.99 * dut.core.params.vdda / 2.0;
        mode = mode_name == "precise";
        slow = mode;
        running = 1'b1;

        // reset held for eight falling edges, released a quarter period after one
        repeat (8) @(negedge clk);
        if (slow)
            #2.5;
        else
            #1.25;
        rst_n = 1'b1;

        for (int n = 0; n < samples; n++)
            take_sample(n);
        wait (logged == samples);
        $fclose(out);
        $display("%0d samples of %0d cycles in %0s mode at trim %0d, noise %0s, written to %0s", samples, cycles,
                 mode_name, trim_code, dut.core.noise_on ? "on" : "off", out_path);
        $finish;
    end

endmodule
