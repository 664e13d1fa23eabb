// Self-checking bench of hompipe_correct fed by the real-number model of the pipeline.
`timescale 1ns/1ps
`default_nettype none

module rtl_bench;

  localparam int RAMP_SAMPLES   = 1400;
  localparam int RANDOM_SAMPLES = 1400;
  localparam int SAMPLES        = RAMP_SAMPLES + RANDOM_SAMPLES;
  localparam int RESET_AT       = RAMP_SAMPLES + 500;  // period in which rst_n is asserted again
  localparam int RESET_PERIODS  = 3;
  localparam int LATENCY        = 5;                   // clk_dig edges from capture to code
  localparam int REPORTED       = 10;                  // mismatches printed in full

  // DEVICES
  logic        clk = 1'b0;
  logic        clk_dig = 1'b0;
  logic        rst_n = 1'b0;
  logic        test = 1'b0;
  real         vin = 0.0;
  logic [17:0] digits;
  logic [17:0] raw;
  logic [9:0]  code;
  logic        valid;

  hompipe_model model (
    .clk    (clk),
    .vin    (vin),
    .digits (digits),
    .raw    (raw)
  );

  hompipe_correct correct (
    .clk   (clk_dig),
    .rst_n (rst_n),
    .test  (test),
    .raw   (raw),
    .code  (code),
    .valid (valid)
  );

  // REFERENCE
  logic [17:0] history [SAMPLES];
  bit          test_at [SAMPLES];

  function automatic int corrected(logic [17:0] sample);
    int total;
    total = int'(sample[1:0]);
    for (int stage = 1; stage <= 8; stage++)
      total += int'(sample[19 - 2 * stage -: 2]) * (2 ** (9 - stage));
    return total > 1023 ? 1023 : total;
  endfunction

  function automatic logic [9:0] expected(logic [17:0] sample, bit test_mode);
    int value;
    value = corrected(sample);
    if (test_mode)
      value = (value / 4) * 4 + int'(sample[17:16]);
    return value[9:0];
  endfunction

  function automatic bit legal(logic [17:0] sample);
    if ($isunknown(sample))
      return 0;
    for (int stage = 1; stage <= 8; stage++)
      if (sample[19 - 2 * stage -: 2] == 2'd3)
        return 0;
    return 1;
  endfunction

  // STIMULUS
  // A ramp from -0.66 to +0.66 V moves about one LSB a sample and runs past both ends of the
  // range, so codes 0 and 1023 are reached. The random part is uniform over -0.7 to +0.7 V.
  int seed = 20250;

  function automatic real ramp(int sample);
    return -0.66 + 1.32 * real'(sample) / real'(RAMP_SAMPLES - 1);
  endfunction

  // test is high for a block of samples and then toggles every period, so a code that takes
  // test from another edge than its own output edge is caught.
  function automatic bit test_level(int period);
    if (period >= RAMP_SAMPLES - 300 && period < RAMP_SAMPLES - 100)
      return 1;
    if (period >= RAMP_SAMPLES + 800 && period < RAMP_SAMPLES + 1000)
      return period[0];
    return 0;
  endfunction

  // CHECKS
  int failures = 0;
  int checked = 0;
  int edges_since_reset = 0;
  int codes_while_test = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= REPORTED)
      $display("mismatch at %0d ns: %s", $time, message);
  endtask

  // One period: the stimulus and test at 0 ns, the model's edge at 50 ns, clk_dig at 80 ns.
  // rst_n moves at 20 ns, away from both edges.
  initial begin
    string path;
    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "no +model_parameters=PATH");

    for (int period = 0; period < SAMPLES; period++) begin
      vin = period < RAMP_SAMPLES ? ramp(period) : 0.7 * real'($random(seed)) / 2147483648.0;
      test = test_level(period);
      clk_dig = 1'b0;

      #20;
      if (period == 6 || period == RESET_AT + RESET_PERIODS)
        rst_n = 1'b1;
      if (period == RESET_AT) begin
        rst_n = 1'b0;
        #1;
        if (valid !== 1'b0)
          fail($sformatf("valid is %b with rst_n asserted", valid));
        if (code !== 10'd0)
          fail($sformatf("code is %b with rst_n asserted", code));
        #29;
      end else begin
        #30;
      end

      clk = 1'b1;
      #1;
      history[period] = digits;
      #29;

      clk_dig = 1'b1;
      test_at[period] = test;
      if (rst_n)
        edges_since_reset++;
      else
        edges_since_reset = 0;
      #1;

      // valid must rise exactly with the sixth edge after reset, and each code it marks is
      // sample period - 5 taken with this edge's test level
      if (valid !== (edges_since_reset > LATENCY)) begin
        fail($sformatf("valid is %b after %0d edges out of reset", valid, edges_since_reset));
      end else if (valid) begin
        int sample;
        logic [9:0] wanted;
        sample = period - LATENCY;
        if (!legal(history[sample])) begin
          fail($sformatf("sample %0d has illegal digits %b", sample, history[sample]));
        end else begin
          wanted = expected(history[sample], test_at[period]);
          checked++;
          if (test_at[period])
            codes_while_test++;
          if (code !== wanted)
            fail($sformatf("sample %0d, test %0d, digits %b: code %0d (%b), expected %0d (%b)",
                           sample, test_at[period], history[sample], code, code, wanted, wanted));
        end
      end
      #19;
      clk = 1'b0;
    end

    if (codes_while_test == 0 || codes_while_test == checked)
      fail($sformatf("%0d of %0d codes were taken with test high", codes_while_test, checked));
    $display("codes taken with test high: %0d", codes_while_test);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule

`default_nettype wire
