// Detection logic bench
`timescale 1ns / 1fs

module logic_bench;

  // Echo amplitudes at the matched input, -40 and -20 dBm
  localparam real ECHO_VOLTS = 3.16e-3;
  localparam real STRONG_VOLTS = 31.6e-3;
  localparam real CARRIER_HZ = 4.0e9;
  localparam real ECHO_LENGTH_NS = 2.0;
  localparam real STEP_NS = 0.0025;
  localparam real PI = 3.14159265358979;

  localparam real FRAME_NS = 50.0;
  localparam real PERIOD_NS = 10.0;
  localparam real THRESHOLD_MARGIN = 0.2;
  localparam real LATCH_NS = 11.0;
  localparam real VTH_START = 1.8;

  // Frame kinds
  localparam int NONE = 0;
  localparam int ECHO = 1;
  localparam int STRONG = 2;

  function automatic string kind_name(input int kind);
    case (kind)
      ECHO: return "echo";
      STRONG: return "strong echo";
      default: return "silent";
    endcase
  endfunction

  int checks = 0;
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL frames at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic wait_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // Receiver model
  real rfin = 0.0;
  real vth = VTH_START;
  logic pd = 1'b0;
  logic en_lna = 1'b0;
  logic en_rx = 1'b0;
  logic integrate = 1'b0;
  logic stb = 1'b0;
  logic trim0 = 1'b0;
  logic trim1 = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic det;
  logic rx_data;

  moipul_model receiver (
      .rfin(rfin),
      .pd(pd),
      .en_lna(en_lna),
      .en_rx(en_rx),
      .integrate(integrate),
      .stb(stb),
      .vth(vth),
      .trim0(trim0),
      .trim1(trim1),
      .clk(clk),
      .rst_n(rst_n),
      .det(det),
      .rx_data(rx_data)
  );

  wire receiver_comp = receiver.comp;

  logic_checker #(.LABEL("receiver")) receiver_check (
      .clk(clk),
      .rst_n(rst_n),
      .stb(stb),
      .comp(receiver_comp),
      .det(det),
      .rx_data(rx_data)
  );

  // CLK rises at each frame's start, 5 ns before transmit, and every 10 ns
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Drive one echo from its start, a triangle peaking 1 ns in
  task automatic echo(input realtime transmit, input real delay_ns, input real phase_deg, input real volts);
    real since;
    real envelope;
    wait_until(transmit + delay_ns);
    for (int step = 0; step * STEP_NS < ECHO_LENGTH_NS; step++) begin
      since = step * STEP_NS;
      envelope = 1.0 - ((since > 1.0) ? since - 1.0 : 1.0 - since);
      rfin = volts * envelope * $sin(2.0 * PI * CARRIER_HZ * (delay_ns + since) * 1.0e-9 + phase_deg * PI / 180.0);
      #(STEP_NS);
    end
    rfin = 0.0;
  endtask

  // Run one frame from its start; times in the comments count from transmit
  task automatic frame(input int kind, input real delay_ns, input real phase_deg);
    realtime start;
    realtime transmit;
    start = $realtime;
    transmit = start + 5.0;
    fork
      begin
        en_rx = 1'b1;  // -5 ns
        wait_until(transmit + 2.0);
        en_lna = 1'b1;
        wait_until(transmit + 3.0);
        integrate = 1'b1;
        wait_until(transmit + 9.0);
        integrate = 1'b0;
        stb = 1'b1;
        wait_until(transmit + 9.5);
        en_lna = 1'b0;
        wait_until(transmit + 12.0);
        en_rx = 1'b0;
        wait_until(transmit + 19.0);
        stb = 1'b0;
      end
      begin
        if (kind == ECHO) echo(transmit, delay_ns, phase_deg, ECHO_VOLTS);
        if (kind == STRONG) echo(transmit, delay_ns, phase_deg, STRONG_VOLTS);
      end
    join
    wait_until(start + FRAME_NS);
  endtask

  // Check a frame's DET count and the edge that took it
  task automatic frame_checked(input int kind, input real delay_ns, input real phase_deg, input int expected);
    realtime transmit;
    int rises_before;
    int seen;
    transmit = $realtime + 5.0;
    rises_before = receiver_check.det_rises;
    frame(kind, delay_ns, phase_deg);
    seen = receiver_check.det_rises - rises_before;
    checks++;
    if (seen != expected)
      fail($sformatf("%s frame at %0.1f ns gave %0d DET, expected %0d", kind_name(kind), delay_ns, seen, expected));
    if (expected == 1 && seen == 1) begin
      checks++;
      if (receiver_check.det_rise < transmit + 14.999 || receiver_check.det_rise > transmit + 15.001)
        fail($sformatf("DET rose %0.3f ns after transmit, expected 15 ns", receiver_check.det_rise - transmit));
    end
  endtask

  // Trim, threshold and frames
  bit receiver_done = 1'b0;
  int best_code = 0;
  real best_integral = 0.0;
  real integral;
  real corr_start;
  real amp_quiet;

  initial begin
    // Release reset between CLK edges
    #23 rst_n = 1'b1;
    wait_until(45.0);

    // Pick the trim code whose 5 ns echo integrates most, as the transistor benches do
    for (int code = 0; code < 4; code++) begin
      {trim1, trim0} = 2'(code);
      fork
        frame(ECHO, 5.0, 0.0);
        begin
          #(5.0 + 3.0);
          corr_start = receiver.corr_diff;
          #(6.0);
          integral = receiver.corr_diff - corr_start;
        end
      join
      $display("trim code %0d: integral %0.4f V", code, integral);
      if (integral > best_integral) begin
        best_integral = integral;
        best_code = code;
      end
    end
    checks++;
    if (best_integral <= 0.0) fail("no trim code integrates the echo");
    {trim1, trim0} = 2'(best_code);
    $display("trim code %0d", best_code);

    // Set VTH to the no-echo AMP_OUT at the latch instant plus the margin
    fork
      frame_checked(NONE, 0.0, 0.0, 0);
      begin
        #(5.0 + LATCH_NS);
        amp_quiet = receiver.amp_out;
      end
    join
    vth = amp_quiet + THRESHOLD_MARGIN;
    $display("threshold %0.4f V from AMP_OUT %0.4f V", vth, amp_quiet);

    // Frames of the transistor benches; the echoes at 7, 3, 5 and 7 ns run back to back
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(ECHO, 3.0, 0.0, 1);
    frame_checked(STRONG, 0.0, 0.0, 0);
    frame_checked(ECHO, 5.0, 0.0, 1);
    frame_checked(STRONG, 10.0, 0.0, 0);
    frame_checked(ECHO, 7.0, 0.0, 1);
    frame_checked(ECHO, 3.0, 90.0, 1);
    frame_checked(ECHO, 5.0, 90.0, 1);
    frame_checked(ECHO, 7.0, 90.0, 1);

    // Let the stretch run out through silent frames
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(NONE, 0.0, 0.0, 0);

    // Reset in the middle of a stretch, 30 ns after transmit
    fork
      frame_checked(ECHO, 5.0, 0.0, 1);
      begin
        #(5.0 + 28.0);
        checks++;
        if (rx_data !== 1'b1) fail("RX_DATA is not high before the reset");
        rst_n = 1'b0;
        #(0.5);
        checks++;
        if (rx_data !== 1'b0) fail("RX_DATA stayed high in reset");
        #(13.5);
        rst_n = 1'b1;
      end
    join
    checks++;
    if (rx_data !== 1'b0) fail("RX_DATA came back after reset");
    frame_checked(NONE, 0.0, 0.0, 0);
    checks++;
    if (rx_data !== 1'b0) fail("RX_DATA high after reset with no detection");
    frame_checked(ECHO, 5.0, 90.0, 1);
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(NONE, 0.0, 0.0, 0);
    frame_checked(NONE, 0.0, 0.0, 0);
    receiver_done = 1'b1;
  end

  // Summary
  int total;

  initial begin
    wait (receiver_done);
    #1;
    $display("group receiver checks %0d failures %0d detections %0d", receiver_check.checks,
             receiver_check.failures, receiver_check.detections);
    $display("group frames checks %0d failures %0d", checks, failures);
    total = receiver_check.failures + failures;
    $display("total failures %0d", total);
    $display("bench complete");
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(2000.0);
    $fatal(1, "bench did not finish by 2 us");
  end

endmodule
