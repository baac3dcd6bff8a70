// Moipul detection logic
`timescale 1ns / 1ps

module moipul_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic stb,
    input  logic comp,
    output logic det,
    output logic rx_data
);

  localparam int unsigned STRETCH_CYCLES = 16;

  logic       stb_seen;
  logic [3:0] remaining;
  logic       accept;

  // STB rises 6 ns before the CLK edge that takes COMP, and COMP settles
  // about 5 ns before it; neither input passes a synchroniser, to keep DET in
  // the frame.
  assign accept = stb & ~stb_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stb_seen  <= 1'b0;
      det       <= 1'b0;
      rx_data   <= 1'b0;
      remaining <= '0;
    end else begin
      stb_seen <= stb;
      det      <= accept & comp;

      // stretch the decision
      if (accept & comp) begin
        rx_data   <= 1'b1;
        remaining <= 4'(STRETCH_CYCLES - 1);
      end else if (remaining != 0) begin
        remaining <= remaining - 1'b1;
      end else begin
        rx_data <= 1'b0;
      end
    end
  end

endmodule
