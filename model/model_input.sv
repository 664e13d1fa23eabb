// Stage 1's input network in the converter model, transparent unless +tracking=1.
module model_input (
    input  logic loaded,
    input  real  vin,     // the source's value at the instant this sample takes it
    output real  vout
);
    real gain = 1.0;
    real a2 = 0.0;   // 1/V
    real a3 = 0.0;   // 1/V^2

    // The delay is only printed. The model sees one value a sample, so whoever writes the
    // record takes the source input_delay before each sampling instant.
    initial begin
        wait (loaded === 1'b1);
        if (hompipe_model.tracking) begin
            gain = hompipe_model.parameter_value("input_gain");
            a2 = hompipe_model.parameter_value("input_a2");
            a3 = hompipe_model.parameter_value("input_a3");
            $display("input network: gain %.6f, a2 %.4g /V, a3 %.4g /V^2, delay %.4g s, at %.4g Hz",
                     gain, a2, a3, hompipe_model.parameter_value("input_delay"),
                     hompipe_model.parameter_value("input_frequency"));
        end
    end

    always @* vout = gain * vin + a2 * vin * vin + a3 * vin * vin * vin;
endmodule
