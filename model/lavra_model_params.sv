// Parameters of the model's analog core, read at time 0 from the file that +params names.
`timescale 1ns/1ps

module lavra_model_params;

    // PARAMETERS
    // Each name is the one in the file; c_group_a[K] holds c_group_a_K.
    real vdda;                            // V, full scale
    real vref;                            // V, nominal
    real c_group_a [0:13];                // fF
    real c_group_b [0:13];                // fF
    real c_total_a;                       // fF
    real c_total_b;                       // fF
    real c_comp_a;                        // fF
    real c_comp_b;                        // fF
    real c_nonswitched_a;                 // fF
    real c_nonswitched_b;                 // fF
    real q_injection_a;                   // fC
    real q_injection_b;                   // fC
    real c_injection_a;                   // fF
    real c_injection_b;                   // fF
    real c_injection2_a;                  // fF/V
    real c_injection2_b;                  // fF/V
    real leak_conductance_a;              // nS
    real leak_conductance_b;              // nS
    real leak_current_a;                  // nA
    real leak_current_b;                  // nA
    real q_reference_b;                   // fC
    real cmp_offset_mv;                   // mV
    real cmp_trim_step_mv;                // mV
    /* verilator lint_off UNUSEDSIGNAL */
    int  cmp_trim_code;                   // trim[4:0], read by the drivers alone
    /* verilator lint_on UNUSEDSIGNAL */
    real cmp_noise_uv;                    // uV rms, 0 when the file leaves it out
    bit  noise_measured;                  // the file gives cmp_noise_uv
    real cmp_delay_t0_ns;                 // ns
    real cmp_delay_tau_ns;                // ns
    real capture_setup_ns;                // ns
    bit  loaded = 1'b0;

    // FILE CONTENTS
    string path;
    string names [$];
    real   values [$];
    bit    used [$];
    string words [$];                     // of one line; Icarus 13 crashes on an automatic queue

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // sign, digits with an optional point, optional exponent, nothing else
    function automatic bit is_number(input string word);
        int i;
        int digits;
        i = 0;
        digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-"))
            i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-"))
                i++;
            digits = 0;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == word.len();
    endfunction

    function automatic bit is_space(input byte character);
        return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
    endfunction

    function automatic real take(input string name);
        for (int i = 0; i < names.size(); i++)
            if (names[i] == name) begin
                used[i] = 1'b1;
                return values[i];
            end
        $fatal(1, "lavra_model: %s has no %s", path, name);
        return 0.0;
    endfunction

    function automatic bit given(input string name);
        foreach (names[i])
            if (names[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic read_file();
        int    file;
        int    number;
        int    start;
        string line;
        string first;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lavra_model: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            while (line.len() > 0 && is_space(line[line.len() - 1]))
                line = line.substr(0, line.len() - 2);

            // words of the line
            words.delete();
            start = -1;
            for (int i = 0; i <= line.len(); i++)
                if (i == line.len() || is_space(line[i])) begin
                    if (start >= 0)
                        words.push_back(line.substr(start, i - 1));
                    start = -1;
                end else if (start < 0) begin
                    start = i;
                end

            if (words.size() == 0)
                continue;
            first = words[0];
            if (first[0] == "#")
                continue;
            if (words.size() != 2 || !is_number(words[1]))
                $fatal(1, "lavra_model: %s:%0d: expected 'name value', got '%s'", path, number, line);
            foreach (names[i])
                if (names[i] == first)
                    $fatal(1, "lavra_model: %s:%0d: %s given twice", path, number, first);
            names.push_back(first);
            values.push_back(words[1].atoreal());
            used.push_back(1'b0);
        end
        $fclose(file);
    endtask

    // CHECKS
    // c_nonswitched is the rest of c_total; the margin takes the rounding of six-digit values.
    task automatic check_plate(input string plate, input real total, input real groups, input real comp,
                               input real nonswitched);
        real rest;
        if (total <= 0.0 || comp < 0.0)
            $fatal(1, "lavra_model: %s: c_total_%s must be positive and c_comp_%s not negative", path, plate, plate);
        rest = total - groups - comp - nonswitched;
        if (rest > 1e-4 * total || rest < -1e-4 * total)
            $fatal(1, "lavra_model: %s: c_total_%s %.4f fF is not the groups' %.4f + c_comp_%s %.4f + c_nonswitched_%s %.4f",
                   path, plate, total, groups, plate, comp, plate, nonswitched);
    endtask

    // READING
    initial begin
        real groups_a;
        real groups_b;
        real trim_code;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "lavra_model: no parameter file, give +params=FILE");
        read_file();

        vdda = take("vdda");
        vref = take("vref");
        groups_a = 0.0;
        groups_b = 0.0;
        for (int k = 0; k < 14; k++) begin
            c_group_a[k] = take($sformatf("c_group_a_%0d", k));
            c_group_b[k] = take($sformatf("c_group_b_%0d", k));
            groups_a += c_group_a[k];
            groups_b += c_group_b[k];
        end
        c_total_a          = take("c_total_a");
        c_total_b          = take("c_total_b");
        c_comp_a           = take("c_comp_a");
        c_comp_b           = take("c_comp_b");
        c_nonswitched_a    = take("c_nonswitched_a");
        c_nonswitched_b    = take("c_nonswitched_b");
        q_injection_a      = take("q_injection_a");
        q_injection_b      = take("q_injection_b");
        c_injection_a      = take("c_injection_a");
        c_injection_b      = take("c_injection_b");
        c_injection2_a     = take("c_injection2_a");
        c_injection2_b     = take("c_injection2_b");
        leak_conductance_a = take("leak_conductance_a");
        leak_conductance_b = take("leak_conductance_b");
        leak_current_a     = take("leak_current_a");
        leak_current_b     = take("leak_current_b");
        q_reference_b      = take("q_reference_b");
        cmp_offset_mv      = take("cmp_offset_mv");
        cmp_trim_step_mv   = take("cmp_trim_step_mv");
        trim_code          = take("cmp_trim_code");
        noise_measured     = given("cmp_noise_uv");
        cmp_noise_uv       = noise_measured ? take("cmp_noise_uv") : 0.0;
        cmp_delay_t0_ns    = take("cmp_delay_t0_ns");
        cmp_delay_tau_ns   = take("cmp_delay_tau_ns");
        capture_setup_ns   = take("capture_setup_ns");

        foreach (names[i])
            if (!used[i])
                $fatal(1, "lavra_model: %s: unknown parameter %s", path, names[i]);

        if (vdda <= 0.0)
            $fatal(1, "lavra_model: %s: vdda must be positive", path);
        check_plate("a", c_total_a, groups_a, c_comp_a, c_nonswitched_a);
        check_plate("b", c_total_b, groups_b, c_comp_b, c_nonswitched_b);
        if (trim_code < 0.0 || trim_code > 31.0 || trim_code != $floor(trim_code))
            $fatal(1, "lavra_model: %s: cmp_trim_code %g is no trim code from 0 to 31", path, trim_code);
        cmp_trim_code = $rtoi(trim_code);
        if (cmp_noise_uv < 0.0 || cmp_delay_tau_ns < 0.0)
            $fatal(1, "lavra_model: %s: cmp_noise_uv and cmp_delay_tau_ns must not be negative", path);

        loaded = 1'b1;
    end

endmodule
