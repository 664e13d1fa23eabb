// Real-number model of the whole converter, one conversion on each rising clock edge.
module hompipe_model (
    input  logic        clk,
    input  real         vin,
    output logic [17:0] digits,   // stage 1 on [17:16] down to the flash on [1:0]
    output logic [17:0] raw       // the same digits with the pipeline's skew
);
    // PARAMETER TABLE
    localparam int COUNT = 43;

    string names [COUNT];
    real   values [COUNT];
    bit    given [COUNT];
    logic  loaded = 1'b0;   // set once the table is read, and the blocks then take their values
    bit    tracking = 1'b0;
    bit    noise = 1'b0;
    int    seed = 0;
    string parameter_path;

    initial begin
        int index;
        string cell_terms [11];
        index = 0;
        cell_terms = '{"gain", "jump", "offset", "cubic", "threshold_high", "threshold_low",
                       "amplify_time", "slew", "tau", "amplifier_noise", "sampling_noise"};
        names[index++] = "vref";
        foreach (cell_terms[term]) begin
            names[index++] = {"mdac1_", cell_terms[term]};
            names[index++] = {"mdac2_", cell_terms[term]};
            names[index++] = {"mdac3_", cell_terms[term]};
        end
        names[index++] = "input_gain";
        names[index++] = "input_delay";
        names[index++] = "input_a2";
        names[index++] = "input_a3";
        names[index++] = "input_frequency";
        names[index++] = "flash_threshold_high";
        names[index++] = "flash_threshold_middle";
        names[index++] = "flash_threshold_low";
        names[index++] = "trim_code";
        if (index != COUNT)
            $fatal(1, "the parameter table holds %0d names, not %0d", index, COUNT);

        // Without +model_parameters nothing is read here and the first edge stops the run. Images
        // built from every file in model/ hold an idle copy of this model, which must not stop the
        // back-end driver.
        if ($value$plusargs("model_parameters=%s", parameter_path))
            load();
    end

    function automatic int find(string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic bit ends_with(string name, string suffix);
        if (name.len() < suffix.len())
            return 1'b0;
        return name.substr(name.len() - suffix.len(), name.len() - 1) == suffix;
    endfunction

    function automatic bit needed(string name);
        if (name.len() > 6 && name.substr(0, 5) == "input_")
            return tracking;
        if (ends_with(name, "_noise"))
            return noise;
        return 1'b1;
    endfunction

    // Value of one parameter. A name this run does not need reads 0 (the transparent input
    // network and no noise).
    function automatic real parameter_value(string name);
        int index;
        index = find(name);
        if (index < 0)
            $fatal(1, "the model asked for an unknown parameter %s", name);
        if (!needed(name))
            return 0.0;
        return values[index];
    endfunction

    // A plain decimal number, with an optional sign, fraction and exponent.
    function automatic bit is_number(string text);
        int i;
        int digits_seen;
        i = 0;
        digits_seen = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits_seen++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits_seen++;
            end
        end
        if (digits_seen == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits_seen = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits_seen++;
            end
            if (digits_seen == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    task automatic load();
        int    file;
        int    row;
        int    fields;
        int    index;
        int    cut;
        string line;
        string name;
        string text;
        string extra;

        tracking = $test$plusargs("tracking=1");
        noise = $test$plusargs("noise=1");
        if (noise && !$value$plusargs("seed=%d", seed))
            $fatal(1, "+noise=1 needs a +seed=N");

        file = $fopen(parameter_path, "r");
        if (file == 0)
            $fatal(1, "cannot read the model parameters %s", parameter_path);

        // READ
        row = 0;
        while ($fgets(line, file) > 0) begin
            row++;
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" && cut == line.len())
                    cut = i;
            line = line.substr(0, cut - 1);
            name = "";
            text = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (name == "")
                continue;
            if (fields != 2 || extra != "")
                $fatal(1, "%s line %0d is not one NAME VALUE pair: %s", parameter_path, row, line);
            index = find(name);
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", parameter_path, row, name);
            if (given[index])
                $fatal(1, "%s line %0d: %s is given twice", parameter_path, row, name);
            if (!is_number(text))
                $fatal(1, "%s line %0d: %s value '%s' is not a number", parameter_path, row, name, text);
            void'($sscanf(text, "%f", values[index]));
            given[index] = 1'b1;
        end
        $fclose(file);

        // CHECK
        for (int i = 0; i < COUNT; i++)
            if (needed(names[i]) && !given[i])
                $fatal(1, "%s has no %s", parameter_path, names[i]);
        for (int i = 0; i < COUNT; i++) begin
            if (!needed(names[i]))
                continue;
            if ((names[i] == "vref" || ends_with(names[i], "_tau") || ends_with(names[i], "_slew")
                 || ends_with(names[i], "_time")) && values[i] <= 0.0)
                $fatal(1, "%s: %s must be positive, not %g", parameter_path, names[i], values[i]);
            if (ends_with(names[i], "_noise") && values[i] < 0.0)
                $fatal(1, "%s: %s must not be negative", parameter_path, names[i]);
        end
        if (values[find("trim_code")] != $floor(values[find("trim_code")])
            || values[find("trim_code")] < 0.0 || values[find("trim_code")] > 15.0)
            $fatal(1, "%s: trim_code %g is not a code from 0 to 15", parameter_path, values[find("trim_code")]);

        text = "noise off";
        if (noise)
            text = $sformatf("noise on, seed %0d", seed);
        if (tracking)
            text = {"tracking on, ", text};
        else
            text = {"tracking off, ", text};
        $display("model parameters %s: Vref %.6f V, trim code %0d held, %s",
                 parameter_path, values[find("vref")], int'(values[find("trim_code")]), text);
        loaded = 1'b1;
    endtask

    // CONVERTER
    real        residue [0:8];   // residue[0] is stage 1's sampled input
    logic [1:0] stage_digit [1:8];
    logic [1:0] flash_digit;
    logic [17:0] conversion;

    model_input network (.loaded(loaded), .vin(vin), .vout(residue[0]));

    for (genvar k = 1; k <= 8; k++) begin : stage
        model_stage #(
            .INDEX(k),
            .CELL(k == 1 ? "mdac1" : k == 2 ? "mdac2" : "mdac3")
        ) unit (
            .clk(clk), .loaded(loaded), .vin(residue[k - 1]), .vres(residue[k]),
            .digit(stage_digit[k])
        );
        assign conversion[2 * (9 - k) + 1 -: 2] = stage_digit[k];
    end

    model_flash flash (.loaded(loaded), .vin(residue[8]), .count(flash_digit));
    assign conversion[1:0] = flash_digit;

    // OUTPUTS
    // past[m] holds the digits of sample n-m, so raw can take each stage from its own sample.
    logic [17:0] past [1:4];

    initial begin
        digits = '0;
        raw = '0;
        for (int m = 1; m <= 4; m++)
            past[m] = '0;
    end

    always @(posedge clk) begin
        if (!loaded) begin
            if (!$value$plusargs("model_parameters=%s", parameter_path))
                $fatal(1, "no +model_parameters=FILE given");
            $fatal(1, "the model parameters were not loaded before the first conversion");
        end
        digits <= conversion;
        raw <= {conversion[17:16], past[1][15:12], past[2][11:8], past[3][7:4], past[4][3:0]};
        past[1] <= conversion;
        for (int m = 2; m <= 4; m++)
            past[m] <= past[m - 1];
    end
endmodule
