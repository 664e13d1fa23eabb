// Stages 2 to 8 and the flash, with the back end's share of the correction sum.
module backend (
    input  real         vin,
    input  real         vref,
    output logic [15:0] bits,   // d2 on bits[15:14] down to the flash on bits[1:0]
    output logic [8:0]  code    // sum of d_k 2^(9-k) for k = 2..8, plus the flash count
);
    real residue [2:9];
    logic [1:0] d [2:8];
    logic [1:0] f;

    assign residue[2] = vin;

    for (genvar k = 2; k <= 8; k++) begin : stage
        backend_stage #(.INDEX(k)) model (
            .vin(residue[k]), .vref(vref), .vres(residue[k + 1]), .d(d[k])
        );
        assign bits[2 * (9 - k) + 1 -: 2] = d[k];
    end

    backend_flash flash (.vin(residue[9]), .vref(vref), .f(f));
    assign bits[1:0] = f;

    always @* begin
        code = 9'(f);
        for (int k = 2; k <= 8; k++)
            code = code + (9'(d[k]) << (9 - k));
    end
endmodule
