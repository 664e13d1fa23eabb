// Reset test of hompipe_correct from unknown and random inputs.
`timescale 1ns/1ps
`default_nettype none

module rtl_reset;

  localparam int RESET_EDGES = 4;   // clk_dig edges checked with rst_n asserted
  localparam int FILL_EDGES  = 5;   // edges after release before the first valid code

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        test = 1'bx;
  logic [17:0] raw = 'x;
  logic [9:0]  code;
  logic        valid;

  hompipe_correct correct (
    .clk   (clk),
    .rst_n (rst_n),
    .test  (test),
    .raw   (raw),
    .code  (code),
    .valid (valid)
  );

  int seed = 4242;
  int unknown_bits = 0;
  int checks = 0;

  task automatic check(string when);
    int count;
    count = 0;
    for (int i = 0; i < 10; i++)
      if ($isunknown(code[i]))
        count++;
    if ($isunknown(valid))
      count++;
    if (count > 0)
      $display("%0d unknown bits %s: code %b, valid %b", count, when, code, valid);
    unknown_bits += count;
    checks++;
  endtask

  task automatic edge_with(logic [17:0] bits, logic test_level);
    #20 raw = bits;
    test = test_level;
    #30 clk = 1'b1;
    #1 ;
  endtask

  initial begin
    // UNKNOWN START
    // The clock runs for a while with every other input unknown, as it does before the
    // supply and the stage latches settle.
    #50;
    for (int period = 0; period < 3; period++) begin
      clk = 1'b0;
      #50 clk = 1'b1;
      #50;
    end

    // RESET ASSERTED
    clk = 1'b0;
    #10 rst_n = 1'b0;
    #1 check("just after rst_n fell");
    for (int period = 0; period < RESET_EDGES; period++) begin
      clk = 1'b0;
      edge_with(period[0] ? 'x : 18'($random(seed)), period[0] ? 1'bx : 1'($random(seed)));
      check($sformatf("at edge %0d with rst_n asserted", period + 1));
      #48;
    end

    // RELEASED
    // Inputs are random from here on, as the latches hold decisions once the supply is up.
    clk = 1'b0;
    raw = 18'($random(seed));
    test = 1'($random(seed));
    #10 rst_n = 1'b1;
    for (int period = 0; period < FILL_EDGES; period++) begin
      clk = 1'b0;
      edge_with(18'($random(seed)), 1'($random(seed)));
      check($sformatf("at edge %0d after release", period + 1));
      #48;
    end

    $display("checked %0d times", checks);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule

`default_nettype wire
