`timescale 1ns / 1ps

module seq_clock_gate (
  input  logic clk,
  input  logic stop,
  input  logic enable,
  output logic gclk
);

  // stop holds the latch clock high, so the latch and everything behind it
  // stay static; a rise of stop while clk is high, or its fall, never makes
  // a rising edge of gclk that clk did not make
  logic clk_latch, enable_latched;

  assign clk_latch = clk | stop;

  // latch transparent while its clock is low, as in the kit's lgcp cell
  always_latch
    if (!clk_latch)
      enable_latched = enable;

  assign gclk = clk_latch & enable_latched;

endmodule
