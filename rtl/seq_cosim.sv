`timescale 1ns / 1ps

// one input and one output vector, because vlnggen orders ports on its own
module seq_cosim (
  input  logic [4:0] in,
  output logic [4:0] out
);

  seq core (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .pd       (in[2]),
    .mode     (in[3]),
    .ready_in (in[4]),
    .bias_en  (out[0]),
    .pre      (out[1]),
    .tx_on    (out[2]),
    .rx_on    (out[3]),
    .ready    (out[4])
  );

endmodule
