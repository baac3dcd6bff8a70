// Detection logic edge cases
`timescale 1ns / 1ps

// The logic alone, driven with what the model cannot produce
module logic_edges;

  localparam real PERIOD_NS = 10.0;

  task automatic wait_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  int checks = 0;
  int failures = 0;
  bit cases_done = 1'b0;
  int case_start = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic stb = 1'b0;
  logic comp = 1'b0;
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

  logic_checker #(.LABEL("edges")) reference (
      .clk(clk),
      .rst_n(rst_n),
      .stb(stb),
      .comp(comp),
      .det(det),
      .rx_data(rx_data)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  function automatic realtime edge_time(input int index);
    return 5.0 + PERIOD_NS * index;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL edges at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic begin_case(input string name);
    $display("edge case: %s", name);
    case_start = reference.det_rises;
  endtask

  task automatic end_case(input string name, input int expected);
    checks++;
    if (reference.det_rises - case_start != expected)
      fail($sformatf("%s gave %0d DET, expected %0d", name, reference.det_rises - case_start, expected));
  endtask

  task automatic expect_rx(input logic wanted, input string why);
    checks++;
    if (rx_data !== wanted) fail($sformatf("RX_DATA is %b, expected %b: %s", rx_data, wanted, why));
  endtask

  // A frame's strobe around the edge that takes it: STB from 6 ns before to
  // 4 ns after, COMP settled 5.1 ns before
  task automatic strobe(input int index, input logic decision);
    wait_until(edge_time(index) - 6.0);
    stb = 1'b1;
    wait_until(edge_time(index) - 5.1);
    comp = decision;
    wait_until(edge_time(index) + 4.0);
    stb = 1'b0;
    comp = 1'b0;
  endtask

  initial begin
    wait_until(edge_time(2) + 3.0);
    rst_n = 1'b1;

    begin_case("one detection");
    strobe(5, 1'b1);
    wait_until(edge_time(22));
    end_case("one detection", 1);

    // COMP high at every edge but the one inside the strobe
    begin_case("COMP outside the strobe");
    wait_until(edge_time(24) + 1.0);
    comp = 1'b1;
    wait_until(edge_time(30) - 6.0);
    stb = 1'b1;
    wait_until(edge_time(30) - 1.0);
    comp = 1'b0;
    wait_until(edge_time(30) + 1.0);
    comp = 1'b1;
    wait_until(edge_time(30) + 4.0);
    stb = 1'b0;
    wait_until(edge_time(34) + 3.0);
    comp = 1'b0;
    end_case("COMP outside the strobe", 0);
    expect_rx(1'b0, "no decision was taken high");

    // A strobe over two edges: only its first edge takes COMP
    begin_case("COMP high at a strobe's second edge");
    wait_until(edge_time(40) - 6.0);
    stb = 1'b1;
    wait_until(edge_time(40) + 2.0);
    comp = 1'b1;
    wait_until(edge_time(41) + 4.0);
    stb = 1'b0;
    comp = 1'b0;
    end_case("COMP high at a strobe's second edge", 0);

    begin_case("COMP high over a strobe of two edges");
    wait_until(edge_time(45) - 6.0);
    stb = 1'b1;
    wait_until(edge_time(45) - 5.1);
    comp = 1'b1;
    wait_until(edge_time(46) + 4.0);
    stb = 1'b0;
    comp = 1'b0;
    end_case("COMP high over a strobe of two edges", 1);

    // A strobe with no CLK edge inside is ignored: no DET, and RX_DATA keeps
    // its state, because the logic sees STB only at edges
    wait_until(edge_time(63));
    begin_case("strobe between edges");
    wait_until(edge_time(70) + 2.0);
    stb = 1'b1;
    wait_until(edge_time(70) + 3.0);
    comp = 1'b1;
    wait_until(edge_time(70) + 7.0);
    stb = 1'b0;
    comp = 1'b0;
    end_case("strobe between edges", 0);
    expect_rx(1'b0, "a strobe between edges gave no decision");

    begin_case("detection after a strobe between edges");
    strobe(72, 1'b1);
    wait_until(edge_time(75) + 2.0);
    stb = 1'b1;
    comp = 1'b1;
    wait_until(edge_time(75) + 7.0);
    stb = 1'b0;
    comp = 1'b0;
    wait_until(edge_time(88) - 1.0);
    expect_rx(1'b1, "the stretch runs through a strobe between edges");
    wait_until(edge_time(88) + 1.0);
    expect_rx(1'b0, "the stretch ends 16 cycles after its detection");
    end_case("detection after a strobe between edges", 1);

    // Detections 5, 15, 16, 17 and 2 cycles apart
    begin_case("back-to-back detections");
    strobe(100, 1'b1);
    strobe(105, 1'b1);
    strobe(120, 1'b1);
    strobe(136, 1'b1);
    wait_until(edge_time(136) + 1.0);
    expect_rx(1'b1, "a detection on the stretch's last edge keeps RX_DATA high");
    wait_until(edge_time(152) + 1.0);
    expect_rx(1'b0, "the stretch ends 16 cycles after the detection at edge 136");
    strobe(153, 1'b1);
    strobe(155, 1'b1);
    wait_until(edge_time(171) - 1.0);
    expect_rx(1'b1, "the stretch restarts at edge 155");
    wait_until(edge_time(171) + 1.0);
    expect_rx(1'b0, "the stretch ends 16 cycles after the detection at edge 155");
    end_case("back-to-back detections", 6);

    // Reset in the middle of a stretch, over two edges
    begin_case("reset in a stretch");
    strobe(180, 1'b1);
    wait_until(edge_time(186) + 3.0);
    rst_n = 1'b0;
    #(0.5);
    expect_rx(1'b0, "reset clears RX_DATA at once");
    wait_until(edge_time(188) + 6.0);
    rst_n = 1'b1;
    strobe(195, 1'b0);
    wait_until(edge_time(199) + 1.0);
    expect_rx(1'b0, "no stretch after reset without a detection");
    strobe(200, 1'b1);
    wait_until(edge_time(215) + 1.0);
    expect_rx(1'b1, "a full stretch after reset");
    wait_until(edge_time(216) + 1.0);
    expect_rx(1'b0, "a full stretch after reset ends after 16 cycles");
    end_case("reset in a stretch", 2);

    // Reset while DET is high
    begin_case("reset during DET");
    fork
      strobe(230, 1'b1);
      begin
        wait_until(edge_time(230) + 3.0);
        checks++;
        if (det !== 1'b1) fail("DET is not high before the reset");
        rst_n = 1'b0;
        #(0.5);
        checks++;
        if (det !== 1'b0) fail("DET stayed high in reset");
        wait_until(edge_time(230) + 8.0);
        rst_n = 1'b1;
      end
    join
    strobe(240, 1'b1);
    wait_until(edge_time(256) + 1.0);
    end_case("reset during DET", 2);

    // Reset released inside a strobe, before the edge that takes it
    begin_case("reset released inside a strobe");
    wait_until(edge_time(258) + 2.0);
    rst_n = 1'b0;
    fork
      strobe(260, 1'b1);
      begin
        wait_until(edge_time(260) - 3.0);
        rst_n = 1'b1;
      end
    join
    wait_until(edge_time(262));
    end_case("reset released inside a strobe", 1);

    wait_until(edge_time(280));
    cases_done = 1'b1;
  end

  // Summary
  initial begin
    wait (cases_done);
    #1;
    $display("group edges checks %0d failures %0d detections %0d", reference.checks + checks,
             reference.failures + failures, reference.detections);
    $display("total failures %0d", reference.failures + failures);
    $display("bench complete");
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(4000.0);
    $fatal(1, "edge cases did not finish by 4 us");
  end

endmodule
