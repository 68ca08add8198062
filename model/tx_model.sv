`timescale 1ps / 1fs

module tx_model #(
  parameter real STEP_S = 50e-12
) (
  input  logic       data,
  input  logic [2:0] trim,
  input  logic       tap_en,
  output real        envelope_v,
  output real        rf_v,
  output real        supply_a,
  output logic       carrier
);

  // one corner's parameters, fitted from the block benches and given as plusargs
  real delay_on_s = 0.3e-9;
  real delay_off_s = 0.3e-9;
  real kick_idle_v = 0.1;
  real growth_idle_per_s = 1.5e9;
  real kick_zero_v = 0.1;
  real growth_zero_per_s = 1.5e9;
  real common_idle_v = 1.6;
  real common_open_v = 0.8;
  real common_zero_v = 0.8;
  real common_tau_s = 1e-6;
  real settled_v = 0.6;
  real decay_s = 0.5e-9;
  real match_gain = 1.0;
  real match_lag_s = 0.5e-9;
  real supply_on_a = 5e-3;
  real supply_off_a = 1e-9;
  real edge_charge_c = 1e-12;
  real f_code_hz [0:7];

  // tank amplitude a, tank common mode, output y at rf_out, carrier phase
  real a = 0.0;
  real common;
  real y = 0.0;
  real phase = 0.0;
  real edge_charge = 0.0;

  initial begin
    void'($value$plusargs("delay_on_s=%f", delay_on_s));
    void'($value$plusargs("delay_off_s=%f", delay_off_s));
    void'($value$plusargs("kick_idle_v=%f", kick_idle_v));
    void'($value$plusargs("growth_idle_per_s=%f", growth_idle_per_s));
    void'($value$plusargs("kick_zero_v=%f", kick_zero_v));
    void'($value$plusargs("growth_zero_per_s=%f", growth_zero_per_s));
    void'($value$plusargs("common_idle_v=%f", common_idle_v));
    void'($value$plusargs("common_open_v=%f", common_open_v));
    void'($value$plusargs("common_zero_v=%f", common_zero_v));
    void'($value$plusargs("common_tau_s=%f", common_tau_s));
    void'($value$plusargs("settled_v=%f", settled_v));
    void'($value$plusargs("decay_s=%f", decay_s));
    void'($value$plusargs("match_gain=%f", match_gain));
    void'($value$plusargs("match_lag_s=%f", match_lag_s));
    void'($value$plusargs("supply_on_a=%f", supply_on_a));
    void'($value$plusargs("supply_off_a=%f", supply_off_a));
    void'($value$plusargs("edge_charge_c=%f", edge_charge_c));
    for (int code = 0; code < 8; code++) begin
      real frequency;
      frequency = 450e6 * (1.0 + 0.016 * (code - 3.5));
      void'($value$plusargs($sformatf("f_code%0d_hz=%%f", code), frequency));
      f_code_hz[code] = frequency;
    end
    common = common_idle_v;
  end

  // switches, a driver delay after each data edge
  logic switched = 1'b0;
  always @(data)
    if (data) switched <= #(delay_on_s * 1e12) 1'b1;
    else switched <= #(delay_off_s * 1e12) 1'b0;

  // kick and carrier phase at each closing edge. The kick and the growth that follows depend
  // on how far the tank's common mode has recovered since the last burst, from common_zero_v
  // one zero bit after it to common_idle_v after a long zero.
  real growth_per_s;

  always @(posedge switched) begin
    real recovered;
    real kick;
    recovered = 1.0;
    if (common_idle_v - common_zero_v > 1e-3)
      recovered = (common - common_zero_v) / (common_idle_v - common_zero_v);
    if (recovered < 0.0) recovered = 0.0;
    if (recovered > 1.0) recovered = 1.0;
    kick = kick_zero_v + recovered * (kick_idle_v - kick_zero_v);
    growth_per_s = growth_zero_per_s + recovered * (growth_idle_per_s - growth_zero_per_s);
    if (a < kick) a = kick;
    phase = 0.0;
  end

  always @(negedge switched) common = common_open_v;

  always @(data) edge_charge = edge_charge + edge_charge_c;

  always #(STEP_S * 1e12) begin
    if (switched)
      // da/dt = sigma a (1 - a^2/A^2), solved exactly over one step
      a = settled_v * a / $sqrt(a * a + (settled_v * settled_v - a * a) * $exp(-2.0 * growth_per_s * STEP_S));
    else begin
      // damped tank, and the common mode relaxing toward idle
      a = a * $exp(-STEP_S / decay_s);
      common = common_idle_v + (common - common_idle_v) * $exp(-STEP_S / common_tau_s);
    end

    // first-order lag of the match
    y = y + (match_gain * a - y) * (1.0 - $exp(-STEP_S / match_lag_s));

    phase = phase + 2.0 * 3.141592653589793 * f_code_hz[trim] * STEP_S;
    if (phase > 2.0 * 3.141592653589793) phase = phase - 2.0 * 3.141592653589793;
    envelope_v = y;
    rf_v = y * $cos(phase);

    // supply current by state, and the driver's charge per edge
    supply_a = (switched ? supply_on_a : supply_off_a) + edge_charge / STEP_S;
    edge_charge = 0.0;
  end

  // squared carrier from the tap, while it is on and the tank swings above a tenth of its
  // settled amplitude
  logic running;
  assign running = tap_en && a > 0.1 * settled_v;

  initial carrier = 1'b0;
  always begin
    if (running) begin
      #(0.5e12 / f_code_hz[trim]);
      carrier = running ? ~carrier : 1'b0;
    end else begin
      carrier = 1'b0;
      @(posedge running);
    end
  end

endmodule
