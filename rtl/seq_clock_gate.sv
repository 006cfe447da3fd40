`timescale 1ns / 1ps

module seq_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  // latch transparent while clk is low, as in the kit's lgcp cell, so gclk
  // never carries a partial pulse whatever enable does
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
