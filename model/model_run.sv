// ---------------------------------------------------------------------------
// model_run.sv   loop model run from a parameter file
// ---------------------------------------------------------------------------

module model_run;

    loop_model loop ();

    localparam int FIGURES = 39;

    int  periods;
    bit  seen [FIGURES];
    bit  drive_bits [];
    real noise_values [];

    // Fields of the last line split
    string fields [3];
    int    field_count;

    // -----------------------------------------------------------------------
    // Names
    // -----------------------------------------------------------------------

    function automatic string figure_name(int index);
        case (index)
            0:  return "tper";
            1:  return "periods";
            2:  return "ugf1_hz";
            3:  return "ugf2_hz";
            4:  return "leak1";
            5:  return "leak2";
            6:  return "range1_a";
            7:  return "range2_a";
            8:  return "offset1_a";
            9:  return "offset2_a";
            10: return "cmp_offset_a";
            11: return "dac1_high_a";
            12: return "dac1_low_a";
            13: return "dac1_zero_a";
            14: return "dac2_high_a";
            15: return "dac2_low_a";
            16: return "dac2_zero_a";
            17: return "window_start_s";
            18: return "window_width_s";
            19: return "input_dc_a";
            20: return "input_amp_a";
            21: return "input_freq_hz";
            22: return "x1_init_a";
            23: return "x2_init_a";
            24: return "jitter_rms_s";
            25: return "jitter_seed";
            26: return "out1_k2_per_a";
            27: return "out1_k3_per_a2";
            28: return "loss1_k1";
            29: return "loss1_k2_per_a";
            30: return "loss1_k3_per_a2";
            31: return "loss1_span_a";
            32: return "loss2_k1";
            33: return "loss2_k2_per_a";
            34: return "loss2_k3_per_a2";
            35: return "loss2_span_a";
            36: return "dac1_k1_per_a";
            37: return "dac1_k2_per_a2";
            38: return "dac1_follow";
            default: return "";
        endcase
    endfunction

    function automatic int figure_index(string name);
        for (int index = 0; index < FIGURES; index++)
            if (figure_name(index) == name)
                return index;
        return -1;
    endfunction

    // -----------------------------------------------------------------------
    // Text checks
    // -----------------------------------------------------------------------

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(byte character);
        return character == 8'h20 || (character >= 8'h09 && character <= 8'h0D);
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with digits on at least one
    // side of the point
    function automatic bit is_number(string text);
        int  position, digits, exponent;
        position = 0;
        digits   = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            exponent = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent++;
            end
            if (exponent == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_whole(string text);
        if (text.len() == 0 || text.len() > 9)
            return 0;
        for (int position = 0; position < text.len(); position++)
            if (!is_digit(text[position]))
                return 0;
        return 1;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // At most three fields are kept, and a '#' comment is dropped
    task automatic split(string line);
        int position, start;
        field_count = 0;
        position = 0;
        while (position < line.len() && line[position] != "#") begin
            if (is_space(line[position])) begin
                position++;
            end else begin
                start = position;
                while (position < line.len() && !is_space(line[position]) && line[position] != "#")
                    position++;
                if (field_count < 3)
                    fields[field_count] = line.substr(start, position - 1);
                field_count++;
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------

    task automatic set_figure(string where, string name, string text);
        int  index;
        real value;

        index = figure_index(name);
        if (index < 0)
            $fatal(1, "model_run: %s: unknown name \"%s\"", where, name);
        if (seen[index])
            $fatal(1, "model_run: %s: \"%s\" is given twice", where, name);
        seen[index] = 1;

        if (index == 1 || index == 25) begin
            if (!is_whole(text))
                $fatal(1, "model_run: %s: %s must be a whole number, got \"%s\"",
                       where, name, text);
        end else if (!is_number(text)) begin
            $fatal(1, "model_run: %s: %s must be a number, got \"%s\"", where, name, text);
        end
        value = text.atoreal();
        if (!(magnitude(value) < 1.0e300))
            $fatal(1, "model_run: %s: %s is out of range, got \"%s\"", where, name, text);

        case (index)
            0:  loop.tper            = value;
            1:  periods              = text.atoi();
            2:  loop.ugf1_hz         = value;
            3:  loop.ugf2_hz         = value;
            4:  loop.leak1           = value;
            5:  loop.leak2           = value;
            6:  loop.range1_a        = value;
            7:  loop.range2_a        = value;
            8:  loop.offset1_a       = value;
            9:  loop.offset2_a       = value;
            10: loop.cmp_offset_a    = value;
            11: loop.dac1_high_a     = value;
            12: loop.dac1_low_a      = value;
            13: loop.dac1_zero_a     = value;
            14: loop.dac2_high_a     = value;
            15: loop.dac2_low_a      = value;
            16: loop.dac2_zero_a     = value;
            17: loop.window_start_s  = value;
            18: loop.window_width_s  = value;
            19: loop.input_dc_a      = value;
            20: loop.input_amp_a     = value;
            21: loop.input_freq_hz   = value;
            22: loop.x1              = value;
            23: loop.x2              = value;
            24: loop.jitter_rms_s    = value;
            25: loop.jitter_seed     = longint'(text.atoi());
            26: loop.out1_k2_per_a   = value;
            27: loop.out1_k3_per_a2  = value;
            28: loop.loss1_k1        = value;
            29: loop.loss1_k2_per_a  = value;
            30: loop.loss1_k3_per_a2 = value;
            31: loop.loss1_span_a    = value;
            32: loop.loss2_k1        = value;
            33: loop.loss2_k2_per_a  = value;
            34: loop.loss2_k3_per_a2 = value;
            35: loop.loss2_span_a    = value;
            36: loop.dac1_k1_per_a   = value;
            37: loop.dac1_k2_per_a2  = value;
            38: loop.dac1_follow     = value;
        endcase
    endtask

    task automatic read_parameters(string path);
        int    file, number;
        string line, where;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open parameter file \"%s\"", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            where = $sformatf("%s line %0d", path, number);
            split(line);
            if (field_count == 0)
                continue;
            if (field_count != 2)
                $fatal(1, "model_run: %s: expected \"name value\", got %0d fields", where,
                       field_count);
            set_figure(where, fields[0], fields[1]);
        end
        $fclose(file);

        for (int index = 0; index < FIGURES; index++)
            if (!seen[index])
                $fatal(1, "model_run: %s: no value for \"%s\"", path, figure_name(index));
    endtask

    task automatic check_parameters(string path);
        real step_s;
        step_s = loop.tper / loop.STEPS;
        if (!(loop.tper > 0.0))
            $fatal(1, "model_run: %s: tper must be more than 0", path);
        if (periods < 1)
            $fatal(1, "model_run: %s: periods must be 1 or more", path);
        if (!(loop.ugf1_hz > 0.0) || !(loop.ugf2_hz > 0.0))
            $fatal(1, "model_run: %s: ugf1_hz and ugf2_hz must be more than 0", path);
        if (!(loop.range1_a > 0.0) || !(loop.range2_a > 0.0))
            $fatal(1, "model_run: %s: range1_a and range2_a must be more than 0", path);
        if (!(loop.loss1_span_a > 0.0) || !(loop.loss2_span_a > 0.0))
            $fatal(1, "model_run: %s: loss1_span_a and loss2_span_a must be more than 0", path);
        if (!(loop.window_start_s >= 0.0 && loop.window_start_s < loop.tper))
            $fatal(1, "model_run: %s: window_start_s must lie in 0 <= start < tper", path);
        if (!(loop.window_width_s > 0.0 && loop.window_width_s <= loop.tper))
            $fatal(1, "model_run: %s: window_width_s must lie in 0 < width <= tper", path);
        if (!(loop.jitter_rms_s >= 0.0 && loop.jitter_rms_s <= step_s))
            $fatal(1, "model_run: %s: jitter_rms_s must lie in 0 to tper/16", path);
        if (!(loop.input_freq_hz >= 0.0))
            $fatal(1, "model_run: %s: input_freq_hz must not be negative", path);

        // The leak series in loop_model converges fast only below this
        if (magnitude(2.0 * loop.PI * loop.ugf1_hz * loop.leak1 * step_s) > 0.5
                || magnitude(2.0 * loop.PI * loop.ugf2_hz * loop.leak2 * step_s) > 0.5)
            $fatal(1, "model_run: %s: leak1 or leak2 is too large for a step of tper/16", path);

        if (magnitude(loop.x1) > loop.range1_a || magnitude(loop.x2) > loop.range2_a)
            $fatal(1, "model_run: %s: x1_init_a or x2_init_a lies outside its range", path);
    endtask

    // -----------------------------------------------------------------------
    // Noise and drive files
    // -----------------------------------------------------------------------

    task automatic read_noise(string path);
        int    file, number, filled;
        string line, text;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open noise file \"%s\"", path);
        noise_values = new [periods];
        number = 0;
        filled = 0;
        while (filled < periods && $fgets(line, file) != 0) begin
            number++;
            split(line);
            if (field_count == 0)
                continue;
            text = fields[0];
            if (field_count != 1 || !is_number(text))
                $fatal(1, "model_run: %s line %0d: expected one number in amperes", path, number);

            // Icarus reads 0 from atoreal() on an array element, so a copy is taken
            noise_values[filled] = text.atoreal();
            filled++;
        end
        $fclose(file);
        if (filled < periods)
            $fatal(1, "model_run: %s holds %0d values, %0d needed", path, filled, periods);
    endtask

    task automatic read_drive(string path);
        int file, character, filled, line;
        bit comment;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open drive file \"%s\"", path);
        drive_bits = new [periods];
        filled  = 0;
        line    = 1;
        comment = 0;
        character = $fgetc(file);
        while (character >= 0 && filled < periods) begin
            if (character == "\n") begin
                comment = 0;
                line++;
            end else if (comment || is_space(byte'(character))) begin
            end else if (character == "#") begin
                comment = 1;
            end else if (character == "0" || character == "1") begin
                drive_bits[filled] = character == "1";
                filled++;
            end else begin
                $fatal(1, "model_run: %s line %0d: expected '0' or '1', got \"%c\"",
                       path, line, byte'(character));
            end
            character = $fgetc(file);
        end
        $fclose(file);
        if (filled < periods)
            $fatal(1, "model_run: %s holds %0d bits, %0d needed", path, filled, periods);
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        string params_path, bits_path, states_path, noise_path, drive_path;
        int    bits_file, states_file;
        bit    drive, decision;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model_run: +params=FILE is required");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "model_run: +bits=FILE is required");

        read_parameters(params_path);
        check_parameters(params_path);
        if ($value$plusargs("noise=%s", noise_path))
            read_noise(noise_path);
        drive = $value$plusargs("drive=%s", drive_path);
        if (drive)
            read_drive(drive_path);

        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0)
            $fatal(1, "model_run: cannot write bitstream file \"%s\"", bits_path);
        states_file = 0;
        if ($value$plusargs("states=%s", states_path)) begin
            states_file = $fopen(states_path, "w");
            if (states_file == 0)
                $fatal(1, "model_run: cannot write states file \"%s\"", states_path);
            $fdisplay(states_file, "# period bs x1_a x2_a");
        end

        loop.configure();

        for (int n = 0; n < periods; n++) begin
            decision = drive ? drive_bits[n] : loop.compare();
            if (states_file != 0)
                $fdisplay(states_file, "%0d %0d %.17g %.17g", n, decision, loop.x1, loop.x2);
            $fwrite(bits_file, "%0d", decision);
            if (n % 64 == 63 || n == periods - 1)
                $fwrite(bits_file, "\n");

            if (noise_values.size() > 0)
                loop.noise_a = noise_values[n];
            loop.run_period(decision);
        end

        $fclose(bits_file);
        if (states_file != 0)
            $fclose(states_file);
        $display("model_run: done, %0d periods", periods);
        $finish;
    end

endmodule
