// One 1.5-bit stage of the converter model, with the measured values of its cell.
module model_stage #(
    parameter int INDEX = 1,
    parameter     CELL  = "mdac1"   // mdac1, mdac2 or mdac3
) (
    input  logic       clk,
    input  logic       loaded,
    input  real        vin,
    output real        vres,
    output logic [1:0] digit
);
    real gain;
    real jump;
    real offset;
    real cubic;            // 1/V^2
    real threshold_high;
    real threshold_low;
    real amplify_time;
    real slew;             // V/s
    real tau;
    real amplifier_rms;
    real sampling_rms;

    real sampling_noise = 0.0;    // this sample's draws, V
    real amplifier_noise = 0.0;

    function automatic real cell_value(string term);
        return hompipe_model.parameter_value({string'(CELL), "_", term});
    endfunction

    // The table may be read before this block starts, so wait on the level, not on an edge.
    initial begin
        wait (loaded === 1'b1);
        gain = cell_value("gain");
        jump = cell_value("jump");
        offset = cell_value("offset");
        cubic = cell_value("cubic");
        threshold_high = cell_value("threshold_high");
        threshold_low = cell_value("threshold_low");
        amplify_time = cell_value("amplify_time");
        slew = cell_value("slew");
        tau = cell_value("tau");
        amplifier_rms = cell_value("amplifier_noise");
        sampling_rms = cell_value("sampling_noise");

        seed_noise(hompipe_model.seed);
        sampling_noise = sampling_rms * gaussian();
        amplifier_noise = amplifier_rms * gaussian();
    end

    // EQUATIONS
    // r = linear - k r^3, by six Newton steps from the linear value
    function automatic real compress(real linear, real k);
        real r;
        r = linear;
        for (int step = 0; step < 6; step++)
            r = r - (r + k * r * r * r - linear) / (1.0 + 3.0 * k * r * r);
        return r;
    endfunction

    // Output at the end of amplify, starting from zero, for a target r.
    function automatic real settled(real target, real slew_rate, real time_constant, real amplify);
        real size;
        real direction;
        real slewing;
        size = target < 0.0 ? -target : target;
        direction = target < 0.0 ? -1.0 : 1.0;
        if (size <= slew_rate * time_constant)
            return target - target * $exp(-amplify / time_constant);
        slewing = size / slew_rate - time_constant;
        if (slewing >= amplify)
            return direction * slew_rate * amplify;
        return target - direction * slew_rate * time_constant
                        * $exp(-(amplify - slewing) / time_constant);
    endfunction

    logic high;
    logic low;
    int   level;       // D, the DAC level
    real  target;

    always @* begin
        if (!loaded) begin
            high = 1'b1;
            low = 1'b0;
            level = 0;
            target = 0.0;
            vres = 0.0;
        end else begin
            high = vin > threshold_high;
            low = vin > threshold_low;
            level = int'(high) + int'(low) - 1;
            target = compress(gain * (vin + sampling_noise) - level * jump + offset, cubic);
            vres = settled(target, slew, tau, amplify_time) + amplifier_noise;
        end
        digit = {1'b0, high} + {1'b0, low};
    end

    // NOISE
    // xorshift64* with Box-Muller, one stream a stage, so the draws do not depend on the order
    // in which the simulator runs the stages.
    logic [63:0] state;

    task automatic seed_noise(int seed);
        logic [63:0] mix;
        mix = 64'(seed) * 64'h9E3779B97F4A7C15 + 64'(INDEX) * 64'hBF58476D1CE4E5B9 + 64'h94D049BB133111EB;
        mix = (mix ^ (mix >> 30)) * 64'hBF58476D1CE4E5B9;
        mix = (mix ^ (mix >> 27)) * 64'h94D049BB133111EB;
        mix = mix ^ (mix >> 31);
        state = mix == 0 ? 64'h2545F4914F6CDD1D : mix;
    endtask

    function automatic real uniform();
        logic [63:0] product;
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        product = state * 64'h2545F4914F6CDD1D;
        return (real'(product >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    always @(posedge clk) begin
        if (loaded) begin
            sampling_noise <= sampling_rms * gaussian();
            amplifier_noise <= amplifier_rms * gaussian();
        end
    end
endmodule
