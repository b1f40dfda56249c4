// Behavioural analog top for the logic bench

`timescale 1ns / 1fs

module analog_model (
  input  logic       reference,
  input  logic       en,
  input  logic       hold,
  input  logic [3:0] band,
  output logic       fb,
  output logic [3:0] phase,
  output logic       tune_low,
  output logic       tune_high
);

  // tune_monitor thresholds and the pump's output range
  localparam real TUNE_LOW_V = 0.35;
  localparam real TUNE_HIGH_V = 0.80;
  localparam real PUMP_MIN_V = 0.10;
  localparam real PUMP_MAX_V = 1.10;

  // reference dropout and its pull on vtune
  localparam real REFERENCE_TIMEOUT_NS = 20.0;
  localparam real PUMP_SLEW_V_PER_NS = 0.008;

  localparam real UPDATE_NS = 1.0;
  localparam real COUNT_HZ = 4.0e6;
  localparam real RATIO = 32.0;
  localparam real OVERSHOOT_NS = 150.0;

  // fitted figures, set by the bench
  real band_hz[0:15];
  real gain_hz_per_v;
  real preset_v;
  real settle_tau_s;
  real acquisition_s;
  real start_delay_s;

  // disturbances, set by the cases
  real drift_hz;
  real overshoot_v;
  bit dead;
  bit stopped;
  bit half_rate;
  bit loop_open;
  bit force_code;
  logic [3:0] forced_code;
  logic [3:0] start_state;
  bit instant_lock;
  real edge_shift_ns;

  // state seen by the cases
  real vtune;
  real frequency_hz;
  real vtune_peak;
  bit running;
  bit phase_locked;

  logic [3:0] state;
  real bank_hz;
  real loop_v;
  real loop_tau_ns;
  real release_ns;
  real last_reference_ns;
  real last_update_ns;
  real en_rise_ns;
  bit hold_seen;

  initial begin
    for (int k = 0; k < 16; k++) band_hz[k] = 6.4e9;
    gain_hz_per_v = 170e6;
    preset_v = 0.576;
    settle_tau_s = 50e-9;
    acquisition_s = 1.5e-6;
    start_delay_s = 0.3e-6;
    clear_disturbances();
    state = 4'b0000;
    running = 1'b0;
    phase_locked = 1'b0;
    vtune = 0.576;
    loop_v = 0.576;
    vtune_peak = 0.0;
    bank_hz = 6.4e9;
    frequency_hz = 6.4e9;
    loop_tau_ns = 100.0;
    release_ns = 0.0;
    last_reference_ns = 0.0;
    last_update_ns = 0.0;
    en_rise_ns = 0.0;
    hold_seen = 1'b1;
  end

  task automatic clear_disturbances();
    drift_hz = 0.0;
    overshoot_v = 0.0;
    dead = 1'b0;
    stopped = 1'b0;
    half_rate = 1'b0;
    loop_open = 1'b0;
    force_code = 1'b0;
    forced_code = 4'b0000;
    start_state = 4'b0000;
    instant_lock = 1'b0;
    edge_shift_ns = 0.0;
  endtask

  // next state of div8, whose gated feedback breaks the second Johnson cycle
  function automatic logic [3:0] successor(input logic [3:0] q);
    return {q[2:0], ~q[3] & (q[0] | ~q[2])};
  endfunction

  always @(posedge reference) last_reference_ns = $realtime;

  // tune voltage and frequency
  always #(UPDATE_NS) begin : tune_update
    real dt_ns, target_hz, lock_v, error_hz, since_ns, hump;
    bit reference_present;

    dt_ns = $realtime - last_update_ns;
    last_update_ns = $realtime;
    if (en && !running && !dead && $realtime - en_rise_ns >= start_delay_s * 1e9) begin
      state = start_state;
      running = 1'b1;
    end
    reference_present = ($realtime - last_reference_ns) < REFERENCE_TIMEOUT_NS;

    // settle the bank after a band change
    bank_hz = bank_hz + (band_hz[band] + drift_hz - bank_hz) * (1.0 - $exp(-dt_ns * 1e-9 / settle_tau_s));

    // divider output that the detector compares with the reference
    if (stopped || !running) target_hz = 1.0e12;
    else if (half_rate) target_hz = 2.0 * RATIO * 200e6;
    else target_hz = RATIO * 200e6;
    lock_v = preset_v + (target_hz - bank_hz) / gain_hz_per_v;

    hump = 0.0;
    if (!en || hold) begin
      loop_v = loop_v + (preset_v - loop_v) * (1.0 - $exp(-dt_ns * 1e-9 / settle_tau_s));
      phase_locked = 1'b0;
      hold_seen = 1'b1;
    end else if (!reference_present) begin
      loop_v = loop_v - PUMP_SLEW_V_PER_NS * dt_ns;
      if (loop_v < 0.0) loop_v = 0.0;
      phase_locked = 1'b0;
    end else begin
      // start the acquisition so that the error reaches one count after acquisition_s
      // Take the error from the new band's settled frequency, because hold is released in the
      // cycle that sets the last band.
      if (hold_seen && instant_lock) begin
        hold_seen = 1'b0;
        release_ns = $realtime;
        loop_v = lock_v;
        phase_locked = 1'b1;
      end else if (hold_seen) begin
        hold_seen = 1'b0;
        release_ns = $realtime;
        error_hz = band_hz[band] + drift_hz + gain_hz_per_v * (loop_v - preset_v) - RATIO * 200e6;
        if (error_hz < 0.0) error_hz = -error_hz;
        if (error_hz > COUNT_HZ * 2.72) loop_tau_ns = acquisition_s * 1e9 / $ln(error_hz / COUNT_HZ);
        else loop_tau_ns = acquisition_s * 1e9;
      end
      since_ns = $realtime - release_ns;
      hump = overshoot_v * (since_ns / OVERSHOOT_NS) * $exp(1.0 - since_ns / OVERSHOOT_NS);

      if (loop_open) begin
        phase_locked = 1'b0;
      end else if (lock_v < PUMP_MIN_V || lock_v > PUMP_MAX_V) begin
        phase_locked = 1'b0;
        if (lock_v < PUMP_MIN_V) lock_v = PUMP_MIN_V;
        else lock_v = PUMP_MAX_V;
        loop_v = loop_v + (lock_v - loop_v) * (1.0 - $exp(-dt_ns / loop_tau_ns));
      end else if (phase_locked) begin
        loop_v = lock_v;
      end else begin
        loop_v = loop_v + (lock_v - loop_v) * (1.0 - $exp(-dt_ns / loop_tau_ns));
        if ((loop_v - lock_v) * gain_hz_per_v < 50e3 && (lock_v - loop_v) * gain_hz_per_v < 50e3
            && hump * gain_hz_per_v < 50e3)
          phase_locked = 1'b1;
      end
    end

    vtune = loop_v + hump;
    if (vtune > vtune_peak) vtune_peak = vtune;
    if (phase_locked && !stopped && !half_rate) frequency_hz = RATIO * 200e6;
    else frequency_hz = bank_hz + gain_hz_per_v * (vtune - preset_v);
    tune_low = vtune < TUNE_LOW_V;
    tune_high = vtune > TUNE_HIGH_V;
  end

  // oscillator start
  always @(posedge en) en_rise_ns = $realtime;

  always @(negedge en) begin
    running = 1'b0;
    state = 4'b0000;
  end

  // divider chain
  // Each step of div8 takes four oscillator cycles, or eight with a TSPC stage at half rate.
  // With edge_shift_ns set and the loop locked, every fb rising edge is put on the 5 ns grid of
  // the reference, shifted by edge_shift_ns, so that clk samples the fb count as it changes.
  always begin : divider
    real step_ns, edge_ns;
    if (!running) begin
      @(posedge running);
    end else if (stopped) begin
      #(UPDATE_NS);
    end else begin
      step_ns = (half_rate ? 8.0 : 4.0) / frequency_hz * 1e9;
      if (edge_shift_ns != 0.0 && phase_locked && !half_rate && state == 4'b0111) begin
        edge_ns = last_reference_ns + edge_shift_ns;
        while (edge_ns <= $realtime) edge_ns = edge_ns + 5.0;
        #(edge_ns - $realtime);
      end else begin
        #(step_ns);
      end
      if (running && !stopped) state = successor(state);
    end
  end

  assign phase = force_code ? forced_code : state;
  assign fb = state[3];

endmodule
