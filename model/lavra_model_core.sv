// Real-number model of the analog core: both arrays, their switches and the comparator.
`timescale 1ns/1ps

module lavra_model_core (
    input  real         vin,                // V
    input  real         vref,               // V
    input  logic        clk,
    input  logic [4:0]  trim,
    input  logic [13:0] pa_n,               // bottom plate k of A is at vdda when pa_n[k] is 0
    input  logic [13:0] pb_n,
    input  logic        sample_a,
    input  logic        sample_b,
    input  logic        mux_a,
    input  logic        mux_b,
    input  logic        ref_b,
    input  logic        vref_on,
    output logic        decision
);

    // The plates' state is read again in the same time step that sets it (a step of leakage before
    // the comparator reads a plate), so it is assigned with blocking assignments.
    /* verilator lint_off BLKSEQ */

    lavra_model_params params ();

    // NOISE SOURCE
    // xorshift32 and Box-Muller in real arithmetic, so that Icarus and Verilator draw the same sequence
    bit          noise_on;
    logic [31:0] noise_state;

    initial begin
        int seed;
        noise_on = $test$plusargs("noise") != 0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 20240611;
        noise_state = 32'(seed) ^ 32'h9e37_79b9;
        if (noise_state == 32'd0)
            noise_state = 32'h9e37_79b9;
    end

    // A characterisation for the transitions alone leaves the noise out of the file.
    initial begin
        wait (params.loaded === 1'b1);
        if (noise_on && !params.noise_measured)
            $fatal(1, "lavra_model: +noise is given, but %s has no cmp_noise_uv", params.path);
    end

    function automatic real uniform();
        noise_state = noise_state ^ (noise_state << 13);
        noise_state = noise_state ^ (noise_state >> 17);
        noise_state = noise_state ^ (noise_state << 5);
        return (real'(noise_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // BOTTOM PLATES
    // sum_K c_group_K * b_K comes from two tables of seven groups each: a 14-step loop costs
    // Icarus 13 tens of microseconds, and the plates are read on every clock edge.
    real groups_low_a [0:127];              // fF, groups 0 to 6
    real groups_high_a [0:127];             // fF, groups 7 to 13
    real groups_low_b [0:127];
    real groups_high_b [0:127];
    real groups_a;                          // sum_K c_group_a_K, fF
    real groups_b;
    bit  leaky_a;
    bit  leaky_b;

    initial begin
        wait (params.loaded === 1'b1);
        for (int state = 0; state < 128; state++) begin
            groups_low_a[state]  = 0.0;
            groups_high_a[state] = 0.0;
            groups_low_b[state]  = 0.0;
            groups_high_b[state] = 0.0;
            for (int k = 0; k < 7; k++)
                if (state[k]) begin
                    groups_low_a[state]  += params.c_group_a[k];
                    groups_high_a[state] += params.c_group_a[k + 7];
                    groups_low_b[state]  += params.c_group_b[k];
                    groups_high_b[state] += params.c_group_b[k + 7];
                end
        end
        groups_a = groups_low_a[127] + groups_high_a[127];
        groups_b = groups_low_b[127] + groups_high_b[127];
        leaky_a  = params.leak_conductance_a != 0.0 || params.leak_current_a != 0.0;
        leaky_b  = params.leak_conductance_b != 0.0 || params.leak_current_b != 0.0;
    end

    function automatic real bottom_a(input logic [13:0] bottom);
        return groups_low_a[bottom[6:0]] + groups_high_a[bottom[13:7]];
    endfunction

    function automatic real bottom_b(input logic [13:0] bottom);
        return groups_low_b[bottom[6:0]] + groups_high_b[bottom[13:7]];
    endfunction

    // HELD STATE
    real         vin_s_a;                   // vin at the sampling instant, V
    real         vin_s_b;
    logic [13:0] b_s_a;                     // bottom state at the sampling instant
    logic [13:0] b_s_b;
    real         q_a;                       // held charge against the reference state, fC
    real         q_b;
    real         drift_a;                   // leakage since the sampling instant, V
    real         drift_b;
    real         leak_time_a;               // last leakage step, ns
    real         leak_time_b;

    // injection's share of the sampled charge, fC
    function automatic real q_inj_a(input real v);
        return params.q_injection_a + params.c_injection_a * (v - vref) + params.c_injection2_a * (v - vref) ** 2;
    endfunction

    function automatic real q_inj_b(input real v);
        return params.q_injection_b + params.c_injection_b * (v - vref) + params.c_injection2_b * (v - vref) ** 2;
    endfunction

    // SAMPLING INSTANTS
    // c_comp samples the other way round, so it comes off the sampling capacitance
    always @(negedge sample_a) begin
        vin_s_a     = vin;
        b_s_a       = ~pa_n;
        q_a         = (groups_a + params.c_nonswitched_a - params.c_comp_a) * (vin_s_a - vref) + q_inj_a(vin_s_a);
        drift_a     = 0.0;
        leak_time_a = $realtime;
    end

    always @(negedge sample_b) begin
        vin_s_b     = vin;
        b_s_b       = ~pb_n;
        q_b         = (groups_b + params.c_nonswitched_b - params.c_comp_b) * (vin_s_b - vref) + q_inj_b(vin_s_b);
        drift_b     = 0.0;
        leak_time_b = $realtime;
    end

    // precise mode: B's plate, joined to comp_ref, holds once the vref copy gate opens
    always @(negedge vref_on)
        if (ref_b === 1'b1) begin
            b_s_b       = ~pb_n;
            q_b         = params.q_reference_b;
            drift_b     = 0.0;
            leak_time_b = $realtime;
        end

    // PLATE VOLTAGES
    // tracking, or held charge plus moved bottom plates plus leakage
    function automatic real v_a();
        if (sample_a === 1'b1)
            return vin;
        return vref + (q_a + params.vdda * (bottom_a(~pa_n) - bottom_a(b_s_a))) / params.c_total_a + drift_a;
    endfunction

    // B's node is also comp_ref in precise mode, where the copy gate may hold it at vref.
    function automatic real v_b();
        if (sample_b === 1'b1)
            return vin;
        if (ref_b === 1'b1 && vref_on === 1'b1)
            return vref;
        return vref + (q_b + params.vdda * (bottom_b(~pb_n) - bottom_b(b_s_b))) / params.c_total_b + drift_b;
    endfunction

    // LEAKAGE
    // One Euler step per clock edge through the off input gate, with nA x ns / fF = 1e-3 V. B's node
    // leaks while it holds comp_ref too, since its input gate is off then as well.
    task automatic leak();
        real now;
        now = $realtime;
        if (leaky_a && sample_a !== 1'b1)
            drift_a += (params.leak_conductance_a * (vin - v_a()) + params.leak_current_a) / params.c_total_a
                       * (now - leak_time_a) * 1e-3;
        if (leaky_b && sample_b !== 1'b1 && !(ref_b === 1'b1 && vref_on === 1'b1))
            drift_b += (params.leak_conductance_b * (vin - v_b()) + params.leak_current_b) / params.c_total_b
                       * (now - leak_time_b) * 1e-3;
        leak_time_a = now;
        leak_time_b = now;
    endtask

    // CLOCK HIGH TIME
    // The capturing falling edge is expected one high time after a rising edge, measured on the
    // cycle before, so the window follows the clock from one mode to the other.
    real rise_time;
    real high_time;

    initial begin
        rise_time = -1.0;
        high_time = -1.0;                   // unknown until a whole high phase is seen
    end

    always @(negedge clk) begin
        if (leaky_a || leaky_b)
            leak();
        if (rise_time >= 0.0)
            high_time = $realtime - rise_time;
    end

    // COMPARATOR
    real inp;
    real inn;
    real diff;
    real threshold;
    real overdrive;
    real delay;

    // trim[4] high moves the threshold up by trim[3:0] steps, low moves it down
    function automatic real trim_shift();
        real magnitude;
        magnitude = real'(trim[3:0]) * params.cmp_trim_step_mv * 1e-3;
        return (trim[4] === 1'b1) ? magnitude : -magnitude;
    endfunction

    initial decision = 1'b0;

    always @(posedge clk) begin
        if (leaky_a || leaky_b)
            leak();

        // inputs, with noise drawn only while a mux joins a plate so that the sequence follows
        // the conversions alone
        inp  = (mux_a === 1'b1) ? v_a() : (mux_b === 1'b1) ? v_b() : vref;
        inn  = (ref_b === 1'b1) ? v_b() : vref;
        diff = inp - inn;
        if (noise_on && (mux_a === 1'b1 || mux_b === 1'b1))
            diff += params.cmp_noise_uv * 1e-6 * gaussian();

        // The output latch keeps the last value when the decision comes after the capturing
        // edge's setup time, and a zero overdrive never decides. Until a whole high phase has
        // been measured every decision is taken.
        threshold = params.cmp_offset_mv * 1e-3 + trim_shift();
        overdrive = (diff > threshold) ? diff - threshold : threshold - diff;
        if (high_time < 0.0)
            decision <= diff > threshold;
        else if (overdrive > 0.0) begin
            delay = params.cmp_delay_t0_ns + params.cmp_delay_tau_ns * $ln(1e-3 / overdrive);
            if (delay <= high_time - params.capture_setup_ns)
                decision <= diff > threshold;
        end

        rise_time = $realtime;
    end

    /* verilator lint_on BLKSEQ */

endmodule
