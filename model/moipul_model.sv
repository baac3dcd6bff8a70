// Moipul receiver model
`timescale 1ns / 1fs

`ifndef MOIPUL_MODEL_PARAMETERS
`define MOIPUL_MODEL_PARAMETERS "model_tt.svh"
`endif

module moipul_model (
    input  real  rfin,
    input  logic pd, en_lna, en_rx, integrate, stb,
    input  real  vth,
    input  logic trim0, trim1, clk, rst_n,
    output logic det, rx_data
);

  `include `MOIPUL_MODEL_PARAMETERS

  localparam real PI = 3.14159265358979;

  // Time steps in ns: 100 per carrier period while the tank is live, and a
  // coarse one while the LNA is off and its tank has rung down
  localparam real FINE_STEP_NS = 0.0025;
  localparam real COARSE_STEP_NS = 0.1;
  localparam real TANK_QUIET = 1.0e-9;

  // Part variation, written by a testbench between frames
  real offset_current_shift = 0.0;
  real corr_start_shift = 0.0;
  real comparator_offset_shift = 0.0;

  // Decision noise (an estimate from .noise), on with +decision_noise
  real noise_sigma = 0.0;
  integer noise_seed = 1;
  initial begin
    if ($test$plusargs("decision_noise")) noise_sigma = DECISION_NOISE;
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;
  end

  // LNA at the trim code
  real lna_gain, lna_f0, lna_q, lna_omega;
  task automatic select_trim();
    case ({trim1, trim0})
      2'd0: begin lna_gain = LNA_GAIN_CODE0; lna_f0 = LNA_F0_CODE0; lna_q = LNA_Q_CODE0; end
      2'd1: begin lna_gain = LNA_GAIN_CODE1; lna_f0 = LNA_F0_CODE1; lna_q = LNA_Q_CODE1; end
      2'd2: begin lna_gain = LNA_GAIN_CODE2; lna_f0 = LNA_F0_CODE2; lna_q = LNA_Q_CODE2; end
      default: begin lna_gain = LNA_GAIN_CODE3; lna_f0 = LNA_F0_CODE3; lna_q = LNA_Q_CODE3; end
    endcase
    lna_omega = 2.0 * PI * lna_f0;
  endtask

  // Input devices conduct once the cascode gates have risen
  logic lna_on = 1'b0;
  always @(en_lna) lna_on <= #(LNA_WAKE_DELAY * 1.0e9) en_lna;

  // Squarer current reaches the nodes from INT's rise until the hold edge
  logic squarer_on = 1'b0;
  always @(posedge integrate) squarer_on = 1'b1;
  always @(negedge integrate) squarer_on <= #(HOLD_DELAY * 1.0e9) 1'b0;

  // Hold edge: the steering kicks the nodes by the hold step
  logic hold_kick = 1'b0;
  always @(negedge squarer_on) if (en_rx && !pd) hold_kick = 1'b1;

  logic coarse_tick = 1'b0;
  always #(COARSE_STEP_NS) coarse_tick = ~coarse_tick;

  // State
  real tank = 0.0;
  real tank_flux = 0.0;
  real squarer_current = 0.0;
  real corr_diff = 0.0;
  real amp_target = 0.0;
  real amp_out = AMP_LEVEL;

  real step_ns, step, drive, swing;
  realtime last_ns = 0.0;

  // Decay factors over a step, kept while the step stays the same
  real cached_step_ns = -1.0;
  real node_decay, amp_decay;

  logic trim_changed = 1'b1;
  always @(trim0 or trim1) trim_changed = 1'b1;

  initial forever begin
    if (trim_changed) begin
      select_trim();
      trim_changed = 1'b0;
    end
    step_ns = (lna_on || tank * tank + tank_flux * tank_flux > TANK_QUIET * TANK_QUIET)
        ? FINE_STEP_NS : COARSE_STEP_NS;
    if (step_ns == FINE_STEP_NS) begin
      #(step_ns);
    end else begin
      // the wake-up starts on its edge, not on the coarse grid
      @(coarse_tick or lna_on);
    end
    // elapsed time to the femtosecond, so that equal steps compare equal
    step_ns = $rtoi(($realtime - last_ns) * 1.0e6 + 0.5) / 1.0e6;
    last_ns = $realtime;
    step = step_ns * 1.0e-9;
    if (step_ns != cached_step_ns) begin
      cached_step_ns = step_ns;
      node_decay = $exp(-step / CORR_LEAK_TAU);
      amp_decay = $exp(-step * 2.0 * PI * AMP_BANDWIDTH);
    end

    // Tank as a band-pass of gain G at f0 and loaded Q:
    //   dv/dt = (w0/Q) (G x - v) - w0 y,   dy/dt = w0 v
    drive = (lna_on && !pd) ? lna_gain * rfin : 0.0;
    tank = tank + step * ((lna_omega / lna_q) * (drive - tank) - lna_omega * tank_flux);
    tank_flux = tank_flux + step * lna_omega * tank;

    // Squarer: i = K v^2 / (1 + v^2 / Vs^2) + I_offset
    squarer_current = SQUARER_GAIN * tank * tank / (1.0 + tank * tank / (SQUARER_SATURATION * SQUARER_SATURATION))
        + SQUARER_OFFSET + offset_current_shift;

    // Integrating nodes: C dV/dt = i - V C / tau, with the leak alone in the hold
    if (pd || !en_rx) begin
      corr_diff = 0.0;
    end else if (squarer_on) begin
      corr_diff = corr_diff * node_decay + squarer_current * CORR_LEAK_TAU / CORR_CAPACITANCE * (1.0 - node_decay);
    end else if (stb) begin
      corr_diff = corr_diff * node_decay;
    end else begin
      // auto-zero and reset until INT leave the nodes at their residual
      corr_diff = CORR_START + corr_start_shift;
    end
    if (hold_kick) begin
      corr_diff = corr_diff + HOLD_STEP;
      hold_kick = 1'b0;
    end

    // amp5t: gain A about its level, limited towards each rail, one pole
    if (pd || !en_rx) begin
      amp_target = AMP_LEVEL;
    end else begin
      swing = (corr_diff > 0.0) ? AMP_HIGH - AMP_LEVEL : AMP_LEVEL - AMP_LOW;
      amp_target = AMP_LEVEL + swing * $tanh(AMP_GAIN * corr_diff / swing);
    end
    amp_out = amp_target + (amp_out - amp_target) * amp_decay;
  end

  // Standard normal draw (Box-Muller)
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Comparator: decides AMP_OUT against VTH at its decision time after the
  // strobe, holds COMP while STB is high and clears it when STB falls
  logic comp = 1'b0;
  real overdrive;
  always @(posedge stb) begin
    #(COMP_DECISION_TIME * 1.0e9);
    overdrive = amp_out - vth - COMP_OFFSET - comparator_offset_shift + noise_sigma * gaussian();
    if (stb) comp = (overdrive > 0.0);
  end
  always @(negedge stb) comp = 1'b0;

  moipul_logic logic_core (
      .clk(clk),
      .rst_n(rst_n),
      .stb(stb),
      .comp(comp),
      .det(det),
      .rx_data(rx_data)
  );

endmodule
