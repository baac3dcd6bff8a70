// Model frame testbench
`timescale 1ns / 1fs

module moipul_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real FRAME_NS = 50.0;
  localparam real CARRIER_GHZ = 4.0;
  localparam real RF_STEP_NS = 0.0025;

  real  rfin = 0.0;
  real  vth;
  logic pd = 1'b0, en_lna = 1'b0, en_rx = 1'b0, integrate = 1'b0, stb = 1'b0;
  logic trim0, trim1;
  logic clk = 1'b0, rst_n = 1'b0;
  logic det, rx_data;

  moipul_model dut (.*);

  integer trim_code;
  initial begin
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
    trim0 = trim_code[0];
    trim1 = trim_code[1];
    if (!$value$plusargs("vth=%f", vth)) vth = 0.9;
  end

  initial #1.0 rst_n = 1'b1;

  // Clock rises 5 ns after each transmit
  initial begin
    #10.0;
    forever begin
      clk = 1'b1;
      #5.0 clk = 1'b0;
      #5.0;
    end
  end

  // Echo: half the source EMF at the matched input, 2 ns triangle on 4 GHz
  task automatic echo(input real emf, input real start_ns, input real phase_deg);
    real offset_ns;
    #(start_ns - $realtime);
    offset_ns = 0.0;
    while (offset_ns <= 2.0) begin
      rfin = 0.5 * emf * (1.0 - ((offset_ns - 1.0) < 0.0 ? 1.0 - offset_ns : offset_ns - 1.0))
          * $sin(2.0 * PI * CARRIER_GHZ * offset_ns + phase_deg * PI / 180.0);
      #(RF_STEP_NS);
      offset_ns = $realtime - start_ns;
    end
    rfin = 0.0;
  endtask

  // One frame from 5 ns before transmit; returns the readings of the frame
  real start_value, hold_value, amp_value, vth_value;
  logic det_seen;
  task automatic frame(input real tx, input real emf, input real delay_ns, input real phase_deg);
    det_seen = 1'b0;
    fork
      begin
        en_rx = 1'b1;
        #7.0 en_lna = 1'b1;
        #1.0 integrate = 1'b1;
        #6.0 integrate = 1'b0;
        stb = 1'b1;
        #0.5 en_lna = 1'b0;
        #2.5 en_rx = 1'b0;
        #7.0 stb = 1'b0;
      end
      if (emf != 0.0) echo(emf, tx + delay_ns, phase_deg);
      begin
        #(tx + 3.0 - $realtime) start_value = dut.corr_diff;
        #6.0 hold_value = dut.corr_diff;
        #2.0 amp_value = dut.amp_out;
        vth_value = vth;
        #4.5;
        while ($realtime < tx + 24.5) begin
          #0.1 if (det) det_seen = 1'b1;
        end
      end
    join
    #(tx + FRAME_NS - 5.0 - $realtime);
  endtask

  // Frame list: "part OFFSET_A START_V COMP_OFFSET_V", "trim MARGIN_V" or
  // "frame EMF_V DELAY_NS PHASE_DEG"
  integer list, count, index;
  string kind, list_name;
  real first, second, third, tx;
  initial begin
    if (!$value$plusargs("frames=%s", list_name)) $fatal(1, "no frame list given (+frames=FILE)");
    list = $fopen(list_name, "r");
    if (list == 0) $fatal(1, "cannot open frame list %s", list_name);
    index = 0;
    while (!$feof(list)) begin
      count = $fscanf(list, "%s", kind);
      if (count != 1) break;
      tx = index * FRAME_NS + 5.0;
      if (kind == "part") begin
        count = $fscanf(list, "%f %f %f\n", first, second, third);
        if (count != 3) $fatal(1, "garbled part line");
        dut.offset_current_shift = first;
        dut.corr_start_shift = second;
        dut.comparator_offset_shift = third;
      end else if (kind == "trim") begin
        count = $fscanf(list, "%f\n", first);
        if (count != 1) $fatal(1, "garbled trim line");
        #(tx - 5.0 - $realtime);
        frame(tx, 0.0, 0.0, 0.0);
        vth = amp_value + first;
        $display("frame %0d kind trim start %.6e hold %.6e amp %.6e vth %.6e det %0d",
                 index, start_value, hold_value, amp_value, vth_value, det_seen);
        index = index + 1;
      end else if (kind == "frame") begin
        count = $fscanf(list, "%f %f %f\n", first, second, third);
        if (count != 3) $fatal(1, "garbled frame line");
        #(tx - 5.0 - $realtime);
        frame(tx, first, second, third);
        $display("frame %0d kind echo start %.6e hold %.6e amp %.6e vth %.6e det %0d",
                 index, start_value, hold_value, amp_value, vth_value, det_seen);
        index = index + 1;
      end else begin
        $fatal(1, "unknown line kind %s", kind);
      end
    end
    $fclose(list);
    $display("frames done %0d", index);
    $finish;
  end

endmodule
