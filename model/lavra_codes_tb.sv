// Codes of the model for a list of known inputs, on the whole-circuit decks' schedule.
`timescale 1ns/1ps

module lavra_codes_tb;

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

    // SCHEDULE OF THE DECKS, IN FALLING EDGES (benches/stimulus.py)
    localparam int RESET_EDGE_FAST    = 6;
    localparam int RESET_EDGE_PRECISE = 31;   // B's plate charges to vref on the decks first
    localparam int FIRST_SAMPLE       = 8;    // from the reset edge to half A's first sample
    localparam int FRAME              = 16;
    localparam int HALF_OFFSET        = 8;
    localparam int LATENCY_FAST       = 8;
    localparam int LATENCY_PRECISE    = 9;

    // CLOCK
    // starts low and falls first at one period, so falling edge k lies at k periods
    logic slow = 1'b0;
    logic running = 1'b0;                   // the clock waits for the mode of the list
    real  period_ns = 0.0;                  // +period_ns, in place of the mode's 5 or 10 ns
    int   falls;

    initial begin
        clk = 1'b0;
        wait (running);
        forever begin
            half_period();
            clk = ~clk;
        end
    end

    initial begin
        falls = 0;
        forever @(negedge clk)
            falls++;
    end

    task automatic wait_fall(input int edge_number);
        wait (falls >= edge_number);
    endtask

    task automatic half_period();
        if (period_ns > 0.0)
            #(period_ns / 2.0);
        else if (slow)
            #5.0;
        else
            #2.5;
    endtask

    // INPUT LIST
    string path;
    string words [$];                       // of one line; Icarus 13 crashes on an automatic queue
    real   fractions [$];
    bit    halves [$];
    int    precise;                         // mode of the list: 0 fast, 1 precise, -1 before the first input

    function automatic bit is_space(input byte character);
        return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // digits with an optional point, nothing else
    function automatic bit is_fraction(input string word);
        int digits;
        int points;
        digits = 0;
        points = 0;
        for (int i = 0; i < word.len(); i++)
            if (is_digit(word[i]))
                digits++;
            else if (word[i] == ".")
                points++;
            else
                return 1'b0;
        return digits > 0 && points <= 1;
    endfunction

    task automatic read_inputs();
        int    file;
        int    number;
        int    start;
        int    line_mode;
        real   fraction;
        string line;
        string text;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open input list %s", path);
        precise = -1;
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            while (line.len() > 0 && is_space(line[line.len() - 1]))
                line = line.substr(0, line.len() - 2);

            // words before any comment
            words.delete();
            start = -1;
            for (int i = 0; i <= line.len(); i++)
                if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
                    if (start >= 0)
                        words.push_back(line.substr(start, i - 1));
                    start = -1;
                    if (i < line.len() && line[i] == "#")
                        break;
                end else if (start < 0) begin
                    start = i;
                end
            if (words.size() == 0)
                continue;

            if (words.size() != 3 || !(words[0] == "fast" || words[0] == "precise")
                || !(words[1] == "a" || words[1] == "b") || !is_fraction(words[2]))
                $fatal(1, "%s:%0d: expected 'mode half fraction', got '%s'", path, number, line);
            text = words[2];
            fraction = text.atoreal();
            if (fraction > 1.0)
                $fatal(1, "%s:%0d: fraction %s outside 0 to 1", path, number, text);
            line_mode = (words[0] == "precise") ? 1 : 0;
            if (precise >= 0 && line_mode != precise)
                $fatal(1, "%s:%0d: a mode change is not on this bench's schedule", path, number);
            precise = line_mode;
            if (precise == 1 && words[1] != "a")
                $fatal(1, "%s:%0d: precise mode converts on half a only", path, number);
            if (precise == 0 && (words[1] == "b") != (fractions.size() % 2 == 1))
                $fatal(1, "%s:%0d: fast inputs alternate between half a and half b, a first", path, number);
            fractions.push_back(fraction);
            halves.push_back(words[1] == "b");
        end
        $fclose(file);
        if (fractions.size() == 0)
            $fatal(1, "%s: no inputs", path);
    endtask

    // COMPARATOR INPUT AT EACH HALF'S LAST DECISION
    // +residues=FILE logs it with each code, as the decks measure comp_in - comp_ref just before
    // the last rising edge of a conversion.
    string residue_path;
    int    residues = 0;
    real   last_input [0:1];

    initial forever @(posedge clk) begin
        #0.001;
        if (dut.mux_a === 1'b1)
            last_input[0] = dut.core.diff;
        else if (dut.mux_b === 1'b1)
            last_input[1] = dut.core.diff;
    end

    // CODE LOG
    // as the decks' logic wrapper writes codes.txt
    string out_path;
    int    out;
    logic  frame_precise;

    // read before the edge updates the mode register
    initial forever @(negedge clk)
        frame_precise = dut.ctrl.half_a.precise;

    initial forever @(posedge valid) begin
        $fdisplay(out, "%0.3f %0d %0d %0d", $realtime, code, half, frame_precise);
        $fflush(out);
        if (residues != 0)
            $fdisplay(residues, "%0.3f %0d %.9f", $realtime, half, last_input[half]);
    end


    // RUN
    int  trim_code;
    int  reset_edge;
    int  sample_edge;
    int  step;
    real held;

    initial begin
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "no input list, give +inputs=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no output file, give +out=FILE");
        if ($value$plusargs("residues=%s", residue_path)) begin
            residues = $fopen(residue_path, "w");
            if (residues == 0)
                $fatal(1, "cannot write %s", residue_path);
        end
        if ($value$plusargs("period_ns=%f", period_ns) && !(period_ns > 0.0))
            $fatal(1, "+period_ns must be positive");
        if (!$value$plusargs("trim=%d", trim_code))
            trim_code = 0;
        if (trim_code < 0 || trim_code > 31)
            $fatal(1, "trim %0d is no trim code from 0 to 31", trim_code);
        read_inputs();
        wait (dut.core.params.loaded === 1'b1);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", out_path);

        trim = 5'(trim_code);
        vref = dut.core.params.vref;
        mode = precise[0];
        slow = precise[0];
        running = 1'b1;
        reset_edge = (precise == 1) ? RESET_EDGE_PRECISE : RESET_EDGE_FAST;
        step = (precise == 1) ? FRAME : HALF_OFFSET;
        vin = fractions[0] * dut.core.params.vdda;

        // rst_n rises three quarters of a period before the reset edge
        wait_fall(reset_edge - 1);
        if (slow)
            #2.5;
        else
            #1.25;
        rst_n = 1'b1;

        // each input moves in half a period after the sampling instant before it
        for (int i = 0; i < fractions.size(); i++) begin
            sample_edge = reset_edge + FIRST_SAMPLE + step * i;
            wait_fall(sample_edge);
            half_period();
            held = halves[i] ? dut.core.vin_s_b : dut.core.vin_s_a;
            if (held != vin || (halves[i] ? dut.sample_b : dut.sample_a) !== 1'b0)
                $fatal(1, "input %0d was not sampled by half %s at falling edge %0d", i, halves[i] ? "b" : "a",
                       sample_edge);
            if (i + 1 < fractions.size())
                vin = fractions[i + 1] * dut.core.params.vdda;
        end

        wait_fall(sample_edge + ((precise == 1) ? LATENCY_PRECISE : LATENCY_FAST) + 2);
        $fclose(out);
        $display("%0d inputs of %s converted at trim %0d", fractions.size(), path, trim_code);
        $finish;
    end

endmodule
