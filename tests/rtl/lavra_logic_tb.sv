// Self-checking bench of the product logic inside the real-number model.
`timescale 1ns/1ps

module lavra_logic_tb;

    // PINS
    real        vin = 0.0;
    real        vref = 0.6;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic [4:0] trim = 5'd0;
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

    localparam logic [13:0] FAST_SAMPLE    = 14'b01_1000_0000_0000;
    localparam logic [13:0] PRECISE_SAMPLE = 14'b01_0101_0101_0100;

    // CLOCK
    // A stop holds the clock at its level for hold_high or hold_low after its next edge to that level.
    real half_period = 2.5;
    real hold_high = 0.0;                   // ns
    real hold_low = 0.0;                    // ns

    initial forever begin
        #(half_period) clk = 1'b0;
        if (hold_low > 0.0) begin
            #(hold_low);
            hold_low = 0.0;
        end
        #(half_period) clk = 1'b1;
        if (hold_high > 0.0) begin
            #(hold_high);
            hold_high = 0.0;
        end
    end

    // WATCHDOG
    initial begin
        #2_000_000;
        $fatal(1, "lavra_logic_tb: no end after 2 ms of simulated time");
    end

    // CHECK COUNTS
    int passed = 0;
    int failed = 0;
    int edge_count = 0;

    task automatic check(input logic ok, input string what);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 50)
                $display("FAIL at falling edge %0d (%0.2f ns): %s", edge_count, $realtime, what);
        end
    endtask

    // bit by bit, since Icarus 13's $isunknown misread a concatenation of known bits
    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    // IDEAL CODES
    // With the nominal parameters the model is ideal to 1e-4 LSB, so each code must equal
    // floor((vin - shift) x 2^N / vdda), clipped, exactly. The shift is the comparator's threshold,
    // cmp_offset_mv plus or minus trim[3:0] x cmp_trim_step_mv, referred to vin through the array's
    // attenuation (sampled over total capacitance). Every input is kept at least 0.05 LSB of its mode
    // from every shifted transition, and the bench checks that margin for each sample.
    real vdda;
    real gain_a;
    real gain_b;

    function automatic real attenuation(input bit which);
        real groups;
        groups = 0.0;
        for (int k = 0; k < 14; k++)
            groups += which ? dut.core.params.c_group_b[k] : dut.core.params.c_group_a[k];
        if (which)
            return (groups + dut.core.params.c_nonswitched_b - dut.core.params.c_comp_b
                    + dut.core.params.c_injection_b) / dut.core.params.c_total_b;
        return (groups + dut.core.params.c_nonswitched_a - dut.core.params.c_comp_a
                + dut.core.params.c_injection_a) / dut.core.params.c_total_a;
    endfunction

    function automatic real shift(input logic [4:0] code_trim, input bit which);
        real threshold;
        threshold = real'(code_trim[3:0]) * dut.core.params.cmp_trim_step_mv * 1e-3;
        if (!code_trim[4])
            threshold = -threshold;
        threshold += dut.core.params.cmp_offset_mv * 1e-3;
        return threshold / (which ? gain_b : gain_a);
    endfunction

    // input in LSB of the mode, with the threshold taken off
    function automatic real position(input real level, input logic [4:0] code_trim, input bit which,
                                     input bit precise);
        return (level - shift(code_trim, which)) * (precise ? 256.0 : 128.0) / vdda;
    endfunction

    function automatic int ideal_code(input real level, input logic [4:0] code_trim, input bit which,
                                      input bit precise);
        real place;
        int  top;
        place = position(level, code_trim, which, precise);
        top = precise ? 255 : 127;
        if (place < 0.0)
            return 0;
        if (place >= real'(top))
            return top;
        return $rtoi($floor(place));
    endfunction

    // distance in LSB to the nearest transition, 1 to top
    function automatic real margin(input real level, input logic [4:0] code_trim, input bit which,
                                   input bit precise);
        real place;
        real nearest;
        place = position(level, code_trim, which, precise);
        nearest = $floor(place + 0.5);
        if (nearest < 1.0)
            nearest = 1.0;
        if (nearest > (precise ? 255.0 : 127.0))
            nearest = precise ? 255.0 : 127.0;
        return (place > nearest) ? place - nearest : nearest - place;
    endfunction

    // INPUT PLAN
    // A planned position is in precise LSB before the trim shift and lies 0.1 to 0.9 LSB past a
    // transition, so at least 0.1 precise and 0.05 fast LSB from every transition of either mode.
    real plan_position [$];
    bit  plan_absolute [$];                 // the position is a vin in V
    int  plan_trim [$];
    int  next_trim = 0;
    int  seed = 20250611;

    function automatic real random_unit();
        seed = (seed * 1103515245 + 12345) & 32'h7fff_ffff;
        return real'(seed >>> 8) / 8388608.0;
    endfunction

    function automatic real random_position();
        return $floor(random_unit() * 256.0) + 0.1 + 0.8 * random_unit();
    endfunction

    task automatic plan(input real place, input int code_trim);
        plan_position.push_back(place);
        plan_absolute.push_back(1'b0);
        plan_trim.push_back(code_trim);
    endtask

    task automatic plan_vin(input real level);
        plan_position.push_back(level);
        plan_absolute.push_back(1'b1);
        plan_trim.push_back(0);
    endtask

    task automatic next_input();
        real place;
        bit  absolute;
        if (plan_position.size() > 0) begin
            place = plan_position.pop_front();
            absolute = plan_absolute.pop_front();
            next_trim = plan_trim.pop_front();
        end else begin
            place = random_position();
            absolute = 1'b0;
            next_trim = 0;
        end
        vin = absolute ? place : place * vdda / 256.0 + shift(5'(next_trim), 1'b0);
    endtask

    // vin and the trim move 0.2 ns after each sampling instant. The new vin is for the next sample.
    // The new trim is for the sample just taken: its first decision is a cycle away, and the
    // conversion before it has taken its last decision by then in both modes.
    event sampled_now;

    always @(sampled_now) begin
        #0.19;
        trim = 5'(next_trim);
        next_input();
    end

    // SAMPLE AND CODE LOG
    localparam int LOG = 8192;
    int         sample_edge [0:LOG-1];
    bit         sample_half [0:LOG-1];
    bit         sample_mode [0:LOG-1];      // the logic's mode at the sampling instant
    bit         sample_precise [0:LOG-1];   // the mode the bench expects
    real        sample_vin [0:LOG-1];
    logic [4:0] sample_trim [0:LOG-1];
    int         samples = 0;
    int         pending = 0;                // oldest sample still waiting for its code
    bit         trim_open = 1'b0;
    int         code_edge [0:LOG-1];
    bit         code_half [0:LOG-1];
    int         codes = 0;
    int         last_code_edge = -100;
    bit         last_code_half;
    bit         last_code_precise;
    int         trim_moved [0:1];           // codes of each mode that the trim moved
    int         past_rails [0:1];           // codes of each mode for a vin outside 0 to vdda

    // the trim of a sample is read at the first rising edge after its sampling instant
    always @(posedge clk)
        if (trim_open) begin
            sample_trim[samples - 1] = trim;
            trim_open = 1'b0;
        end

    function automatic int expected(input int index);
        return ideal_code(sample_vin[index], sample_trim[index], sample_half[index], sample_precise[index]);
    endfunction

    function automatic int latency(input int index);
        return sample_precise[index] ? 9 : 8;
    endfunction

    // The bench's own mode: the pin's at reset release, then switched at the frame boundary where
    // the scenario expects the change.
    logic expect_precise = 1'b0;
    int   change_edge = -100;

    task automatic log_sample(input bit which);
        if (samples >= LOG)
            $fatal(1, "lavra_logic_tb: sample log full");
        sample_edge[samples] = edge_count;
        sample_half[samples] = which;
        sample_mode[samples] = ref_b;
        sample_precise[samples] = expect_precise;
        sample_vin[samples] = vin;
        sample_trim[samples] = trim;
        check(ref_b === expect_precise, $sformatf("half %s samples in %s mode", which ? "B" : "A",
                                                  expect_precise ? "precise" : "fast"));
        if (expect_precise)
            check(!which, "only A samples vin in precise mode");
        samples++;
        trim_open = 1'b1;
        -> sampled_now;
    endtask

    task automatic log_code();
        int want;
        if (codes >= LOG)
            $fatal(1, "lavra_logic_tb: code log full");
        code_edge[codes] = edge_count;
        code_half[codes] = half;
        codes++;
        if (pending >= samples) begin
            check(1'b0, $sformatf("valid code %0d with no sample pending", code));
            return;
        end
        want = expected(pending);
        check(code == want, $sformatf("code %0d, expected %0d (%s, half %s, vin %0.6f V, trim %0d)", code, want,
                                      sample_precise[pending] ? "precise" : "fast",
                                      sample_half[pending] ? "B" : "A", sample_vin[pending], sample_trim[pending]));
        check(margin(sample_vin[pending], sample_trim[pending], sample_half[pending], sample_precise[pending]) >= 0.05,
              $sformatf("input %0.6f V at least 0.05 LSB from every transition", sample_vin[pending]));
        check(half == (sample_precise[pending] ? 1'b0 : sample_half[pending]), "half of the code");
        check(edge_count == sample_edge[pending] + latency(pending), "code latency after its sampling instant");
        if (!sample_precise[pending])
            check(code[7] == 1'b0, "code[7] low in fast mode");
        if (!sample_precise[pending] && !last_code_precise && edge_count == last_code_edge + 8)
            check(half != last_code_half, "half alternates in fast mode");
        if (sample_trim[pending] != 5'd0
            && want != ideal_code(sample_vin[pending], 5'd0, sample_half[pending], sample_precise[pending]))
            trim_moved[sample_precise[pending]]++;
        if (sample_vin[pending] < 0.0 || sample_vin[pending] > vdda)
            past_rails[sample_precise[pending]]++;
        last_code_edge = edge_count;
        last_code_half = half;
        last_code_precise = sample_precise[pending];
        pending++;
    endtask

    // a sample whose code is overdue never had one
    task automatic check_overdue();
        while (pending < samples && edge_count > sample_edge[pending] + latency(pending)) begin
            check(1'b0, $sformatf("no code for the sample of falling edge %0d", sample_edge[pending]));
            pending++;
        end
    endtask

    function automatic int count_samples(input int first, input int last, input int which);
        int count;
        count = 0;
        for (int i = 0; i < samples; i++)
            if (sample_edge[i] >= first && sample_edge[i] <= last && (which < 0 || sample_half[i] == which))
                count++;
        return count;
    endfunction

    function automatic int count_codes(input int first, input int last, input int which);
        int count;
        count = 0;
        for (int i = 0; i < codes; i++)
            if (code_edge[i] >= first && code_edge[i] <= last && (which < 0 || code_half[i] == which))
                count++;
        return count;
    endfunction

    function automatic logic sampled(input int at, input int which, input int precise);
        for (int i = 0; i < samples; i++)
            if (sample_edge[i] == at && sample_half[i] == which && sample_mode[i] == precise)
                return 1'b1;
        return 1'b0;
    endfunction

    // EXPECTED PLATES FROM THE FRAME TABLES
    function automatic logic [13:0] fast_group(input int b);
        return (b == 0) ? 14'd1 : (14'd3 << (2 * b - 1));
    endfunction

    // bottom plates after f_k of a fast frame, k = 0 for the sampling state; a decided group
    // stays high on a 0
    function automatic logic [13:0] fast_plates(input int value, input int k);
        logic [13:0] plates;
        plates = fast_group(6 - k);
        for (int b = 6; b > 6 - k; b--)
            if (!value[b])
                plates = plates | fast_group(b);
        return plates;
    endfunction

    function automatic logic [13:0] precise_plates_a(input int value, input int k);
        logic [13:0] plates;
        plates = PRECISE_SAMPLE;
        for (int b = 7; b > 7 - k && b >= 2; b--)
            if (value[b])
                plates[2 * b - 2] = 1'b0;
            else
                plates[2 * b - 3] = 1'b1;
        if (k >= 7 && !value[1])
            plates[13] = 1'b1;
        return plates;
    endfunction

    function automatic logic [13:0] precise_plates_b(input int value, input int k);
        logic [13:0] plates;
        plates = PRECISE_SAMPLE;
        if (k >= 7 && value[1])
            plates[13] = 1'b1;
        return plates;
    endfunction

    // FRAME WATCH
    // Every frame of each half is followed edge by edge from its sampling instant.
    bit watch_on [0:1];
    int watch_start [0:1];
    int watch_sample [0:1];
    bit watch_precise [0:1];

    initial begin
        watch_on[0] = 1'b0;
        watch_on[1] = 1'b0;
        trim_moved[0] = 0;
        trim_moved[1] = 0;
        past_rails[0] = 0;
        past_rails[1] = 0;
    end

    task automatic start_watch(input bit which);
        check(!watch_on[which], $sformatf("half %s samples after its last frame ended", which ? "B" : "A"));
        watch_on[which] = 1'b1;
        watch_start[which] = edge_count;
        watch_sample[which] = samples - 1;
        watch_precise[which] = expect_precise;
    endtask

    // A change to precise mode at B's f_7 puts both arrays in the precise sampling state at once.
    task automatic watch_fast(input bit which);
        int          j;
        int          value;
        logic [13:0] bottom;
        logic        gate_sample;
        logic        gate_mux;
        logic        changed;
        j = edge_count - watch_start[which];
        value = expected(watch_sample[which]);
        bottom = which ? ~pb_n : ~pa_n;
        gate_sample = which ? sample_b : sample_a;
        gate_mux = which ? mux_b : mux_a;
        changed = change_edge > watch_start[which] && edge_count >= change_edge;
        case (j)
            0:       check(bottom == FAST_SAMPLE && !gate_sample && !gate_mux, "fast f_15: sample off, plates 11 and 12 high");
            1:       check(bottom == FAST_SAMPLE && !gate_sample && gate_mux, "fast f_0: mux on");
            2, 3, 4, 5, 6, 7:
                     check(bottom == fast_plates(value, j - 1) && !gate_sample && gate_mux,
                           $sformatf("fast f_%0d: capture and next trial", j - 1));
            8:       check(bottom == (changed ? PRECISE_SAMPLE : fast_plates(value, 6)) && !gate_mux && valid
                           && code == value && half == which, "fast f_7: last capture, code valid, mux off");
            default: begin
                if (changed)
                    check(bottom == PRECISE_SAMPLE && !gate_sample && !gate_mux && !valid,
                          "fast f_8 after a change: precise sampling state, sample off");
                else
                    check(bottom == FAST_SAMPLE && gate_sample && !gate_mux && !valid, "fast f_8: plates restored, sample on");
                watch_on[which] = 1'b0;
            end
        endcase
        if (!changed || j < 9)
            check(!ref_b && vref_on, "fast frame: ref_b off and vref_on on");
    endtask

    task automatic watch_joined();
        int   j;
        int   value;
        logic fixed;
        j = edge_count - watch_start[0];
        value = expected(watch_sample[0]);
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
    logic       running = 1'b0;
    logic       reset_seen = 1'b0;          // rst_n fell since the last falling edge
    logic       prev_sample_a = 1'b0;
    logic       prev_sample_b = 1'b0;
    logic       prev_mux_a = 1'b0;
    logic       prev_mux_b = 1'b0;
    logic       prev_ref_b = 1'b0;
    logic       prev_valid = 1'b0;
    logic [7:0] prev_code = 8'd0;

    always @(negedge clk) begin
        edge_count++;
        #0.01;

        // outputs settle from the fourth falling edge of reset on
        if (edge_count >= 4)
            check(unknown_bits(code, 8) + unknown_bits(valid, 1) + unknown_bits(half, 1) + unknown_bits(pa_n, 14)
                  + unknown_bits(pb_n, 14) + unknown_bits({sample_a, sample_b, mux_a, mux_b, ref_b, vref_on}, 6) == 0,
                  "no unknown output");

        if (!rst_n && edge_count >= 1)
            check(!valid && !mux_a && !mux_b, "reset: no valid, muxes off");

        if (running) begin
            if (prev_sample_a && !sample_a) begin
                log_sample(1'b0);
                start_watch(1'b0);
            end
            if (prev_sample_b && !sample_b) begin
                log_sample(1'b1);
                start_watch(1'b1);
            end
            if (valid)
                log_code();
            check_overdue();
        end

        if (edge_count >= 4) begin
            check(!(valid && prev_valid), "valid lasts one cycle");
            if (rst_n && !reset_seen)
                check(valid || code == prev_code, "code holds between valid pulses");
        end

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

        if (watch_on[0])
            if (watch_precise[0])
                watch_joined();
            else
                watch_fast(1'b0);
        if (watch_on[1])
            watch_fast(1'b1);

        prev_sample_a = sample_a;
        prev_sample_b = sample_b;
        prev_mux_a = mux_a;
        prev_mux_b = mux_b;
        prev_ref_b = ref_b;
        prev_valid = valid;
        prev_code = code;
        reset_seen = 1'b0;
    end

    // Reset is asserted asynchronously, so the muxes, valid and the code drop at once.
    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        if ($realtime > 0) begin
            #0.05;
            check(!mux_a && !mux_b && !valid && code == 8'd0 && !half,
                  "reset assertion opens the muxes and clears valid, code and half at once");
        end
    end

    // SCENARIO STEPS
    task automatic wait_edge(input int target);
        while (edge_count < target) begin
            @(negedge clk);
            #0.005;
        end
        #0.02;
    endtask

    task automatic check_reset_state(input logic precise);
        logic [13:0] plates;
        plates = precise ? PRECISE_SAMPLE : FAST_SAMPLE;
        check(~pa_n == plates && ~pb_n == plates && sample_a && sample_b == !precise && ref_b == precise
              && vref_on && !mux_a && !mux_b && !valid && code == 8'd0 && !half,
              $sformatf("reset holds the %s sampling state", precise ? "precise" : "fast"));
    endtask

    // rst_n rises 0.2 ns after a rising edge, or 0.3 ns after a falling edge when soon is set;
    // first is the first falling edge after it, F1
    int f1;
    int frame_origin;                       // half A's f_15 edges are frame_origin + 16 k

    task automatic release_reset(input bit soon);
        if (soon) begin
            @(negedge clk);
            #0.3;
        end else begin
            @(posedge clk);
            #0.2;
        end
        rst_n = 1'b1;
        running = 1'b1;
        expect_precise = mode;
        f1 = edge_count + 1;
        frame_origin = f1 + 8;
    endtask

    // rst_n falls the given time after a rising edge
    task automatic assert_reset(input real delay);
        @(posedge clk);
        #(delay);
        rst_n = 1'b0;
        running = 1'b0;
        pending = samples;
        trim_open = 1'b0;
        watch_on[0] = 1'b0;
        watch_on[1] = 1'b0;
    endtask

    // A mode change held in reset takes two edges through the synchroniser, one to the new state and
    // one more for B's gates, which close one edge after the others open.
    task automatic hold_reset(input logic precise, input int settle);
        wait_edge(edge_count + settle);
        check_reset_state(precise);
        wait_edge(edge_count + 3);
    endtask

    function automatic int next_boundary(input int earliest);
        int boundary;
        boundary = frame_origin;
        while (boundary < earliest)
            boundary += 16;
        return boundary;
    endfunction

    // the mode pin moves after falling edge after, 0.3 ns after it or 0.3 ns before the next one
    task automatic set_mode(input int after, input logic precise, input bit late);
        wait_edge(after);
        if (late) begin
            @(posedge clk);
            #(half_period - 0.3);
        end else begin
            #0.3;
        end
        mode = precise;
    endtask

    // clock period from boundary edge at on
    task automatic set_clock(input int at, input logic precise);
        wait_edge(at - 1);
        @(posedge clk);
        #0.2;
        half_period = precise ? 5.0 : 2.5;
        expect_precise = precise;
        change_edge = at;
    endtask

    task automatic expect_fast_exit(input int first);
        check(count_samples(first, first + 7, -1) == 0 && count_codes(first, first + 15, -1) == 0, "reset exit: quiet until F9");
        check(sampled(first + 8, 0, 0), "reset exit fast: A samples at F9");
        check(count_samples(first, first + 15, 1) == 0, "reset exit fast: B keeps tracking until F17");
        check(sampled(first + 16, 1, 0), "reset exit fast: B samples at F17");
        check(sampled(first + 24, 0, 0), "reset exit fast: A samples at F25");
        check(count_codes(first + 16, first + 16, 0) == 1, "reset exit fast: A code at F17");
        check(count_codes(first + 24, first + 24, 1) == 1, "reset exit fast: B code at F25");
        check(count_codes(first + 32, first + 32, 0) == 1, "reset exit fast: A code at F33");
    endtask

    task automatic expect_precise_exit(input int first);
        check(count_samples(first, first + 7, -1) == 0 && count_codes(first, first + 16, -1) == 0, "reset exit: quiet until F9");
        check(sampled(first + 8, 0, 1), "reset exit precise: sample at F9");
        check(count_codes(first + 17, first + 17, 0) == 1, "reset exit precise: code at F18");
        check(count_samples(first + 9, first + 23, -1) == 0, "reset exit precise: next sample not before F25");
        check(sampled(first + 24, 0, 1), "reset exit precise: sample at F25");
        check(count_codes(first + 33, first + 33, 0) == 1, "reset exit precise: code at F34");
    endtask

    task automatic expect_to_precise(input int boundary);
        wait_edge(boundary);
        check(!mux_b && !ref_b && !sample_b, "fast to precise: ref_b stays open while mux_b opens");
        check(~pa_n == PRECISE_SAMPLE && ~pb_n == PRECISE_SAMPLE, "fast to precise: both arrays in the precise sampling state");
        wait_edge(boundary + 1);
        check(ref_b && !mux_b && !sample_b, "fast to precise: ref_b closes one edge later");
        wait_edge(boundary + 42);
        check(sampled(boundary - 16, 0, 0), "fast to precise: A sampled in fast mode at M-16");
        check(count_codes(boundary - 8, boundary - 8, 0) == 1, "fast to precise: A code at M-8");
        check(sampled(boundary - 8, 1, 0), "fast to precise: B sampled at M-8");
        check(count_codes(boundary, boundary, 1) == 1, "fast to precise: B code at M still valid");
        check(count_samples(boundary - 7, boundary + 15, -1) == 0, "fast to precise: nothing samples at M");
        check(count_codes(boundary + 1, boundary + 24, -1) == 0, "fast to precise: no code from a straddling frame");
        check(sampled(boundary + 16, 0, 1), "fast to precise: first precise sample at M+16");
        check(count_codes(boundary + 25, boundary + 25, 0) == 1, "fast to precise: first precise code at M+25");
        check(sampled(boundary + 32, 0, 1), "fast to precise: second precise sample at M+32");
        check(count_codes(boundary + 41, boundary + 41, 0) == 1, "fast to precise: second precise code at M+41");
    endtask

    task automatic expect_to_fast(input int boundary);
        wait_edge(boundary);
        check(!sample_b && !ref_b, "precise to fast: sample_b stays open while ref_b opens");
        check(~pa_n == FAST_SAMPLE && ~pb_n == FAST_SAMPLE, "precise to fast: both arrays in the fast sampling state");
        wait_edge(boundary + 1);
        check(sample_b && !ref_b, "precise to fast: sample_b closes one edge later");
        wait_edge(boundary + 33);
        check(sampled(boundary - 16, 0, 1), "precise to fast: A sampled in precise mode at M-16");
        check(count_codes(boundary - 7, boundary - 7, 0) == 1, "precise to fast: last precise code at M-7");
        check(count_samples(boundary - 15, boundary + 7, -1) == 0, "precise to fast: nothing samples at M");
        check(count_codes(boundary - 6, boundary + 15, -1) == 0, "precise to fast: no code from a straddling frame");
        check(sampled(boundary + 8, 1, 0), "precise to fast: B samples at M+8");
        check(sampled(boundary + 16, 0, 0), "precise to fast: A samples at M+16");
        check(sampled(boundary + 24, 1, 0), "precise to fast: B samples at M+24");
        check(count_codes(boundary + 16, boundary + 16, 1) == 1, "precise to fast: B code at M+16");
        check(count_codes(boundary + 24, boundary + 24, 0) == 1, "precise to fast: A code at M+24");
        check(count_codes(boundary + 32, boundary + 32, 1) == 1, "precise to fast: B code at M+32");
    endtask

    // The pin moves lead falling edges before boundary M. The synchroniser's two edges and the
    // edge that applies the change take leads of 3 or more, and a lead of 1 or 2 waits for M+16.
    task automatic change_mode(input int lead, input logic precise);
        int boundary;
        int applied;
        boundary = next_boundary(edge_count + lead + 2);
        set_mode(boundary - lead, precise, lead % 2 == 0);
        applied = (lead >= 3) ? boundary : boundary + 16;
        set_clock(applied, precise);
        if (precise)
            expect_to_precise(applied);
        else
            expect_to_fast(applied);
        wait_edge(applied + 48);
    endtask

    task automatic drain_plan();
        while (plan_position.size() > 0)
            wait_edge(edge_count + 1);
        wait_edge(edge_count + 20);
    endtask

    // clock stopped at one level for a while during the edges of a frame; codes must go on
    task automatic stop_clock(input int at, input bit high, input real time_ns);
        int restart;
        wait_edge(at);
        if (high)
            hold_high = time_ns;
        else
            hold_low = time_ns;
        wait_edge(edge_count + 2);
        restart = edge_count;
        wait_edge(restart + 40);
        check(count_codes(restart, restart + 40, -1) >= (expect_precise ? 2 : 4),
              $sformatf("conversions go on after the clock was held %s", high ? "high" : "low"));
    endtask

    task automatic plan_rails();
        plan_vin(-0.3);
        plan_vin(-0.01);
        plan_vin(0.0);
        plan_vin(vdda);
        plan_vin(vdda + 0.01);
        plan_vin(vdda + 0.3);
        plan_vin(-1.0);
        plan_vin(vdda + 1.0);
    endtask

    // SCENARIO
    initial begin
        wait (dut.core.params.loaded === 1'b1);
        if (dut.core.noise_on)
            $fatal(1, "lavra_logic_tb: the bench expects exact codes, so +noise does not apply");
        vdda = dut.core.params.vdda;
        vref = dut.core.params.vref;
        gain_a = attenuation(1'b0);
        gain_b = attenuation(1'b1);

        // both ends and mid-scale first
        plan(0.3, 0);
        plan(255.6, 0);
        plan(127.7, 0);
        plan(128.3, 0);
        plan(63.8, 0);
        plan(192.2, 0);
        plan(1.4, 0);
        plan(254.5, 0);
        next_input();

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
        release_reset(1'b0);
        wait_edge(f1 + 40);
        expect_fast_exit(f1);

        // fast mode past both rails
        plan_rails();
        drain_plan();

        // every trim code in fast mode, with each end and two random inputs
        for (int t = 0; t < 32; t++) begin
            plan(0.5, t);
            plan(255.5, t);
            plan(random_position(), t);
            plan(random_position(), t);
        end
        drain_plan();

        // mode changes at every lead up to a whole frame, both ways
        for (int lead = 1; lead <= 17; lead++) begin
            change_mode(lead, 1'b1);
            change_mode(lead, 1'b0);
        end

        // precise mode past both rails and at every trim code
        change_mode(5, 1'b1);
        plan_rails();
        drain_plan();
        for (int t = 0; t < 32; t++) begin
            plan(0.5, t);
            plan(255.5, t);
            plan(random_position(), t);
        end
        drain_plan();

        // clock stops in precise mode, during a conversion and while A tracks
        stop_clock(next_boundary(edge_count + 1) + 3, 1'b1, 400.0);
        stop_clock(next_boundary(edge_count + 1) + 12, 1'b0, 300.0);
        stop_clock(next_boundary(edge_count + 1) + 6, 1'b0, 1000.0);

        // reset in the middle of a precise conversion, released in precise mode
        wait_edge(next_boundary(edge_count + 1) + 4);
        assert_reset(0.7);
        hold_reset(1'b1, 3);
        release_reset(1'b1);
        wait_edge(f1 + 42);
        expect_precise_exit(f1);

        // reset in precise mode, released in fast mode
        wait_edge(next_boundary(edge_count + 1) + 12);
        assert_reset(1.9);
        wait_edge(edge_count + 1);
        @(posedge clk);
        #0.2;
        mode = 1'b0;
        half_period = 2.5;
        hold_reset(1'b0, 4);
        release_reset(1'b0);
        wait_edge(f1 + 41);
        expect_fast_exit(f1);

        // clock stops in fast mode, during A's and B's conversions
        stop_clock(next_boundary(edge_count + 1) + 3, 1'b1, 200.0);
        stop_clock(next_boundary(edge_count + 1) + 11, 1'b0, 150.0);
        stop_clock(next_boundary(edge_count + 1) + 8, 1'b1, 1000.0);

        // reset in the middle of fast conversions, at three points of the frame
        for (int point = 0; point < 3; point++) begin
            wait_edge(next_boundary(edge_count + 1) + 3 + 5 * point);
            assert_reset(0.7);
            hold_reset(1'b0, 3);
            release_reset(point == 1);
            wait_edge(f1 + 41);
            expect_fast_exit(f1);
        end

        // reset in fast mode, released in precise mode
        wait_edge(next_boundary(edge_count + 1) + 9);
        assert_reset(0.7);
        wait_edge(edge_count + 1);
        @(posedge clk);
        #0.2;
        mode = 1'b1;
        half_period = 5.0;
        hold_reset(1'b1, 4);
        release_reset(1'b0);
        wait_edge(f1 + 42);
        expect_precise_exit(f1);

        // back to fast mode with random inputs to the end
        change_mode(3, 1'b0);
        wait_edge(edge_count + 64);

        // coverage of the sweeps
        check(trim_moved[0] >= 32 && trim_moved[1] >= 32, $sformatf("the trim moved %0d fast and %0d precise codes",
                                                                   trim_moved[0], trim_moved[1]));
        check(past_rails[0] >= 6 && past_rails[1] >= 6, $sformatf("%0d fast and %0d precise codes past the rails",
                                                                 past_rails[0], past_rails[1]));

        $display("%0d samples, %0d codes, %0d falling edges, trim moved %0d fast and %0d precise codes",
                 samples, codes, edge_count, trim_moved[0], trim_moved[1]);
        $display("failures = %0d", failed);
        $display("checks = %0d", passed + failed);
        $finish;
    end

endmodule
