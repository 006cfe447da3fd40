module seq_clock_gate (
  input  clk,
  input  stop,
  input  enable,
  output gclk
);

  wire clk_latch;

  // clk on the nor input next to the supply, so a held stop leaves every
  // internal node static
  sg13g2_or2_1 stop_gate (
    .A (clk),
    .B (stop),
    .X (clk_latch)
  );

  sg13g2_lgcp_1 gate (
    .CLK  (clk_latch),
    .GATE (enable),
    .GCLK (gclk)
  );

endmodule
