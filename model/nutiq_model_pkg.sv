`timescale 1ps / 1fs

// Fit of one corner, trace file and assertion counts shared by the model's modules
package nutiq_model_pkg;

    localparam int BANDS = 32;
    localparam int RING_POINTS = 5;
    localparam int DTC_CODES = 256;
    localparam int TRIM_CODES = 256;

    // keys of the fit file, each with its number of indexed entries (1 for a plain key)
    localparam int KEYS = 27;

    function automatic string key_name(input int key);
        case (key)
            0: return "vdd_v";
            1: return "vpreset_v";
            2: return "ring_vctrl_v";
            3: return "ring_f_hz";
            4: return "ring_supply_sens";
            5: return "div_delay_s";
            6: return "dtc_offset_s";
            7: return "dtc_lsb_s";
            8: return "dtc_inl_s";
            9: return "dtc_supply_s_per_v";
            10: return "cp_up_a";
            11: return "cp_dn_a";
            12: return "cp_gear_ratio";
            13: return "pfd_reset_s";
            14: return "pfd_offset_s";
            15: return "filter_r_ohm";
            16: return "filter_c1_f";
            17: return "filter_c2_f";
            18: return "preset_r_ohm";
            19: return "bbpd_offset_s";
            20: return "bbpd_latency_cycles";
            21: return "window_early_s";
            22: return "window_late_s";
            23: return "ring_vctrl_inner_v";
            24: return "ring_f_inner_hz";
            25: return "trim_shift_s";
            26: return "pfd_offset_gear_s";
            default: return "";
        endcase
    endfunction

    function automatic int key_size(input int key);
        case (key)
            2: return 3;
            3: return BANDS * 3;
            6: return 2;
            7: return 2;
            8: return 2 * DTC_CODES;
            10: return 4;
            11: return 4;
            23: return 2;
            24: return BANDS * 2;
            25: return TRIM_CODES;
            default: return 1;
        endcase
    endfunction

    localparam int ENTRIES = 962;

    string corner;
    real   entry [0:ENTRIES-1];
    bit    seen  [0:ENTRIES-1];

    int trace_fd;
    int error_count;
    int warning_count;

    function automatic int key_base(input int key);
        int base = 0;
        for (int k = 0; k < key; k++)
            base += key_size(k);
        return base;
    endfunction

    function automatic int key_number(input string name);
        for (int k = 0; k < KEYS; k++)
            if (key_name(k) == name)
                return k;
        return -1;
    endfunction

    function automatic real fit(input string name, input int index = 0);
        int key = key_number(name);
        if (key < 0 || index < 0 || index >= key_size(key))
            $fatal(1, "fit: no entry %s %0d", name, index);
        return entry[key_base(key) + index];
    endfunction

    // read name value or name index value lines; # starts a comment
    task automatic load_fit(input string path);
        int fd, count, key, index, cut, line_number;
        string line;
        logic [8*64-1:0] word [0:3];
        string name, first, second;
        real value;
        bit have_corner = 0;

        if (key_base(KEYS) != ENTRIES)
            $fatal(1, "fit: key table holds %0d entries, not %0d", key_base(KEYS), ENTRIES);
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "fit: cannot open %s", path);
        for (int i = 0; i < ENTRIES; i++)
            seen[i] = 0;

        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" && cut == line.len())
                    cut = i;
            if (cut == 0)
                line = "";
            else
                line = line.substr(0, cut - 1);

            // A short line can give -1 rather than the count of fields read, so the forms
            // are tried from the longest down.
            if ($sscanf(line, "%s %s %s %s", word[0], word[1], word[2], word[3]) == 4)
                $fatal(1, "fit: %s line %0d has too many fields", path, line_number);
            if ($sscanf(line, "%s %s %s", word[0], word[1], word[2]) == 3)
                count = 3;
            else if ($sscanf(line, "%s %s", word[0], word[1]) == 2)
                count = 2;
            else if ($sscanf(line, "%s", word[0]) == 1)
                $fatal(1, "fit: %s line %0d has a key without a value", path, line_number);
            else
                continue;

            name = word[0];
            first = word[1];
            if (name == "corner" && count == 2) begin
                corner = first;
                have_corner = 1;
                continue;
            end
            key = key_number(name);
            if (key < 0)
                $fatal(1, "fit: %s line %0d has an unknown key %s", path, line_number, name);
            if (count == 2) begin
                if (key_size(key) != 1)
                    $fatal(1, "fit: %s line %0d gives %s without its index", path, line_number, name);
                index = 0;
                second = first;
            end else begin
                if (key_size(key) == 1)
                    $fatal(1, "fit: %s line %0d gives %s an index", path, line_number, name);
                if ($sscanf(first, "%d", index) != 1 || index < 0 || index >= key_size(key))
                    $fatal(1, "fit: %s line %0d has a bad index for %s", path, line_number, name);
                second = word[2];
            end
            if ($sscanf(second, "%f", value) != 1)
                $fatal(1, "fit: %s line %0d has a bad value for %s", path, line_number, name);
            if (seen[key_base(key) + index])
                $fatal(1, "fit: %s line %0d repeats %s %0d", path, line_number, name, index);
            entry[key_base(key) + index] = value;
            seen[key_base(key) + index] = 1;
        end
        $fclose(fd);

        if (!have_corner)
            $fatal(1, "fit: %s has no corner", path);
        for (int k = 0; k < KEYS; k++)
            for (int i = 0; i < key_size(k); i++)
                if (!seen[key_base(k) + i])
                    $fatal(1, "fit: %s lacks %s %0d", path, key_name(k), i);
    endtask

    // assertion reports, counted and copied into the trace
    task automatic report_error(input real time_s, input string text);
        error_count++;
        $display("ERROR at %.6e s: %s", time_s, text);
        if (trace_fd != 0)
            $fdisplay(trace_fd, "error %.9e %s", time_s, text);
        if (error_count == 100)
            $fatal(1, "model: stopped after 100 errors");
    endtask

    task automatic report_warning(input real time_s, input string text);
        warning_count++;
        if (trace_fd != 0)
            $fdisplay(trace_fd, "warning %.9e %s", time_s, text);
    endtask

endpackage
