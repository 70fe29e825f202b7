// Successive-approximation state machine for one capacitor array.
module lavra_sar #(
    parameter bit HALF = 1'b0                // 0 array A, 1 array B
) (
    input  logic        clk,
    input  logic        rst_n,               // already synchronised
    input  logic        mode,                // already synchronised, 1 precise
    input  logic        decision,
    output logic [13:0] plate_n,             // bottom plate k is NOT plate_n[k]
    output logic        sample,
    output logic        mux,
    output logic        ref_gate,            // A vref copy gate, B top_b to comp_ref
    output logic        finish,              // the coming falling edge ends a conversion
    output logic [7:0]  result
);

    // PLATE PATTERNS
    localparam logic [13:0] FAST_SAMPLE    = 14'b01_1000_0000_0000;
    localparam logic [13:0] PRECISE_SAMPLE = 14'b01_0101_0101_0100;
    localparam logic [13:0] EVEN_PLATES    = PRECISE_SAMPLE;

    // A's f_15 seen from this half's own count
    localparam logic [3:0] BOUNDARY = HALF ? 4'd7 : 4'd15;

    function automatic logic [13:0] pair(input logic [3:0] step);
        case (step)
            4'd1:    pair = 14'b01_1000_0000_0000;
            4'd2:    pair = 14'b00_0110_0000_0000;
            4'd3:    pair = 14'b00_0001_1000_0000;
            4'd4:    pair = 14'b00_0000_0110_0000;
            4'd5:    pair = 14'b00_0000_0001_1000;
            4'd6:    pair = 14'b00_0000_0000_0110;
            default: pair = 14'b0;
        endcase
    endfunction

    function automatic logic [3:0] to_gray(input logic [3:0] value);
        to_gray = value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] count);
        from_gray = {count[3], ^count[3:2], ^count[3:1], ^count[3:0]};
    endfunction

    // STATE
    logic [3:0]  gray;
    logic        precise;
    logic        live;                       // a conversion holds a sample
    logic [6:0]  bits;

    // NEXT STATE
    logic [3:0]  next;
    logic [3:0]  step;
    logic        change;
    logic        precise_next;
    logic        live_next;
    logic        converting;
    logic [13:0] bottom;
    logic [13:0] bottom_next;
    logic        sample_want;
    logic        mux_want;
    logic        ref_want;
    logic        sample_next;
    logic        mux_next;
    logic        ref_next;

    assign next   = from_gray(gray) + 4'd1;
    assign result = precise ? {bits, decision} : {1'b0, bits[5:0], decision};

    always_comb begin
        // B follows A's frame in precise mode
        step = (HALF && precise) ? next ^ 4'd8 : next;

        change       = (next == BOUNDARY) && (mode != precise);
        precise_next = (!rst_n || change) ? mode : precise;
        live_next    = rst_n && !change
                       && (step == 4'd15 || (live && step != (precise ? 4'd9 : 4'd8)));
        converting   = live && live_next;

        finish = live && !(HALF && precise) && step == (precise ? 4'd8 : 4'd7);

        // bottom plates
        bottom      = ~plate_n;
        bottom_next = bottom;
        if (!live_next)
            bottom_next = precise_next ? PRECISE_SAMPLE : FAST_SAMPLE;
        else if (converting && !precise)
            bottom_next = (decision ? bottom & ~pair(step) : bottom) | (pair(step) >> 2);
        else if (converting && !HALF) begin
            if (step == 4'd7)
                bottom_next[13] = !decision;
            else if (decision)
                bottom_next = bottom & ~(pair(step) & EVEN_PLATES);
            else
                bottom_next = bottom | (pair(step) & ~EVEN_PLATES);
        end else if (converting && step == 4'd7) begin
            bottom_next[13] = decision;
        end

        // gates
        if (HALF) begin
            sample_want = !precise_next && !live_next;
            mux_want    = !precise_next && live_next && step <= 4'd6;
            ref_want    = precise_next;
        end else begin
            sample_want = !live_next;
            mux_want    = live_next && step <= (precise ? 4'd7 : 4'd6);
            ref_want    = !(precise_next && live_next);
        end

        // Array B closes a gate one edge after its other gates opened, so
        // vin, comp_in and comp_ref are never bridged through top_b.
        if (HALF) begin
            sample_next = sample_want && !ref_gate;
            mux_next    = mux_want && !ref_gate;
            ref_next    = ref_want && !mux && !sample;
        end else begin
            sample_next = sample_want;
            mux_next    = mux_want;
            ref_next    = ref_want;
        end
    end

    // CONTROL REGISTERS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray <= to_gray(HALF ? 4'd0 : 4'd8);
            live <= 1'b0;
            bits <= 7'd0;
            mux  <= 1'b0;
        end else begin
            gray <= to_gray(next);
            live <= live_next;
            mux  <= mux_next;
            if (converting && step >= 4'd1 && step <= (precise ? 4'd7 : 4'd6))
                bits <= {bits[5:0], decision};
        end
    end

    // Mode-dependent outputs take the sampling state of the synchronised
    // mode on each falling edge while reset is held, so they have no
    // asynchronous reset.
    always_ff @(negedge clk) begin
        precise  <= precise_next;
        plate_n  <= ~bottom_next;
        sample   <= sample_next;
        ref_gate <= ref_next;
    end

endmodule
