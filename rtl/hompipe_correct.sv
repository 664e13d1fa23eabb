// Digital correction of the pipeline: stage alignment and one-bit-overlap addition.
`default_nettype none

module hompipe_correct (
  input  logic        clk,     // clk_dig, rising inside p2
  input  logic        rst_n,
  input  logic        test,
  input  logic [17:0] raw,     // stage 1 on [17:16] down to the flash on [1:0]
  output logic [9:0]  code,
  output logic        valid
);

  // CAPTURE
  logic [17:0] captured;

  // ALIGNMENT
  // At a capture edge stage 1 holds sample n, stages 2 and 3 hold n-1, stages 4 and 5 n-2,
  // stages 6 and 7 n-3, stage 8 and the flash n-4, so each pair is delayed to meet the flash.
  logic [1:0] stage1_delay [4];
  logic [3:0] stage23_delay [3];
  logic [3:0] stage45_delay [2];
  logic [3:0] stage67_delay;

  logic [1:0] digit [1:8];
  logic [1:0] flash;

  assign digit[1] = stage1_delay[3];
  assign digit[2] = stage23_delay[2][3:2];
  assign digit[3] = stage23_delay[2][1:0];
  assign digit[4] = stage45_delay[1][3:2];
  assign digit[5] = stage45_delay[1][1:0];
  assign digit[6] = stage67_delay[3:2];
  assign digit[7] = stage67_delay[1:0];
  assign digit[8] = captured[3:2];
  assign flash    = captured[1:0];

  // ADDITION
  logic [10:0] sum;

  always_comb begin
    sum = {9'd0, flash};
    for (int k = 1; k <= 8; k++)
      sum = sum + ({9'd0, digit[k]} << (9 - k));
  end

  logic [9:0] clamped;
  assign clamped = (sum > 11'd1023) ? 10'd1023 : sum[9:0];

  // VALID COUNT
  // Capture, four alignment registers and the output register fill before the first whole code.
  localparam int unsigned FILL = 6;
  logic [2:0] filled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      captured      <= '0;
      for (int i = 0; i < 4; i++) stage1_delay[i] <= '0;
      for (int i = 0; i < 3; i++) stage23_delay[i] <= '0;
      for (int i = 0; i < 2; i++) stage45_delay[i] <= '0;
      stage67_delay <= '0;
      code          <= '0;
      valid         <= 1'b0;
      filled        <= '0;
    end else begin
      captured <= raw;

      stage1_delay[0] <= captured[17:16];
      for (int i = 1; i < 4; i++) stage1_delay[i] <= stage1_delay[i-1];
      stage23_delay[0] <= captured[15:12];
      for (int i = 1; i < 3; i++) stage23_delay[i] <= stage23_delay[i-1];
      stage45_delay[0] <= captured[11:8];
      stage45_delay[1] <= stage45_delay[0];
      stage67_delay    <= captured[7:4];

      code <= test ? {clamped[9:2], digit[1]} : clamped;

      if (filled != FILL[2:0]) filled <= filled + 3'd1;
      valid <= filled >= FILL[2:0] - 3'd1;
    end
  end

endmodule

`default_nettype wire
