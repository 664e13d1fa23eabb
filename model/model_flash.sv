// The 2-bit flash at the end of the converter model.
module model_flash (
    input  logic       loaded,
    input  real        vin,
    output logic [1:0] count
);
    real threshold_high;
    real threshold_middle;
    real threshold_low;

    initial begin
        wait (loaded === 1'b1);
        threshold_high = hompipe_model.parameter_value("flash_threshold_high");
        threshold_middle = hompipe_model.parameter_value("flash_threshold_middle");
        threshold_low = hompipe_model.parameter_value("flash_threshold_low");
    end

    always @* begin
        if (!loaded)
            count = 2'd2;
        else
            count = 2'(vin > threshold_high) + 2'(vin > threshold_middle) + 2'(vin > threshold_low);
    end
endmodule
