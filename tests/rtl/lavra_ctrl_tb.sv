`timescale 1ns/1ps

module lavra_ctrl_tb;

    // STIMULUS
    real    vdda = 1.2;
    real    vref = 0.6;
    real    vin;
    real    half_period = 2.5;
    logic   clk = 1'b1;
    logic   rst_n = 1'b0;
    logic   mode = 1'b0;
    logic   decision = 1'b0;
    logic   running = 1'b0;

    wire [7:0]  code;
    wire        valid;
    wire        half;
    wire [13:0] pa_n;
    wire [13:0] pb_n;
    wire        sample_a;
    wire        sample_b;
    wire        mux_a;
    wire        mux_b;
    wire        ref_b;
    wire        vref_on;

    lavra_ctrl dut (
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

    initial forever begin
        #(half_period) clk = 1'b0;
        #(half_period) clk = 1'b1;
    end

    localparam logic [13:0] FAST_SAMPLE    = 14'b01_1000_0000_0000;
    localparam logic [13:0] PRECISE_SAMPLE = 14'b01_0101_0101_0100;

    // RESULT COUNTS
    integer passed = 0;
    integer failed = 0;
    integer edge_count = 0;

    task automatic check(input logic ok, input string what);
        if (ok === 1'b1) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            if (failed <= 40)
                $display("FAIL at falling edge %0d (%0.2f ns): %s", edge_count, $realtime, what);
        end
    endtask

    // INPUT LIST
    // Fractions of vdda, kept at least 0.15 LSB of 8 bits from any code transition.
    real    fraction [0:399];
    integer next_input = 0;
    integer seed = 20250611;

    function automatic real random_unit();
        seed = (seed * 1103515245 + 12345) & 32'h7fff_ffff;
        random_unit = (seed >>> 8) / 8388608.0;
    endfunction

    initial begin
        fraction[0]  = 0.3 / 256;    fraction[1]  = 255.6 / 256;
        fraction[2]  = 127.7 / 256;  fraction[3]  = 128.3 / 256;
        fraction[4]  = 63.8 / 256;   fraction[5]  = 192.2 / 256;
        fraction[6]  = 64.3 / 256;   fraction[7]  = 191.7 / 256;
        fraction[8]  = 1.4 / 256;    fraction[9]  = 254.5 / 256;
        fraction[10] = 31.8 / 256;   fraction[11] = 224.2 / 256;
        fraction[12] = 0.85 / 256;   fraction[13] = 255.2 / 256;
        fraction[14] = 96.3 / 256;   fraction[15] = 159.8 / 256;
        for (int i = 16; i < 400; i++)
            fraction[i] = ($floor(random_unit() * 256.0) + 0.15 + 0.7 * random_unit()) / 256.0;
        vin = fraction[0] * vdda;
    end

    // ARRAY AND COMPARATOR STAND-IN
    // Each top plate follows its input while tracking and otherwise keeps
    // its charge, so it moves by the weighted change of its bottom plates.
    real         held_a = 0.0;
    real         held_b = 0.0;
    logic [13:0] held_bottom_a = 14'd0;
    logic [13:0] held_bottom_b = 14'd0;
    real         top_a;
    real         top_b;
    real         comp_in;
    real         comp_ref;

    function automatic real weight(input integer k);
        case (k)
            0, 1, 2: weight = 1.0;
            3, 4:    weight = 2.0;
            5, 6:    weight = 4.0;
            7, 8:    weight = 8.0;
            9, 10:   weight = 16.0;
            11, 12:  weight = 32.0;
            default: weight = 0.5;
        endcase
    endfunction

    function automatic real plate(input real held, input logic [13:0] was, input logic [13:0] now);
        plate = held;
        for (int k = 0; k < 14; k++)
            plate = plate + weight(k) * ((now[k] === 1'b1 ? 1.0 : 0.0) - (was[k] === 1'b1 ? 1.0 : 0.0)) * vdda / 128.0;
    endfunction

    task automatic track();
        if (sample_a === 1'b1) begin
            held_a = vin;
            held_bottom_a = ~pa_n;
        end
        if (sample_b === 1'b1) begin
            held_b = vin;
            held_bottom_b = ~pb_n;
        end else if (ref_b === 1'b1 && vref_on === 1'b1) begin
            held_b = vref;
            held_bottom_b = ~pb_n;
        end
    endtask

    always @(posedge clk) begin
        #0.3;
        top_a    = sample_a ? vin : plate(held_a, held_bottom_a, ~pa_n);
        top_b    = sample_b ? vin : (ref_b && vref_on) ? vref : plate(held_b, held_bottom_b, ~pb_n);
        comp_in  = mux_a ? top_a : mux_b ? top_b : vref;
        comp_ref = ref_b ? top_b : vref;
        decision = comp_in > comp_ref;
    end

    // EVENT LOG
    integer sample_edge [0:511];
    integer sample_half [0:511];
    integer sample_mode [0:511];
    integer sample_code [0:511];
    integer samples = 0;
    integer pending = 0;              // oldest sample still waiting for its code
    integer code_edge [0:511];
    integer code_half [0:511];
    integer codes = 0;

    task automatic log_sample(input integer which);
        integer bits;
        bits = ref_b ? 8 : 7;
        sample_edge[samples] = edge_count;
        sample_half[samples] = which;
        sample_mode[samples] = ref_b;
        sample_code[samples] = $rtoi(fraction[next_input] * (1 << bits));
        samples = samples + 1;
        next_input = next_input + 1;
        vin = fraction[next_input] * vdda;
    endtask

    task automatic log_code();
        integer latency;
        code_edge[codes] = edge_count;
        code_half[codes] = half;
        codes = codes + 1;
        if (pending >= samples) begin
            check(1'b0, $sformatf("valid code %0d with no sample pending", code));
        end else begin
            latency = sample_mode[pending] ? 9 : 8;
            check(code == sample_code[pending],
                  $sformatf("code %0d, expected %0d (%s, vin %0.5f of vdda)", code, sample_code[pending],
                            sample_mode[pending] ? "precise" : "fast", fraction[pending_input(pending)]));
            check(half == (sample_mode[pending] ? 0 : sample_half[pending]), "half of the code");
            check(edge_count == sample_edge[pending] + latency, "code latency after its sampling instant");
            if (!sample_mode[pending])
                check(code[7] == 1'b0, "code[7] low in fast mode");
            pending = pending + 1;
        end
    endtask

    // input index of each sample, for messages
    integer sample_input [0:511];
    function automatic integer pending_input(input integer index);
        pending_input = sample_input[index];
    endfunction

    function automatic integer count_samples(input integer first, input integer last, input integer which);
        count_samples = 0;
        for (int i = 0; i < samples; i++)
            if (sample_edge[i] >= first && sample_edge[i] <= last && (which < 0 || sample_half[i] == which))
                count_samples = count_samples + 1;
    endfunction

    function automatic integer count_codes(input integer first, input integer last, input integer which);
        count_codes = 0;
        for (int i = 0; i < codes; i++)
            if (code_edge[i] >= first && code_edge[i] <= last && (which < 0 || code_half[i] == which))
                count_codes = count_codes + 1;
    endfunction

    function automatic logic sampled(input integer at, input integer which, input integer precise);
        sampled = 1'b0;
        for (int i = 0; i < samples; i++)
            if (sample_edge[i] == at && sample_half[i] == which && sample_mode[i] == precise)
                sampled = 1'b1;
    endfunction

    // EXPECTED PLATES FROM THE FRAME TABLES
    function automatic logic [13:0] fast_group(input integer b);
        fast_group = (b == 0) ? 14'd1 : (14'd3 << (2 * b - 1));
    endfunction

    // bottom plates after f_k of a fast frame, k = 0 for the sampling state,
    // where a decided capacitor stays high on a 0
    function automatic logic [13:0] fast_plates(input integer value, input integer k);
        fast_plates = fast_group(6 - k);
        for (int b = 6; b > 6 - k; b--)
            if (!value[b])
                fast_plates = fast_plates | fast_group(b);
    endfunction

    function automatic logic [13:0] precise_plates_a(input integer value, input integer k);
        precise_plates_a = PRECISE_SAMPLE;
        for (int b = 7; b > 7 - k && b >= 2; b--)
            if (value[b])
                precise_plates_a[2 * b - 2] = 1'b0;
            else
                precise_plates_a[2 * b - 3] = 1'b1;
        if (k >= 7 && !value[1])
            precise_plates_a[13] = 1'b1;
    endfunction

    function automatic logic [13:0] precise_plates_b(input integer value, input integer k);
        precise_plates_b = PRECISE_SAMPLE;
        if (k >= 7 && value[1])
            precise_plates_b[13] = 1'b1;
    endfunction

    // FRAME WATCH
    // One slot per half follows a frame edge by edge from its sampling instant.
    integer watch_start [0:1];
    integer watch_code [0:1];
    logic   watch_on [0:1];
    logic   watch_precise [0:1];
    logic   watch_wanted [0:1];

    initial begin
        watch_on[0] = 1'b0;
        watch_on[1] = 1'b0;
        watch_wanted[0] = 1'b0;
        watch_wanted[1] = 1'b0;
    end

    task automatic watch_fast(input integer which);
        integer      j;
        integer      value;
        logic [13:0] bottom;
        logic        gate_sample;
        logic        gate_mux;
        j = edge_count - watch_start[which];
        value = watch_code[which];
        bottom = which ? ~pb_n : ~pa_n;
        gate_sample = which ? sample_b : sample_a;
        gate_mux = which ? mux_b : mux_a;
        case (j)
            0:       check(bottom == FAST_SAMPLE && !gate_sample && !gate_mux, "fast f_15: sample off, plates 11 and 12 high");
            1:       check(bottom == FAST_SAMPLE && !gate_sample && gate_mux, "fast f_0: mux on");
            2, 3, 4, 5, 6, 7:
                     check(bottom == fast_plates(value, j - 1) && !gate_sample && gate_mux,
                           $sformatf("fast f_%0d: capture and next trial", j - 1));
            8:       check(bottom == fast_plates(value, 6) && !gate_mux && valid && code == value && half == which,
                           "fast f_7: last capture, code valid, mux off");
            default: begin
                check(bottom == FAST_SAMPLE && gate_sample && !gate_mux && !valid, "fast f_8: plates restored, sample on");
                watch_on[which] = 1'b0;
            end
        endcase
        check(!ref_b && vref_on, "fast frame: ref_b off and vref_on on");
    endtask

    task automatic watch_joined();
        integer j;
        integer value;
        logic   fixed;
        j = edge_count - watch_start[0];
        value = watch_code[0];
        fixed = ref_b && !sample_b && !mux_b;
        case (j)
            0:       check(~pa_n == PRECISE_SAMPLE && ~pb_n == PRECISE_SAMPLE && !sample_a && !vref_on && !mux_a && fixed,
                           "precise f_15: sample_a and vref_on off");
            1:       check(~pa_n == PRECISE_SAMPLE && ~pb_n == PRECISE_SAMPLE && mux_a && !vref_on && fixed,
                           "precise f_0: mux_a on");
            2, 3, 4, 5, 6, 7, 8:
                     check(~pa_n == precise_plates_a(value, j - 1) && ~pb_n == precise_plates_b(value, j - 1)
                           && mux_a && !sample_a && !vref_on && fixed,
                           $sformatf("precise f_%0d: capture and move", j - 1));
            9:       check(~pa_n == precise_plates_a(value, 7) && ~pb_n == precise_plates_b(value, 7)
                           && !mux_a && !sample_a && !vref_on && valid && code == value && !half && fixed,
                           "precise f_8: code valid, mux_a off");
            default: begin
                check(~pa_n == PRECISE_SAMPLE && ~pb_n == PRECISE_SAMPLE && sample_a && vref_on && !valid && fixed,
                      "precise f_9: both arrays restored, sample_a and vref_on on");
                watch_on[0] = 1'b0;
            end
        endcase
    endtask

    // EDGE MONITOR
    logic prev_sample_a = 1'b0;
    logic prev_sample_b = 1'b0;
    logic prev_mux_a = 1'b0;
    logic prev_mux_b = 1'b0;
    logic prev_ref_b = 1'b0;
    logic prev_valid = 1'b0;

    always @(negedge clk) begin
        edge_count = edge_count + 1;
        #0.01;
        track();

        // outputs settle from the fourth falling edge of reset on
        if (edge_count >= 4)
            check((^{code, valid, half, pa_n, pb_n, sample_a, sample_b, mux_a, mux_b, ref_b, vref_on}) !== 1'bx,
                  "no unknown output");

        if (!rst_n && edge_count >= 1)
            check(!valid && !mux_a && !mux_b, "reset: no valid, muxes off");

        if (running) begin
            if (prev_sample_a && !sample_a) begin
                sample_input[samples] = next_input;
                if (watch_wanted[0]) begin
                    watch_on[0] = 1'b1;
                    watch_wanted[0] = 1'b0;
                    watch_start[0] = edge_count;
                    watch_precise[0] = ref_b;
                    watch_code[0] = $rtoi(fraction[next_input] * (ref_b ? 256 : 128));
                end
                log_sample(0);
            end
            if (prev_sample_b && !sample_b) begin
                sample_input[samples] = next_input;
                if (watch_wanted[1]) begin
                    watch_on[1] = 1'b1;
                    watch_wanted[1] = 1'b0;
                    watch_start[1] = edge_count;
                    watch_precise[1] = 1'b0;
                    watch_code[1] = $rtoi(fraction[next_input] * 128);
                end
                log_sample(1);
            end
            track();
            if (valid)
                log_code();
        end
        if (edge_count >= 4)
            check(!(valid && prev_valid), "valid lasts one cycle");

        // break before make on comp_in, comp_ref and top_b
        if (edge_count >= 4) begin
            check(!(mux_a && mux_b), "mux_a and mux_b never together");
            check(!(mux_a && !prev_mux_a) || (!prev_mux_a && !prev_mux_b),
                  "mux_a closes after a full cycle of comp_in reset");
            check(!(mux_b && !prev_mux_b) || (!prev_mux_a && !prev_mux_b),
                  "mux_b closes after a full cycle of comp_in reset");
            check(!(sample_a && mux_a) && !(sample_b && mux_b), "an input gate and its mux never together");
            check(!(ref_b && (mux_b || sample_b)), "ref_b never with mux_b or sample_b");
            check(!(ref_b && !prev_ref_b) || (!prev_mux_b && !prev_sample_b), "ref_b closes one edge after mux_b and sample_b open");
            check(!((mux_b && !prev_mux_b) || (sample_b && !prev_sample_b)) || !prev_ref_b,
                  "mux_b and sample_b close one edge after ref_b opens");
            check(ref_b || vref_on, "comp_ref always driven");
        end

        for (int s = 0; s < 2; s++)
            if (watch_on[s])
                if (watch_precise[s])
                    watch_joined();
                else
                    watch_fast(s);

        prev_sample_a = sample_a;
        prev_sample_b = sample_b;
        prev_mux_a = mux_a;
        prev_mux_b = mux_b;
        prev_ref_b = ref_b;
        prev_valid = valid;
    end

    // Reset is asserted asynchronously, so the muxes and valid drop at once.
    always @(negedge rst_n) begin
        if ($realtime > 0) begin
            #0.05;
            check(!mux_a && !mux_b && !valid, "reset assertion opens the muxes and clears valid at once");
        end
    end

    // SCENARIO STEPS
    task automatic wait_edge(input integer target);
        while (edge_count < target) begin
            @(negedge clk);
            #0.005;
        end
        #0.02;
    endtask

    task automatic check_reset_state(input logic precise);
        logic [13:0] expected;
        expected = precise ? PRECISE_SAMPLE : FAST_SAMPLE;
        check(~pa_n == expected && ~pb_n == expected && sample_a && sample_b == !precise && ref_b == precise
              && vref_on && !mux_a && !mux_b && !valid,
              $sformatf("reset holds the %s sampling state", precise ? "precise" : "fast"));
    endtask

    // rst_n rises half a cycle before falling edge F1, returned
    task automatic release_reset(output integer first);
        @(posedge clk);
        #0.2;
        rst_n = 1'b1;
        running = 1'b1;
        first = edge_count + 1;
    endtask

    // drop rst_n in the middle of a cycle
    task automatic assert_reset();
        @(posedge clk);
        #0.7;
        rst_n = 1'b0;
        running = 1'b0;
        pending = samples;
    endtask

    // mode input changes half a cycle after falling edge after
    task automatic set_mode(input integer after, input logic precise);
        wait_edge(after);
        @(posedge clk);
        #0.2;
        mode = precise;
    endtask

    // clock period from the boundary edge at, an A f_15, on
    task automatic set_clock(input integer at, input logic precise);
        wait_edge(at - 1);
        @(posedge clk);
        #0.2;
        half_period = precise ? 5.0 : 2.5;
    endtask

    task automatic expect_fast_exit(input integer f1);
        check(count_samples(f1, f1 + 7, -1) == 0 && count_codes(f1, f1 + 15, -1) == 0, "reset exit: quiet until F9");
        check(sampled(f1 + 8, 0, 0), "reset exit fast: A samples at F9");
        check(count_samples(f1, f1 + 15, 1) == 0, "reset exit fast: B keeps tracking until F17");
        check(sampled(f1 + 16, 1, 0), "reset exit fast: B samples at F17");
        check(sampled(f1 + 24, 0, 0), "reset exit fast: A samples at F25");
        check(count_codes(f1 + 16, f1 + 16, 0) == 1, "reset exit fast: A code at F17");
        check(count_codes(f1 + 24, f1 + 24, 1) == 1, "reset exit fast: B code at F25");
        check(count_codes(f1 + 32, f1 + 32, 0) == 1, "reset exit fast: A code at F33");
    endtask

    task automatic expect_precise_exit(input integer f1);
        check(count_samples(f1, f1 + 7, -1) == 0 && count_codes(f1, f1 + 16, -1) == 0, "reset exit: quiet until F9");
        check(sampled(f1 + 8, 0, 1), "reset exit precise: sample at F9");
        check(count_codes(f1 + 17, f1 + 17, 0) == 1, "reset exit precise: code at F18");
        check(count_samples(f1 + 9, f1 + 23, -1) == 0, "reset exit precise: next sample not before F25");
        check(sampled(f1 + 24, 0, 1), "reset exit precise: sample at F25");
        check(count_codes(f1 + 33, f1 + 33, 0) == 1, "reset exit precise: code at F34");
    endtask

    integer f1;
    integer boundary;

    initial begin
        // power-up reset, following the mode while held
        wait_edge(8);
        check_reset_state(1'b0);
        @(posedge clk);
        mode = 1'b1;
        wait_edge(13);
        check_reset_state(1'b1);
        @(posedge clk);
        mode = 1'b0;
        wait_edge(18);
        check_reset_state(1'b0);

        // fast mode out of reset
        watch_wanted[0] = 1'b0;
        release_reset(f1);
        wait_edge(f1 + 20);
        watch_wanted[0] = 1'b1;           // A frame sampled at F25
        watch_wanted[1] = 1'b1;           // B frame sampled at F33
        // mode changes at the latest edge that still reaches boundary M
        boundary = f1 + 8 + 16 * 6;
        set_mode(boundary - 3, 1'b1);
        set_clock(boundary, 1'b1);
        expect_fast_exit(f1);

        // fast to precise
        wait_edge(boundary);
        check(!mux_b && !ref_b && !sample_b, "fast to precise: ref_b stays open while mux_b opens");
        wait_edge(boundary + 1);
        check(ref_b && !mux_b && !sample_b, "fast to precise: ref_b closes one edge later");
        wait_edge(boundary + 20);
        watch_wanted[0] = 1'b1;           // precise frame sampled at M+32
        wait_edge(boundary + 45);
        check(count_codes(boundary - 8, boundary - 8, 0) == 1, "fast to precise: A code at M-8");
        check(count_codes(boundary, boundary, 1) == 1, "fast to precise: B code at M still valid");
        check(sampled(boundary - 8, 1, 0), "fast to precise: B sampled at M-8");
        check(count_samples(boundary - 7, boundary + 15, -1) == 0, "fast to precise: nothing samples at M");
        check(count_codes(boundary + 1, boundary + 24, -1) == 0, "fast to precise: no code from a straddling frame");
        check(sampled(boundary + 16, 0, 1), "fast to precise: first precise sample at M+16");
        check(count_codes(boundary + 25, boundary + 25, 0) == 1, "fast to precise: first precise code at M+25");
        check(sampled(boundary + 32, 0, 1), "fast to precise: second precise sample at M+32");
        check(count_codes(boundary + 41, boundary + 41, 0) == 1, "fast to precise: second precise code at M+41");

        // precise to fast
        boundary = boundary + 16 * 10;
        set_mode(boundary - 12, 1'b0);
        set_clock(boundary, 1'b0);
        wait_edge(boundary);
        check(!sample_b && !ref_b, "precise to fast: sample_b stays open while ref_b opens");
        wait_edge(boundary + 1);
        check(sample_b && !ref_b, "precise to fast: sample_b closes one edge later");
        wait_edge(boundary + 34);
        check(count_codes(boundary - 7, boundary - 7, 0) == 1, "precise to fast: last precise code at M-7");
        check(count_samples(boundary - 15, boundary + 7, -1) == 0, "precise to fast: nothing samples at M");
        check(count_codes(boundary - 6, boundary + 15, -1) == 0, "precise to fast: no code from a straddling frame");
        check(sampled(boundary + 8, 1, 0), "precise to fast: B samples at M+8");
        check(sampled(boundary + 16, 0, 0), "precise to fast: A samples at M+16");
        check(sampled(boundary + 24, 1, 0), "precise to fast: B samples at M+24");
        check(count_codes(boundary + 16, boundary + 16, 1) == 1, "precise to fast: B code at M+16");
        check(count_codes(boundary + 24, boundary + 24, 0) == 1, "precise to fast: A code at M+24");
        check(count_codes(boundary + 32, boundary + 32, 1) == 1, "precise to fast: B code at M+32");

        // reset in the middle of a fast conversion
        wait_edge(boundary + 16 * 4 + 3);
        assert_reset();
        wait_edge(edge_count + 3);
        check_reset_state(1'b0);
        wait_edge(edge_count + 3);
        release_reset(f1);
        wait_edge(f1 + 8 + 16 * 2 + 1);
        expect_fast_exit(f1);

        // reset in the middle of a precise conversion
        // one edge too late for M, so the change waits for M+16
        boundary = f1 + 8 + 16 * 3;
        set_mode(boundary - 2, 1'b1);
        wait_edge(boundary);
        check(!ref_b && !mux_a && !sample_a && vref_on, "late mode change: A still samples in fast mode at M");
        boundary = boundary + 16;
        set_clock(boundary, 1'b1);
        wait_edge(boundary + 16 * 2 + 10);
        check(sampled(boundary - 16, 0, 0) && sampled(boundary - 8, 1, 0), "late mode change: fast samples at M and M+8");
        check(count_samples(boundary - 7, boundary + 15, -1) == 0, "late mode change: nothing samples at M+16");
        check(sampled(boundary + 16, 0, 1) && count_codes(boundary + 25, boundary + 25, 0) == 1,
              "late mode change: first precise sample at M+32, code at M+41");
        wait_edge(boundary + 16 * 3 + 4);
        assert_reset();
        wait_edge(edge_count + 3);
        check_reset_state(1'b1);
        wait_edge(edge_count + 3);
        release_reset(f1);
        wait_edge(f1 + 8 + 16 * 4 + 10);
        expect_precise_exit(f1);

        // every sample has had its code
        check(pending == samples, "every sample since the last reset gave its code");
        check(!watch_on[0] && !watch_on[1] && !watch_wanted[0] && !watch_wanted[1], "every frame watch ran to its end");
        $display("%0d samples, %0d codes", samples, codes);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "lavra_ctrl_tb failed");
        $finish;
    end

endmodule
