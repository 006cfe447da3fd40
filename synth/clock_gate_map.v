module seq_clock_gate (
  input  clk,
  input  enable,
  output gclk
);

  sg13g2_lgcp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );

endmodule
