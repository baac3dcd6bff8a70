// Detection logic checker
`timescale 1ns / 1ps

// The reference is written from the strobe's events, not from the RTL's
// registers: each STB rise arms a take, the first CLK edge at which STB is
// still high takes COMP, and a strobe that falls before any edge is lost.
// A strobe under way when reset is released counts as a new one.
module logic_checker #(
    parameter string LABEL = "logic"
) (
    input logic clk,
    input logic rst_n,
    input logic stb,
    input logic comp,
    input logic det,
    input logic rx_data
);

  localparam int STRETCH_CYCLES = 16;
  localparam real PERIOD_NS = 10.0;
  localparam real SETTLE_NS = 1.0;
  localparam real TOLERANCE_NS = 0.001;

  int checks = 0;
  int failures = 0;
  int takes = 0;
  int detections = 0;
  int det_rises = 0;
  int stretch_ends = 0;

  bit armed = 1'b0;
  bit expect_det = 1'b0;
  int cycles_left = 0;
  realtime last_edge = -1.0;
  realtime det_rise = -1.0;
  realtime last_det_rise = -1.0;
  realtime last_reset = -1.0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0.3f ns: %s", LABEL, $realtime, message);
  endtask

  task automatic expect_bit(input string name, input logic seen, input logic wanted);
    checks++;
    if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
  endtask

  task automatic expect_time(input string name, input realtime seen, input realtime wanted);
    checks++;
    if (seen < wanted - TOLERANCE_NS || seen > wanted + TOLERANCE_NS)
      fail($sformatf("%s lasted %0.3f ns, expected %0.3f ns", name, seen, wanted));
  endtask

  // Arm on each strobe
  always @(posedge stb) if (rst_n === 1'b1) armed = 1'b1;
  always @(negedge stb) armed = 1'b0;

  // Reset clears the reference
  always @(negedge rst_n) begin
    armed = 1'b0;
    expect_det = 1'b0;
    cycles_left = 0;
    last_reset = $realtime;
    #(SETTLE_NS / 2.0);
    if (rst_n === 1'b0) begin
      expect_bit("DET in reset", det, 1'b0);
      expect_bit("RX_DATA in reset", rx_data, 1'b0);
    end
  end
  always @(posedge rst_n) armed = (stb === 1'b1);

  // Take COMP at the first edge inside a strobe
  always @(posedge clk) begin
    bit take;
    realtime edge_time;
    edge_time = $realtime;
    last_edge = edge_time;
    take = 1'b0;
    if (rst_n === 1'b1) begin
      take = armed && (stb === 1'b1);
      if (take) begin
        armed = 1'b0;
        takes++;
      end
      expect_det = take && (comp === 1'b1);
      if (expect_det) begin
        detections++;
        cycles_left = STRETCH_CYCLES;
      end else if (cycles_left > 0) begin
        cycles_left--;
      end
    end else begin
      expect_det = 1'b0;
      cycles_left = 0;
    end

    // Compare once the registers have settled
    #(SETTLE_NS);
    if (rst_n === 1'b1 && last_reset < edge_time) begin
      expect_bit("DET", det, expect_det);
      expect_bit("RX_DATA", rx_data, cycles_left > 0);
    end
  end

  // Outputs move only on a clock edge or a reset
  always @(det or rx_data) begin
    checks++;
    if (rst_n === 1'b1 && $realtime != last_edge) fail("an output changed away from a clock edge");
  end

  // One cycle of DET, 16 cycles of RX_DATA after the last DET
  always @(posedge det) begin
    det_rises++;
    det_rise = $realtime;
    last_det_rise = $realtime;
  end
  always @(negedge det) if (rst_n === 1'b1 && det_rise >= 0.0) expect_time("DET", $realtime - det_rise, PERIOD_NS);
  always @(negedge rx_data) begin
    if (rst_n === 1'b1) begin
      stretch_ends++;
      if (last_det_rise < 0.0) fail("RX_DATA fell with no DET before it");
      else expect_time("RX_DATA after the last DET", $realtime - last_det_rise, STRETCH_CYCLES * PERIOD_NS);
    end
  end

endmodule
