// Converts a file of input samples with the converter model.
`timescale 1ns / 1ps
module model_driver;
    logic        clk = 1'b0;
    real         vin = 0.0;
    logic [17:0] digits;
    logic [17:0] raw;

    hompipe_model dut (.clk(clk), .vin(vin), .digits(digits), .raw(raw));

    string input_path;
    string output_path = "model_codes.txt";
    string raw_path;
    string line;
    string rest;
    int    input_file;
    int    output_file;
    int    raw_file = 0;
    int    count;
    int    fields;
    int    row;
    int    code;
    real   value;

    function automatic bit blank(string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r")
                return 0;
        return 1;
    endfunction

    // flash + sum of d_k 2^(9-k), clamped as hompipe_correct does
    function automatic int corrected(logic [17:0] word);
        int sum;
        sum = int'(word[1:0]);
        for (int k = 1; k <= 8; k++)
            sum += int'(word[2 * (9 - k) + 1 -: 2]) << (9 - k);
        return sum > 1023 ? 1023 : sum;
    endfunction

    function automatic string split(logic [17:0] word);
        string text;
        text = $sformatf("%0d", word[17:16]);
        for (int k = 2; k <= 9; k++)
            text = {text, $sformatf(" %0d", word[2 * (9 - k) + 1 -: 2])};
        return text;
    endfunction

    initial begin
        // Images built from every file in model/ also hold the back-end driver. Stay idle on its
        // runs.
        if (!$value$plusargs("samples=%s", input_path) && !$test$plusargs("residues"))
            $fatal(1, "no +samples=FILE given");
        if (input_path != "") begin
            void'($value$plusargs("codes=%s", output_path));
            input_file = $fopen(input_path, "r");
            if (input_file == 0)
                $fatal(1, "cannot read %s", input_path);
            output_file = $fopen(output_path, "w");
            if (output_file == 0)
                $fatal(1, "cannot write %s", output_path);
            if ($value$plusargs("raw=%s", raw_path)) begin
                raw_file = $fopen(raw_path, "w");
                if (raw_file == 0)
                    $fatal(1, "cannot write %s", raw_path);
            end

            // CONVERSIONS
            // vin is set half a period before the rising edge, so the stage chain has settled.
            count = 0;
            row = 0;
            while ($fgets(line, input_file) > 0) begin
                row++;
                if (blank(line))
                    continue;
                fields = $sscanf(line, "%f %s", value, rest);
                if (fields != 1)
                    $fatal(1, "%s line %0d is not one differential value in volts: %s", input_path, row, line);
                vin = value;
                #50 clk = 1'b1;
                #1;
                $fdisplay(output_file, "%s %0d", split(digits), corrected(digits));
                if (raw_file != 0)
                    $fdisplay(raw_file, "%s", split(raw));
                #49 clk = 1'b0;
                count++;
            end
            $fclose(input_file);
            $fclose(output_file);
            if (raw_file != 0)
                $fclose(raw_file);
            if (count == 0)
                $fatal(1, "%s holds no sample", input_path);
            $display("converted %0d samples", count);
            $finish;
        end
    end
endmodule
