// ==============================================================================
// model_run.sv   Batch runner of the CITAR cell model
// ==============================================================================

`timescale 1ns / 1ps

module model_run;

    // ==========================================================================
    // Model and settings
    // ==========================================================================

    wire [15:0] unused_resp;

    citar_macro_model model (
        .CH   (16'h0000),
        .CEN  (1'b0),
        .ROW  (3'd0),
        .EVAL (1'b0),
        .READ (1'b0),
        .OE   (1'b0),
        .RESP (unused_resp)
    );

    localparam int DEVICES   = 66;
    localparam int MAX_CELLS = 1_000_000;

    string params_path;
    string challenges_path;
    string devices_path;
    string out_path;
    int    cell_count = 1000;
    int    read_count = 1;
    int    seed       = 1;
    bit    from_devices;

    string role_names [0:6] = '{"inverter_nmos", "inverter_pmos", "switch_nmos", "switch_pmos",
                                "disabled_inverter_nmos", "disabled_inverter_pmos", "precharge"};

    string       parameter_names [$];
    bit          parameter_seen  [$];
    logic [15:0] challenges      [$];

    int  device_line   [$];
    int  device_cell   [$];
    bit  device_right  [$];
    int  device_column [$];
    int  device_role   [$];
    real device_delvto [$];
    real device_factuo [$];
    real device_width  [$];
    real device_length [$];
    int  device_order  [];
    int  cell_start    [];

    // ==========================================================================
    // Text helpers
    // ==========================================================================

    function automatic string before_comment(string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] == "#")
                return line.substr(0, index - 1);
        return line;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_count_text(string text);
        if (text.len() == 0 || text.len() > 9)
            return 1'b0;
        for (int index = 0; index < text.len(); index++)
            if (!is_digit(text[index]))
                return 1'b0;
        return 1'b1;
    endfunction

    // Decimal number with optional sign, fraction and exponent. Anything else,
    // including trailing text that atoreal would drop, is refused.
    function automatic bit is_real_text(string text);
        int index  = 0;
        int digits = 0;

        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && is_digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            digits = 0;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return index == text.len();
    endfunction

    function automatic bit is_hex_text(string text);
        byte character;

        if (text.len() == 0 || text.len() > 4)
            return 1'b0;
        for (int index = 0; index < text.len(); index++) begin
            character = text[index];
            if (!is_digit(character) && !(character >= "a" && character <= "f")
                                     && !(character >= "A" && character <= "F"))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic int role_index(string name);
        if (name == "inverter_nmos")          return model.INVERTER_NMOS;
        if (name == "inverter_pmos")          return model.INVERTER_PMOS;
        if (name == "switch_nmos")            return model.SWITCH_NMOS;
        if (name == "switch_pmos")            return model.SWITCH_PMOS;
        if (name == "disabled_inverter_nmos") return model.DISABLED_INVERTER_NMOS;
        if (name == "disabled_inverter_pmos") return model.DISABLED_INVERTER_PMOS;
        if (name == "precharge")              return model.PRECHARGE;
        return -1;
    endfunction

    // column_offset_left_3 is bit 3, column_offset_right_3 bit 11
    function automatic int column_bit(string name);
        string side;
        string column;

        side   = name.substr(14, name.len() - 3);
        column = name.substr(name.len() - 1, name.len() - 1);
        return (side == "right" ? 8 : 0) + column.atoi();
    endfunction

    // Both names of an inverter device give the same number, so that the
    // device can be listed only once.
    function automatic int device_number(bit right, int column, int role);
        case (role)
            model.INVERTER_NMOS, model.DISABLED_INVERTER_NMOS: return (right * 8 + column) * 4;
            model.INVERTER_PMOS, model.DISABLED_INVERTER_PMOS: return (right * 8 + column) * 4 + 1;
            model.SWITCH_NMOS:                                 return (right * 8 + column) * 4 + 2;
            model.SWITCH_PMOS:                                 return (right * 8 + column) * 4 + 3;
            default:                                           return 64 + right;
        endcase
    endfunction

    // ==========================================================================
    // Plusargs
    // ==========================================================================

    task automatic count_plusarg(string name, inout int value, input int least);
        string text;

        if ($value$plusargs({name, "=%s"}, text)) begin
            if (!is_count_text(text))
                $fatal(1, "model_run: +%s=%s is not a whole number", name, text);
            value = text.atoi();
            if (value < least)
                $fatal(1, "model_run: +%s must be at least %0d, got %0d", name, least, value);
        end
    endtask

    task automatic read_plusargs();
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model_run: +params=FILE is missing");
        if (!$value$plusargs("challenges=%s", challenges_path))
            $fatal(1, "model_run: +challenges=FILE is missing");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_run: +out=FILE is missing");
        from_devices = $value$plusargs("devices=%s", devices_path);
        if (from_devices && $test$plusargs("cells="))
            $fatal(1, "model_run: +cells is not taken with +devices, whose file sets the cells");

        count_plusarg("cells", cell_count, 1);
        count_plusarg("reads", read_count, 1);
        count_plusarg("seed", seed, 0);
        if (cell_count > MAX_CELLS)
            $fatal(1, "model_run: +cells=%0d is over %0d", cell_count, MAX_CELLS);
    endtask

    function automatic int open_input(string path, string what);
        int file;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open %s file %s", what, path);
        return file;
    endfunction

    // ==========================================================================
    // Parameter file
    // ==========================================================================

    task automatic list_parameters();
        parameter_names.push_back("wf");
        parameter_names.push_back("offset");
        parameter_names.push_back("noise");
        parameter_names.push_back("unbalance");
        for (int branch = 0; branch < 8; branch++)
            parameter_names.push_back($sformatf("column_offset_left_%0d", branch));
        for (int branch = 0; branch < 8; branch++)
            parameter_names.push_back($sformatf("column_offset_right_%0d", branch));
        foreach (role_names[index]) parameter_names.push_back({"weight_", role_names[index]});
        foreach (role_names[index]) parameter_names.push_back({"idgm_", role_names[index]});
        foreach (role_names[index]) parameter_names.push_back({"kw_", role_names[index]});
        foreach (role_names[index]) parameter_names.push_back({"kl_", role_names[index]});
        parameter_names.push_back("width_nmos");
        parameter_names.push_back("length_nmos");
        parameter_names.push_back("width_pmos");
        parameter_names.push_back("length_pmos");
        parameter_names.push_back("sigma_delvto_nmos");
        parameter_names.push_back("sigma_delvto_pmos");
        parameter_names.push_back("sigma_factuo_nmos");
        parameter_names.push_back("sigma_factuo_pmos");
        parameter_names.push_back("sigma_dw");
        parameter_names.push_back("sigma_dl");
        foreach (parameter_names[index]) parameter_seen.push_back(1'b0);
    endtask

    task automatic set_parameter(string name, real value, string place);
        if (name == "wf" && (value < 0.0 || value > 1.0))
            $fatal(1, "model_run: %s: wf must lie in 0..1, got %g", place, value);
        if ((name == "noise" || name.substr(0, 5) == "sigma_") && value < 0.0)
            $fatal(1, "model_run: %s: %s must not be negative, got %g", place, name, value);
        if ((name.substr(0, 5) == "width_" || name.substr(0, 6) == "length_") && value <= 0.0)
            $fatal(1, "model_run: %s: %s must be positive, got %g", place, name, value);

        if (name.substr(0, 13) == "column_offset_")
            model.column_offset[column_bit(name)] = value;
        else if (name.substr(0, 6) == "weight_")
            model.weight[role_index(name.substr(7, name.len() - 1))] = value;
        else if (name.substr(0, 4) == "idgm_")
            model.idgm[role_index(name.substr(5, name.len() - 1))] = value;
        else if (name.substr(0, 2) == "kw_")
            model.kw[role_index(name.substr(3, name.len() - 1))] = value;
        else if (name.substr(0, 2) == "kl_")
            model.kl[role_index(name.substr(3, name.len() - 1))] = value;
        else if (name == "wf")                model.wf                = value;
        else if (name == "offset")            model.offset            = value;
        else if (name == "noise")             model.noise             = value;
        else if (name == "unbalance")         model.unbalance         = value;
        else if (name == "width_nmos")        model.width_nmos        = value;
        else if (name == "length_nmos")       model.length_nmos       = value;
        else if (name == "width_pmos")        model.width_pmos        = value;
        else if (name == "length_pmos")       model.length_pmos       = value;
        else if (name == "sigma_delvto_nmos") model.sigma_delvto_nmos = value;
        else if (name == "sigma_delvto_pmos") model.sigma_delvto_pmos = value;
        else if (name == "sigma_factuo_nmos") model.sigma_factuo_nmos = value;
        else if (name == "sigma_factuo_pmos") model.sigma_factuo_pmos = value;
        else if (name == "sigma_dw")          model.sigma_dw          = value;
        else if (name == "sigma_dl")          model.sigma_dl          = value;
        else
            $fatal(1, "model_run: %s: no setting for parameter '%s'", place, name);
    endtask

    task automatic read_parameters();
        int    file;
        int    line_number = 0;
        int    fields;
        int    found;
        string line;
        string name;
        string text;
        string extra;
        string place;

        list_parameters();
        file = open_input(params_path, "parameter");
        while ($fgets(line, file) > 0) begin
            line_number++;
            place  = $sformatf("%s:%0d", params_path, line_number);
            fields = $sscanf(before_comment(line), "%s %s %s", name, text, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "model_run: %s: expected 'name value', found %0d fields", place, fields);

            found = -1;
            foreach (parameter_names[index])
                if (parameter_names[index] == name)
                    found = index;
            if (found < 0)
                $fatal(1, "model_run: %s: unknown parameter '%s'", place, name);
            if (parameter_seen[found])
                $fatal(1, "model_run: %s: parameter '%s' given twice", place, name);
            if (!is_real_text(text))
                $fatal(1, "model_run: %s: value '%s' of %s is not a number", place, text, name);

            parameter_seen[found] = 1'b1;
            set_parameter(name, text.atoreal(), place);
        end
        $fclose(file);

        foreach (parameter_names[index])
            if (!parameter_seen[index])
                $fatal(1, "model_run: %s: parameter '%s' is missing", params_path, parameter_names[index]);
    endtask

    // ==========================================================================
    // Challenge file
    // ==========================================================================

    task automatic read_challenges();
        int    file;
        int    line_number = 0;
        int    fields;
        int    word;
        string line;
        string text;
        string extra;

        file = open_input(challenges_path, "challenge");
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = $sscanf(before_comment(line), "%s %s", text, extra);
            if (fields <= 0)
                continue;
            if (text.len() > 2 && (text.substr(0, 1) == "0x" || text.substr(0, 1) == "0X"))
                text = text.substr(2, text.len() - 1);
            if (fields != 1 || !is_hex_text(text))
                $fatal(1, "model_run: %s:%0d: expected one 16-bit hex challenge, found '%s' in %0d fields",
                       challenges_path, line_number, text, fields);
            word = text.atohex();
            challenges.push_back(word[15:0]);
        end
        $fclose(file);

        if (challenges.size() == 0)
            $fatal(1, "model_run: %s holds no challenge", challenges_path);
    endtask

    // ==========================================================================
    // Device file
    // ==========================================================================

    task automatic real_field(string text, string place, output real value);
        if (!is_real_text(text))
            $fatal(1, "model_run: %s: '%s' is not a number", place, text);
        value = text.atoreal();
    endtask

    task automatic read_devices();
        int    file;
        int    line_number = 0;
        int    fields;
        int    role;
        string line;
        string place;
        string cell_text;
        string side;
        string column;
        string role_name;
        string delvto_text;
        string factuo_text;
        string width_text;
        string length_text;
        string extra;
        real   delvto;
        real   factuo;
        real   width;
        real   length;

        file = open_input(devices_path, "device");
        while ($fgets(line, file) > 0) begin
            line_number++;
            place  = $sformatf("%s:%0d", devices_path, line_number);
            fields = $sscanf(before_comment(line), "%s %s %s %s %s %s %s %s %s",
                             cell_text, side, column, role_name, delvto_text,
                             factuo_text, width_text, length_text, extra);
            if (fields <= 0)
                continue;
            if (fields != 8)
                $fatal(1, "model_run: %s: expected 'cell side column role delvto factuo w l', found %0d fields",
                       place, fields);

            if (!is_count_text(cell_text) || cell_text.atoi() >= MAX_CELLS)
                $fatal(1, "model_run: %s: cell '%s' is not a number in 0..%0d", place, cell_text, MAX_CELLS - 1);
            if (side != "left" && side != "right")
                $fatal(1, "model_run: %s: side '%s' is neither left nor right", place, side);
            if (column.len() != 1 || column[0] < "0" || column[0] > "7")
                $fatal(1, "model_run: %s: column '%s' is not in 0..7", place, column);
            role = role_index(role_name);
            if (role < 0)
                $fatal(1, "model_run: %s: unknown role '%s'", place, role_name);
            if (role == model.PRECHARGE && column != "0")
                $fatal(1, "model_run: %s: a precharge device takes column 0, got %s", place, column);
            real_field(delvto_text, place, delvto);
            real_field(factuo_text, place, factuo);
            real_field(width_text,  place, width);
            real_field(length_text, place, length);
            if (factuo <= 0.0 || width <= 0.0 || length <= 0.0)
                $fatal(1, "model_run: %s: factuo, w and l must be positive", place);

            device_line.push_back(line_number);
            device_cell.push_back(cell_text.atoi());
            device_right.push_back(side == "right");
            device_column.push_back(column.atoi());
            device_role.push_back(role);
            device_delvto.push_back(delvto);
            device_factuo.push_back(factuo);
            device_width.push_back(width);
            device_length.push_back(length);
        end
        $fclose(file);

        if (device_cell.size() == 0)
            $fatal(1, "model_run: %s lists no device", devices_path);
    endtask

    // Lines are grouped by cell with a counting sort, so that every cell is
    // built in one pass over its own devices.
    task automatic group_devices();
        int fill [];
        int line;
        int number;
        bit listed [0:DEVICES-1];

        cell_count = 0;
        foreach (device_cell[index])
            if (device_cell[index] + 1 > cell_count)
                cell_count = device_cell[index] + 1;

        cell_start   = new[cell_count + 1];
        fill         = new[cell_count];
        device_order = new[device_cell.size()];
        foreach (cell_start[cell_index])
            cell_start[cell_index] = 0;
        foreach (device_cell[index])
            cell_start[device_cell[index] + 1] += 1;
        for (int cell_index = 0; cell_index < cell_count; cell_index++) begin
            cell_start[cell_index + 1] += cell_start[cell_index];
            fill[cell_index] = cell_start[cell_index];
        end
        foreach (device_cell[index]) begin
            device_order[fill[device_cell[index]]] = index;
            fill[device_cell[index]] += 1;
        end

        for (int cell_index = 0; cell_index < cell_count; cell_index++) begin
            for (int device = 0; device < DEVICES; device++)
                listed[device] = 1'b0;
            for (int position = cell_start[cell_index]; position < cell_start[cell_index + 1]; position++) begin
                line   = device_order[position];
                number = device_number(device_right[line], device_column[line], device_role[line]);
                if (listed[number])
                    $fatal(1, "model_run: %s:%0d: device listed twice in cell %0d",
                           devices_path, device_line[line], cell_index);
                listed[number] = 1'b1;
            end
        end
    endtask

    // The device file gives drawn W and L, and the model takes their change
    // from the nominal size of the channel type.
    task automatic load_cell(int cell_index);
        int  line;
        bit  p_channel;
        real dw;
        real dl;

        model.clear_cell(model.SCRATCH);
        for (int position = cell_start[cell_index]; position < cell_start[cell_index + 1]; position++) begin
            line      = device_order[position];
            p_channel = model.p_channel(device_role[line]);
            dw = device_width[line]  - (p_channel ? model.width_pmos  : model.width_nmos);
            dl = device_length[line] - (p_channel ? model.length_pmos : model.length_nmos);
            model.add_device(model.SCRATCH, device_right[line], device_column[line], device_role[line],
                             device_delvto[line], device_factuo[line], dw, dl);
        end
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        int  out;
        real mf_clean;
        real mf;

        read_plusargs();
        read_parameters();
        read_challenges();
        if (from_devices) begin
            read_devices();
            group_devices();
        end

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_run: cannot write %s", out_path);

        for (int cell_index = 0; cell_index < cell_count; cell_index++) begin
            if (from_devices)
                load_cell(cell_index);
            else
                model.draw_cell(model.SCRATCH, seed, cell_index);
            model.seed_noise(seed, cell_index);

            foreach (challenges[index]) begin
                mf_clean = model.margin(model.SCRATCH, challenges[index]);
                for (int read = 0; read < read_count; read++) begin
                    mf = read == 0 ? mf_clean : mf_clean + model.noise_sample();
                    $fwrite(out, "%0d %04h %0d %0d %.6e\n", cell_index, challenges[index], read, mf > 0.0, mf);
                end
            end
        end

        $fclose(out);
        $finish(0);
    end

endmodule
