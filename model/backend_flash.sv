// The 2-bit flash at the end of the back-end model.
module backend_flash (
    input  real        vin,
    input  real        vref,
    output logic [1:0] f
);
    real offset_high   = 0.0;  // threshold errors, volts
    real offset_middle = 0.0;
    real offset_low    = 0.0;

    initial begin
        void'($value$plusargs("flash_offset_high=%f", offset_high));
        void'($value$plusargs("flash_offset_middle=%f", offset_middle));
        void'($value$plusargs("flash_offset_low=%f", offset_low));
    end

    logic high, middle, low;
    assign high   = vin > vref / 2.0 + offset_high;
    assign middle = vin > offset_middle;
    assign low    = vin > -vref / 2.0 + offset_low;
    assign f      = {1'b0, high} + {1'b0, middle} + {1'b0, low};
endmodule
