// Converts a file of stage-1 residues with the back-end model.
`timescale 1ns / 1ps
module backend_driver;
    real         residue;
    real         vref = 0.6;
    logic [15:0] bits;
    logic [8:0]  code;

    backend dut (.vin(residue), .vref(vref), .bits(bits), .code(code));

    string input_path;
    string output_path = "backend_codes.txt";
    string line;
    string rest;
    int    input_file;
    int    output_file;
    int    count;
    int    fields;
    int    row;

    function automatic bit blank(string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r")
                return 0;
        return 1;
    endfunction

    initial begin
        if (!$value$plusargs("residues=%s", input_path))
            $fatal(1, "no +residues=FILE given");
        void'($value$plusargs("codes=%s", output_path));
        void'($value$plusargs("vref=%f", vref));
        if (vref <= 0.0)
            $fatal(1, "Vref %f is not positive", vref);

        input_file = $fopen(input_path, "r");
        if (input_file == 0)
            $fatal(1, "cannot read %s", input_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "cannot write %s", output_path);

        // CONVERSIONS
        count = 0;
        row = 0;
        while ($fgets(line, input_file) > 0) begin
            row++;
            if (blank(line))
                continue;
            fields = $sscanf(line, "%f %s", residue, rest);
            if (fields != 1)
                $fatal(1, "%s line %0d is not one residue in volts: %s", input_path, row, line);
            #1;
            $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      bits[15:14], bits[13:12], bits[11:10], bits[9:8], bits[7:6],
                      bits[5:4], bits[3:2], bits[1:0], code);
            count++;
        end
        $fclose(input_file);
        $fclose(output_file);
        if (count == 0)
            $fatal(1, "%s holds no residue", input_path);
        $display("converted %0d residues with Vref %f", count, vref);
        $finish;
    end
endmodule
