// Detection logic reset test
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD_NS = 10.0;
  localparam int RESET_CYCLES = 20;
  localparam int RUN_CYCLES = 60;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic stb = 1'bx;
  logic comp = 1'bx;
  logic det;
  logic rx_data;

  moipul_logic logic_core (
      .clk(clk),
      .rst_n(rst_n),
      .stb(stb),
      .comp(comp),
      .det(det),
      .rx_data(rx_data)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int seed = 11;
  int instants = 0;
  int unknown = 0;
  int reset_instants = 0;
  int run_instants = 0;
  int highs = 0;
  int unknown_before = 0;
  bit released = 1'b0;
  bit done = 1'b0;

  // Count unknown output bits at one instant
  task automatic sample(input string phase);
    instants++;
    if ($isunknown(det)) begin
      unknown++;
      $display("UNKNOWN %s at %0.3f ns: DET is %b", phase, $realtime, det);
    end
    if ($isunknown(rx_data)) begin
      unknown++;
      $display("UNKNOWN %s at %0.3f ns: RX_DATA is %b", phase, $realtime, rx_data);
    end
    if (rx_data === 1'b1) highs++;
  endtask

  // Pick 0, 1, X or Z
  function automatic logic any_value();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // Move the inputs off the clock edges: unknown in reset, known after it
  initial begin
    forever begin
      #(1.3);
      if (released) begin
        stb = $random(seed);
        comp = $random(seed);
      end else begin
        stb = any_value();
        comp = any_value();
      end
    end
  end

  initial begin
    // Assert reset before the first CLK edge, while every register is still
    // unknown; an edge under an unknown RST_N lets the simulator's if-else
    // clear registers that the RTL never resets
    #(2.0);
    $display("reset: asserted at %0.1f ns with DET %b and RX_DATA %b", $realtime, det, rx_data);
    unknown_before = $isunknown(det) + $isunknown(rx_data);
    rst_n = 1'b0;

    // Hold reset with the clock running
    #(0.5);
    sample("in reset");
    reset_instants++;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(posedge clk);
      #(1.0);
      sample("in reset");
      #(3.0);
      sample("in reset");
      reset_instants += 2;
    end

    // Release between edges, with known inputs from then on
    #(2.0);
    released = 1'b1;
    rst_n = 1'b1;
    $display("reset: released at %0.1f ns", $realtime);
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #(1.0);
      sample("after release");
      #(3.0);
      sample("after release");
      run_instants += 2;
    end
    done = 1'b1;
  end

  initial begin
    wait (done);
    $display("reset instants %0d", reset_instants);
    $display("run instants %0d", run_instants);
    $display("stretch samples high %0d", highs);
    $display("unknown before reset %0d", unknown_before);
    $display("total instants %0d unknown %0d", instants, unknown);
    $display("bench complete");
    $finish;
  end

  initial begin
    #(2000.0);
    $fatal(1, "reset test did not finish by 2 us");
  end

endmodule
