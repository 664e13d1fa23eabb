// One 1.5-bit pipeline stage of the back-end model.
module backend_stage #(
    parameter int INDEX = 2
) (
    input  real        vin,
    input  real        vref,
    output real        vres,
    output logic [1:0] d
);
    real gain        = 2.0;
    real offset_high = 0.0;  // threshold error of the +Vref/4 comparator, volts
    real offset_low  = 0.0;  // threshold error of the -Vref/4 comparator, volts

    initial begin
        void'($value$plusargs($sformatf("stage%0d_gain=%%f", INDEX), gain));
        void'($value$plusargs($sformatf("stage%0d_offset_high=%%f", INDEX), offset_high));
        void'($value$plusargs($sformatf("stage%0d_offset_low=%%f", INDEX), offset_low));
    end

    logic high, low;
    assign high = vin > vref / 4.0 + offset_high;
    assign low  = vin > -vref / 4.0 + offset_low;
    assign d    = {1'b0, high} + {1'b0, low};

    // residue 2 vin - D Vref with D = d - 1
    assign vres = gain * vin - (real'(d) - 1.0) * vref;
endmodule
