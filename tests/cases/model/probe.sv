// Prints the stage equations of the converter model for given arguments.
module probe;
    logic        clk = 1'b0;
    real         vin = 0.0;
    logic [17:0] digits;
    logic [17:0] raw;
    real         target;
    real         slew;
    real         tau;
    real         amplify;
    real         linear;
    real         cubic;

    hompipe_model dut (.clk(clk), .vin(vin), .digits(digits), .raw(raw));

    initial begin
        if ($value$plusargs("target=%f", target) && $value$plusargs("slew=%f", slew)
            && $value$plusargs("tau=%f", tau) && $value$plusargs("amplify=%f", amplify))
            $display("settled %.15e", dut.stage[1].unit.settled(target, slew, tau, amplify));
        if ($value$plusargs("linear=%f", linear) && $value$plusargs("cubic=%f", cubic))
            $display("compressed %.15e", dut.stage[1].unit.compress(linear, cubic));
        $finish;
    end
endmodule
