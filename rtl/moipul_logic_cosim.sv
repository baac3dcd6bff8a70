// Moipul logic co-simulation wrapper
`timescale 1ns / 1ps

// d_cosim keeps one input and one output vector in this order.
module moipul_logic_cosim (
    input  logic [0:3] inputs,
    output logic [0:1] outputs
);

  moipul_logic logic_core (
      .clk    (inputs[0]),
      .rst_n  (inputs[1]),
      .stb    (inputs[2]),
      .comp   (inputs[3]),
      .det    (outputs[0]),
      .rx_data(outputs[1])
  );

endmodule
