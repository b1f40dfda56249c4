// pll_ctrl bench around the analog model

`timescale 1ns / 1fs

module pll_ctrl_tb;

  import pll_ctrl_pkg::*;

  localparam real TARGET_HZ = 6.4e9;
  localparam real CYCLE_NS = 1e9 / CLOCK_HZ;
  localparam real WINDOW_NS = WINDOW_CYCLES * CYCLE_NS;
  localparam real SEARCH_NS = SEARCH_WINDOWS * (SEARCH_SETTLE_CYCLES + WINDOW_CYCLES) * CYCLE_NS;
  localparam real RELEASE_NS = STARTUP_WAIT_CYCLES * CYCLE_NS + SEARCH_NS;
  localparam real LOCK_NS = RELEASE_NS + (RELEASE_WAIT_CYCLES + LOCK_WINDOWS * WINDOW_CYCLES) * CYCLE_NS;
  localparam real TIMEOUT_NS = LOCK_TIMEOUT_CYCLES * CYCLE_NS;
  localparam real SLACK_NS = 100.0;
  localparam real BENCH_LIMIT_NS = 3.0e6;

  // figures of the phase-domain model, from the generated include
  real param_band_hz[0:15];
  real param_gain_hz_per_v;
  real param_preset_v;
  real param_window_low_v;
  real param_window_high_v;
  real param_settle_tau_s;
  real param_acquisition_s;

  task automatic load_parameters();
`include "logic_params.svh"
  endtask

  // clock, reset and register port
  logic clk = 1'b0;
  logic rst_n;
  bit clock_on = 1'b1;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_write = 1'b0;

  logic fb, tune_low, tune_high, hold, en, lock, cal_fail;
  logic [3:0] phase, band;
  logic [7:0] reg_rdata;

  always #(CYCLE_NS / 2.0) clk = clock_on ? ~clk : 1'b0;

  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n), .fb(fb), .phase(phase), .tune_low(tune_low), .tune_high(tune_high),
    .band(band), .hold(hold), .en(en), .lock(lock), .cal_fail(cal_fail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata)
  );

  analog_model model (
    .reference(clk), .en(en), .hold(hold), .band(band),
    .fb(fb), .phase(phase), .tune_low(tune_low), .tune_high(tune_high)
  );

  // event records
  int failures = 0;
  int cases_run = 0;
  int case_failures;
  real start_ns;
  real last_clk_ns = 0.0;
  real lock_rise_ns, lock_fall_ns, hold_rise_ns, hold_fall_ns, fail_ns;
  int lock_rises, lock_falls, hold_rises, hold_falls;
  bit tune_high_unlocked;
  int lock_count_min, lock_count_max;

  always @(posedge clk) last_clk_ns = $realtime;

  always @(posedge lock) begin
    lock_rise_ns = $realtime;
    lock_rises++;
  end

  always @(negedge lock) begin
    lock_fall_ns = $realtime;
    lock_falls++;
  end

  always @(posedge hold) begin
    hold_rise_ns = $realtime;
    hold_rises++;
  end

  always @(negedge hold) begin
    hold_fall_ns = $realtime;
    hold_falls++;
  end

  always @(posedge cal_fail) fail_ns = $realtime;

  always @(posedge tune_high) if (!lock && !hold) tune_high_unlocked = 1'b1;

  // fb counts of the windows that the lock test judges
  always @(posedge clk)
    if (dut.window_done && dut.state == dut.ACQUIRE) begin
      if (dut.window_count < lock_count_min) lock_count_min = dut.window_count;
      if (dut.window_count > lock_count_max) lock_count_max = dut.window_count;
    end

  task automatic clear_records();
    lock_rise_ns = -1.0;
    lock_fall_ns = -1.0;
    hold_rise_ns = -1.0;
    hold_fall_ns = -1.0;
    fail_ns = -1.0;
    lock_rises = 0;
    lock_falls = 0;
    hold_rises = 0;
    hold_falls = 0;
    tune_high_unlocked = 1'b0;
    lock_count_min = 1000;
    lock_count_max = 0;
  endtask

  // checks and case bookkeeping
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  check failed: %s", what);
    end
  endtask

  task automatic begin_case();
    case_failures = 0;
  endtask

  task automatic end_case(input string name);
    cases_run++;
    $display("case %0d %s: %s", cases_run, name, case_failures == 0 ? "pass" : "FAIL");
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real since(input real from_ns);
    return ($realtime - from_ns) / 1000.0;
  endfunction

  // band tables
  task automatic use_model_table();
    for (int k = 0; k < 16; k++) model.band_hz[k] = param_band_hz[k];
  endtask

  function automatic real mean_step_hz();
    return (param_band_hz[0] - param_band_hz[15]) / 15.0;
  endfunction

  // Put the preset band distance_hz above the target (below for a negative distance), and stretch
  // the table about the preset band where the bank would not reach the target otherwise.
  task automatic use_shifted_table(input real distance_hz);
    real scale, reach;
    reach = 6.5 * mean_step_hz();
    scale = magnitude(distance_hz) > reach ? magnitude(distance_hz) / reach : 1.0;
    for (int k = 0; k < 16; k++)
      model.band_hz[k] = TARGET_HZ + distance_hz + scale * (param_band_hz[k] - param_band_hz[PRESET_BAND]);
  endtask

  task automatic shift_table(input real shift_hz);
    for (int k = 0; k < 16; k++) model.band_hz[k] = param_band_hz[k] + shift_hz;
  endtask

  function automatic real band_error_hz(input int code);
    return magnitude(model.band_hz[code] + model.drift_hz - TARGET_HZ);
  endfunction

  function automatic int nearest_band();
    int best;
    best = 0;
    for (int k = 1; k < 16; k++) if (band_error_hz(k) < band_error_hz(best)) best = k;
    return best;
  endfunction

  // A band within two counts of the nearest one is accepted, since each window reads to one count.
  function automatic bit band_is_near(input int code);
    return band_error_hz(code) <= band_error_hz(nearest_band()) + 8e6;
  endfunction

  // register port
  task automatic register_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic register_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // waits
  task automatic wait_ns(input real delay_ns);
    #(delay_ns);
  endtask

  task automatic wait_lock(input real limit_ns, output bit locked);
    real stop_ns;
    stop_ns = $realtime + limit_ns;
    while (lock !== 1'b1 && $realtime < stop_ns) #10;
    locked = lock === 1'b1;
  endtask

  task automatic wait_unlock(input real limit_ns, output bit unlocked);
    real stop_ns;
    stop_ns = $realtime + limit_ns;
    while (lock === 1'b1 && $realtime < stop_ns) #1;
    unlocked = lock !== 1'b1;
  endtask

  task automatic wait_fail(input real limit_ns, output bit failed);
    real stop_ns;
    stop_ns = $realtime + limit_ns;
    while (cal_fail !== 1'b1 && $realtime < stop_ns) #10;
    failed = cal_fail === 1'b1;
  endtask

  // reset the logic and the model, then release reset
  task automatic cold_start();
    rst_n = 1'b0;
    clock_on = 1'b1;
    reg_write = 1'b0;
    #200;
    clear_records();
    @(negedge clk);
    rst_n = 1'b1;
    start_ns = $realtime;
  endtask

  task automatic prepare(input real distance_hz);
    model.clear_disturbances();
    use_shifted_table(distance_hz);
  endtask

  // lock from reset and hold it, with the timing of the sequence
  task automatic lock_from_reset(input string name, input bit exact_time);
    bit locked;
    cold_start();
    wait_lock(LOCK_NS + TIMEOUT_NS, locked);
    check(locked, $sformatf("no lock %0.2f us after reset", since(start_ns)));
    if (locked) begin
      check(hold_falls == 1, $sformatf("hold fell %0d times", hold_falls));
      check(hold_fall_ns - start_ns > RELEASE_NS - SLACK_NS && hold_fall_ns - start_ns < RELEASE_NS + SLACK_NS,
            $sformatf("hold released at %0.3f us, wanted %0.3f us", (hold_fall_ns - start_ns) / 1000.0, RELEASE_NS / 1000.0));
      if (exact_time)
        check(lock_rise_ns - start_ns > LOCK_NS - SLACK_NS && lock_rise_ns - start_ns < LOCK_NS + SLACK_NS,
              $sformatf("lock at %0.3f us, wanted %0.3f us", (lock_rise_ns - start_ns) / 1000.0, LOCK_NS / 1000.0));
      else
        check(lock_rise_ns - hold_fall_ns < TIMEOUT_NS,
              $sformatf("lock %0.3f us after release, timeout %0.3f us", (lock_rise_ns - hold_fall_ns) / 1000.0, TIMEOUT_NS / 1000.0));
      check(band_is_near(band), $sformatf("%s: band %0d is %0.1f MHz off, band %0d is %0.1f MHz off", name, band,
            band_error_hz(band) / 1e6, nearest_band(), band_error_hz(nearest_band()) / 1e6));
      check(cal_fail === 1'b0, "cal_fail asserted with lock");
      $display("  band %0d, hold released at %0.3f us, lock at %0.3f us", band, (hold_fall_ns - start_ns) / 1000.0,
               (lock_rise_ns - start_ns) / 1000.0);
    end
  endtask

  task automatic hold_lock(input real duration_ns);
    int falls;
    logic [7:0] data;
    falls = lock_falls;
    wait_ns(duration_ns);
    check(lock_falls == falls && lock === 1'b1, $sformatf("lock fell %0d times while it should hold", lock_falls - falls));
    register_read(ADDR_STATUS, data);
    check(data[1] == 1'b0, "sticky loss of lock set in a steady lock");
  endtask

  // cases
  task automatic case_lock_distance(input real distance_hz);
    string name;
    logic [7:0] data;
    name = $sformatf("lock with the preset band %0d MHz %s the target", $rtoi(magnitude(distance_hz) / 1e6 + 0.5),
                     distance_hz > 0 ? "above" : "below");
    begin_case();
    prepare(distance_hz);
    lock_from_reset(name, distance_hz < 10e6 && distance_hz > -10e6);
    if (lock === 1'b1) begin
      hold_lock(5 * WINDOW_NS);
      register_read(ADDR_BAND, data);
      check(data[3:0] == band, $sformatf("band register reads %0d, band is %0d", data[3:0], band));
      register_read(ADDR_OFFSET, data);
      check($signed(data) >= -OFFSET_TOLERANCE && $signed(data) <= OFFSET_TOLERANCE,
            $sformatf("last offset %0d counts in lock", $signed(data)));
    end
    end_case(name);
  endtask

  task automatic case_beyond(input bit beyond_fast_end);
    string name;
    bit failed;
    logic [7:0] data;
    name = beyond_fast_end ? "target beyond band 0, calibration fails" : "target beyond band 15, calibration fails";
    begin_case();
    model.clear_disturbances();
    if (beyond_fast_end) shift_table(TARGET_HZ - 100e6 - param_band_hz[0]);
    else shift_table(TARGET_HZ + 100e6 - param_band_hz[15]);
    cold_start();
    wait_fail(RELEASE_NS + SLACK_NS, failed);
    check(failed, $sformatf("no cal_fail %0.2f us after reset", since(start_ns)));
    check(band == (beyond_fast_end ? 4'd0 : 4'd15), $sformatf("search ended on band %0d", band));
    wait_ns(LOCK_NS + TIMEOUT_NS - RELEASE_NS);
    check(lock_rises == 0, "lock asserted");
    check(hold_falls == 0, "hold released after a failed search");
    register_read(ADDR_STATUS, data);
    check(data[4] == 1'b1 && data[3] == 1'b0, $sformatf("status reads %02h after a failed search", data));
    end_case(name);
  endtask

  task automatic case_dead_oscillator();
    bit failed;
    begin_case();
    prepare(0.0);
    model.dead = 1'b1;
    cold_start();
    wait_fail((STARTUP_WAIT_CYCLES + SEARCH_SETTLE_CYCLES + WINDOW_CYCLES) * CYCLE_NS + SLACK_NS, failed);
    check(failed, "no cal_fail in the first search window with a dead oscillator");
    wait_ns(LOCK_NS);
    check(lock_rises == 0, "lock asserted with a dead oscillator");
    check(hold_falls == 0, "hold released with a dead oscillator");
    end_case("dead oscillator from the start");
  endtask

  task automatic case_half_rate_search();
    bit failed;
    begin_case();
    prepare(0.0);
    model.half_rate = 1'b1;
    cold_start();
    wait_fail((STARTUP_WAIT_CYCLES + SEARCH_SETTLE_CYCLES + WINDOW_CYCLES) * CYCLE_NS + SLACK_NS, failed);
    check(failed, "no cal_fail in the first search window with the divider at half rate");
    wait_ns(LOCK_NS);
    check(lock_rises == 0, "lock asserted with the divider at half rate");
    check(hold_falls == 0, "hold released with the divider at half rate");
    end_case("divider at half rate during the search");
  endtask

  // A stopped or half-rate divider reads as zero offset, so only the fb count can catch it.
  task automatic case_divider_fault_in_lock(input bit half);
    string name;
    bit unlocked, failed;
    real fault_ns;
    logic [7:0] data;
    name = half ? "divider at half rate after lock" : "divider stopped after lock";
    begin_case();
    prepare(0.0);
    lock_from_reset(name, 1'b1);
    wait_ns(1234.5);
    fault_ns = $realtime;
    if (half) model.half_rate = 1'b1;
    else model.stopped = 1'b1;
    wait_unlock(2 * WINDOW_NS + SLACK_NS, unlocked);
    check(unlocked, $sformatf("lock still high %0.2f us after the fault", since(fault_ns)));
    register_read(ADDR_STATUS, data);
    check(data[1] == 1'b1, "sticky loss of lock not set");
    wait_fail(TIMEOUT_NS + SLACK_NS, failed);
    check(failed, "no cal_fail after the divider fault");
    wait_ns(2 * WINDOW_NS);
    check(lock_rises == 1 && lock !== 1'b1, "lock asserted again with a faulty divider");
    end_case(name);
  endtask

  task automatic case_illegal_start();
    begin_case();
    prepare(0.0);
    model.start_state = 4'b1001;
    lock_from_reset("divider starting in an illegal state", 1'b1);
    end_case("divider starting in an illegal state");
  endtask

  // A phase bus stuck at an illegal code while fb runs on reads as a steady index to a decoder
  // that ignores illegal codes, so only the code check can catch it.
  task automatic case_illegal_code();
    bit unlocked, locked;
    real fault_ns;
    logic [7:0] data;
    begin_case();
    prepare(0.0);
    lock_from_reset("illegal phase code in lock", 1'b1);
    wait_ns(1234.5);
    fault_ns = $realtime;
    model.forced_code = 4'b0101;
    model.force_code = 1'b1;
    wait_unlock(WINDOW_NS + SLACK_NS, unlocked);
    check(unlocked, "lock held through an illegal phase code");
    wait_ns(2 * WINDOW_NS - since(fault_ns) * 1000.0);
    model.force_code = 1'b0;
    register_read(ADDR_STATUS, data);
    check(data[1] == 1'b1, "sticky loss of lock not set after an illegal code");
    register_write(ADDR_STATUS, 8'h02);
    register_read(ADDR_STATUS, data);
    check(data[1] == 1'b0, "sticky loss of lock not cleared by writing one");
    wait_lock(TIMEOUT_NS, locked);
    check(locked, "no lock again on the same band after the illegal code");
    check(hold_rises == 0, "a search was started without auto recalibration");
    check(cal_fail === 1'b0, "cal_fail asserted after an illegal code");
    end_case("illegal phase code in lock");
  endtask

  // The fb edges sit on the clk edge and move by 40 ps every microsecond, so the window that holds
  // the move counts 201 or 199 fb cycles while the loop stays locked.
  task automatic case_count_201();
    begin_case();
    prepare(0.0);
    model.instant_lock = 1'b1;
    model.edge_shift_ns = 0.02;
    fork
      lock_from_reset("fb count 201 in a lock window", 1'b1);
      begin
        @(negedge hold);
        repeat (12) begin
          wait_ns(WINDOW_NS);
          model.edge_shift_ns = -model.edge_shift_ns;
        end
      end
    join
    check(lock_count_max == FB_COUNT_TARGET + 1,
          $sformatf("lock windows read %0d to %0d fb cycles, 201 wanted", lock_count_min, lock_count_max));
    $display("  lock windows read %0d to %0d fb cycles", lock_count_min, lock_count_max);
    if (lock === 1'b1) hold_lock(3 * WINDOW_NS);
    end_case("fb count 201 in a lock window");
  endtask

  task automatic case_reference_lost();
    bit locked;
    real stop_ns, restore_ns;
    int rises;
    int chosen;
    logic [7:0] data;
    begin_case();
    prepare(0.0);
    lock_from_reset("reference stopped while locked", 1'b1);
    chosen = band;

    // stop the reference
    wait_ns(777.0);
    clock_on = 1'b0;
    stop_ns = last_clk_ns;
    rises = lock_rises;
    wait_ns(2000.0);
    check(lock === 1'b0 && lock_fall_ns > stop_ns, "lock still high without a reference");
    check(lock_fall_ns - stop_ns <= 100.0, $sformatf("lock fell %0.1f ns after the last clk edge", lock_fall_ns - stop_ns));
    $display("  lock fell %0.1f ns after the last clk edge", lock_fall_ns - stop_ns);
    check(lock_rises == rises, "lock rose without a reference");

    // restore it
    @(posedge model.fb);
    clock_on = 1'b1;
    restore_ns = $realtime;
    wait_ns(500.0);
    check(hold === 1'b1 && hold_rise_ns > restore_ns - 2000.0, "no restart with hold asserted after the reference returned");
    register_read(ADDR_STATUS, data);
    check(data[2] == 1'b1 && data[1] == 1'b1, $sformatf("status reads %02h, reference lost and loss of lock wanted", data));
    register_write(ADDR_STATUS, 8'h06);
    register_read(ADDR_STATUS, data);
    check(data[2] == 1'b0 && data[1] == 1'b0, "sticky bits not cleared by writing one");
    wait_lock(LOCK_NS + SLACK_NS, locked);
    check(locked, $sformatf("no lock %0.2f us after the reference returned", since(restore_ns)));
    check(band == chosen, $sformatf("band %0d after the restart, %0d before", band, chosen));
    check(cal_fail === 1'b0, "cal_fail after the restart");
    end_case("reference stopped while locked and restored");
  endtask

  task automatic case_temperature_drift();
    real shift_hz;
    logic [7:0] data;
    begin_case();
    prepare(0.0);
    lock_from_reset("temperature drift after lock", 1'b1);
    register_read(ADDR_STATUS, data);
    check(data[5] == 1'b0, "tune edge flagged at the lock point");

    // drift the band until vtune sits between the monitor threshold and the window edge
    shift_hz = -((model.TUNE_HIGH_V + param_window_high_v) / 2.0 - model.vtune) * param_gain_hz_per_v;
    for (int k = 1; k <= 100; k++) begin
      model.drift_hz = shift_hz * k / 100.0;
      wait_ns(100.0);
    end
    wait_ns(WINDOW_NS);
    check(tune_high === 1'b1, $sformatf("tune_high low with vtune at %0.3f V", model.vtune));
    register_read(ADDR_STATUS, data);
    check(data[5] == 1'b1, $sformatf("status reads %02h, tune edge wanted", data));
    check(data[1] == 1'b0 && data[4] == 1'b0, $sformatf("status reads %02h, no fault wanted", data));
    check(lock_falls == 0 && lock === 1'b1, "lock fell during the drift");
    end_case("temperature drift to the tune window edge after lock");
  endtask

  task automatic case_overshoot();
    logic [7:0] data;
    begin_case();
    prepare(0.0);
    model.overshoot_v = 0.83 - param_preset_v;
    lock_from_reset("vtune above 0.80 V during acquisition", 1'b1);
    check(model.vtune_peak > model.TUNE_HIGH_V && tune_high_unlocked,
          $sformatf("vtune peaked at %0.3f V, above the monitor threshold wanted", model.vtune_peak));
    register_read(ADDR_STATUS, data);
    check(data == 8'h09, $sformatf("status reads %02h after lock, 09 wanted", data));
    end_case("vtune crossing 0.80 V during acquisition");
  endtask

  task automatic case_reset_mid_search();
    bit locked;
    begin_case();
    prepare(20e6);
    cold_start();
    wait_ns(3000.0);
    rst_n = 1'b0;
    #5;
    check(en === 1'b0 && hold === 1'b1 && lock === 1'b0 && cal_fail === 1'b0 && band === PRESET_BAND,
          $sformatf("outputs in reset: en %b hold %b lock %b cal_fail %b band %0d", en, hold, lock, cal_fail, band));
    wait_ns(200.0);
    check(!model.running, "oscillator kept running with en low");
    @(negedge clk);
    clear_records();
    rst_n = 1'b1;
    start_ns = $realtime;
    wait_lock(RELEASE_NS + TIMEOUT_NS, locked);
    check(locked, $sformatf("no lock %0.2f us after the second reset", since(start_ns)));
    check(hold_falls == 1 && hold_fall_ns - start_ns > RELEASE_NS - SLACK_NS,
          $sformatf("hold released %0.2f us after the second reset, %0.2f us wanted", (hold_fall_ns - start_ns) / 1000.0,
                    RELEASE_NS / 1000.0));
    check(lock_rise_ns - start_ns > LOCK_NS - SLACK_NS,
          $sformatf("lock %0.2f us after the second reset, not before %0.2f us wanted", (lock_rise_ns - start_ns) / 1000.0,
                    LOCK_NS / 1000.0));
    check(band_is_near(band), $sformatf("band %0d after the second reset", band));
    end_case("reset in the middle of a search");
  endtask

  task automatic case_registers();
    logic [7:0] data;
    int chosen;
    begin_case();
    prepare(0.0);
    lock_from_reset("register access", 1'b1);
    chosen = band;

    // read the values after lock
    register_read(ADDR_CONTROL, data);
    check(data == 8'h00, $sformatf("control reads %02h after reset", data));
    register_read(ADDR_OVERRIDE, data);
    check(data == {4'd0, PRESET_BAND}, $sformatf("override reads %02h after reset", data));
    register_read(ADDR_STATUS, data);
    check(data == 8'h09, $sformatf("status reads %02h in lock, 09 wanted", data));
    for (int address = 5; address < 16; address++) begin
      register_read(address[3:0], data);
      check(data == 8'h00, $sformatf("unused address %0d reads %02h", address, data));
    end

    // write and read back the control and override registers
    register_write(ADDR_CONTROL, 8'hfe);
    register_read(ADDR_CONTROL, data);
    check(data == 8'h06, $sformatf("control reads %02h after writing fe", data));
    register_write(ADDR_CONTROL, 8'h02);
    register_read(ADDR_CONTROL, data);
    check(data == 8'h02, $sformatf("control reads %02h after writing 02", data));
    register_write(ADDR_CONTROL, 8'h00);
    register_read(ADDR_CONTROL, data);
    check(data == 8'h00, $sformatf("control reads %02h after writing 00", data));
    register_write(ADDR_OVERRIDE, 8'hf3);
    register_read(ADDR_OVERRIDE, data);
    check(data == 8'h03, $sformatf("override reads %02h after writing f3", data));
    check(band == chosen, "band changed by an override write without a start");
    register_write(ADDR_OVERRIDE, {4'd0, PRESET_BAND});

    // writes to read-only registers change nothing
    register_write(ADDR_STATUS, 8'hf9);
    register_write(ADDR_BAND, 8'h05);
    register_write(ADDR_OFFSET, 8'h55);
    register_read(ADDR_STATUS, data);
    check(data == 8'h09, $sformatf("status reads %02h after writing f9", data));
    register_read(ADDR_BAND, data);
    check(data == {4'd0, band} && band == chosen, $sformatf("band register reads %02h after a write", data));
    register_read(ADDR_OFFSET, data);
    check(data != 8'h55, "offset register took a write");
    check(hold_rises == 0 && lock_falls == 0, "a register write disturbed the lock");
    end_case("every register written and read back");
  endtask

  task automatic case_band_override();
    bit locked;
    int chosen, forced;
    real write_ns;
    logic [7:0] data;
    begin_case();
    prepare(0.0);
    lock_from_reset("band override", 1'b1);
    chosen = band;
    if (chosen == 0) forced = 1;
    else if (chosen == 15) forced = 14;
    else forced = band_error_hz(chosen + 1) < band_error_hz(chosen - 1) ? chosen + 1 : chosen - 1;

    // force a neighbour band without a search
    register_write(ADDR_OVERRIDE, forced[7:0]);
    clear_records();
    write_ns = $realtime;
    register_write(ADDR_CONTROL, 8'h05);
    wait_lock(STARTUP_WAIT_CYCLES * CYCLE_NS + TIMEOUT_NS, locked);
    check(hold_rises == 1, "hold not asserted by the start");
    check(hold_fall_ns - write_ns < STARTUP_WAIT_CYCLES * CYCLE_NS + SLACK_NS,
          $sformatf("hold released %0.2f us after the start, the search should be skipped", (hold_fall_ns - write_ns) / 1000.0));
    check(locked, $sformatf("no lock on the override band %0d", forced));
    $display("  override band %0d, hold released %0.3f us and lock %0.3f us after the start", forced,
             (hold_fall_ns - write_ns) / 1000.0, (lock_rise_ns - write_ns) / 1000.0);
    check(band == forced, $sformatf("band %0d, override %0d", band, forced));
    register_read(ADDR_STATUS, data);
    check(data[3] == 1'b1, "calibration done not set with the override");

    // return to the search
    clear_records();
    write_ns = $realtime;
    register_write(ADDR_CONTROL, 8'h01);
    wait_lock(LOCK_NS + SLACK_NS, locked);
    check(locked && lock_rise_ns - write_ns > LOCK_NS - SLACK_NS, "no full search after the override was cleared");
    check(band == chosen, $sformatf("band %0d after the search, %0d before", band, chosen));
    end_case("band override");
  endtask

  // bank jump beyond the pump's reach
  function automatic real unreachable_jump_hz();
    return (param_preset_v - model.PUMP_MIN_V) * param_gain_hz_per_v + 4.0 * mean_step_hz();
  endfunction

  task automatic case_recalibration(input bit automatic_recal);
    string name;
    bit unlocked, locked, failed;
    int chosen;
    real loss_ns;
    logic [7:0] data;
    name = automatic_recal ? "auto recalibration after loss of lock" : "loss of lock without auto recalibration";
    begin_case();
    prepare(0.0);
    lock_from_reset(name, 1'b1);
    chosen = band;
    if (automatic_recal) begin
      register_write(ADDR_CONTROL, 8'h02);
      register_read(ADDR_CONTROL, data);
      check(data == 8'h02, $sformatf("control reads %02h, 02 written", data));
    end
    wait_ns(345.6);
    model.drift_hz = unreachable_jump_hz();
    wait_unlock(2 * WINDOW_NS + SLACK_NS, unlocked);
    loss_ns = $realtime;
    check(unlocked, "lock held after the bank jumped out of reach");
    register_read(ADDR_STATUS, data);
    check(data[1] == 1'b1, "sticky loss of lock not set");
    if (automatic_recal) begin
      wait_lock(RELEASE_NS + TIMEOUT_NS, locked);
      check(hold_rises == 1 && hold_rise_ns - loss_ns < SLACK_NS, "no new search after the loss of lock");
      check(locked, $sformatf("no lock %0.2f us after the loss", since(loss_ns)));
      check(band != chosen && band_is_near(band), $sformatf("band %0d after the new search, %0d before", band, chosen));
      check(cal_fail === 1'b0, "cal_fail after the new search");
    end else begin
      wait_fail(RELEASE_WAIT_CYCLES * CYCLE_NS + TIMEOUT_NS + SLACK_NS, failed);
      check(failed, "no cal_fail after a loss of lock that can't be recovered");
      check(hold_rises == 0 || hold_rise_ns >= fail_ns, "a search was started without auto recalibration");
      check(band == chosen, "band changed without auto recalibration");
      check(lock_rises == 1, "lock asserted again out of reach");
    end
    end_case(name);
  endtask

  // Two counts a window pass the lock test's tolerance, so only the drift sum can catch them.
  task automatic case_drift_sum();
    bit unlocked;
    real change_ns;
    begin_case();
    prepare(0.0);
    lock_from_reset("slow frequency error after lock", 1'b1);
    wait_ns(456.7);
    change_ns = $realtime;
    model.loop_open = 1'b1;
    model.drift_hz = 8e6;
    wait_unlock(4 * WINDOW_NS + SLACK_NS, unlocked);
    check(unlocked, "lock held with 8 MHz of error");
    check(unlocked && lock_fall_ns - change_ns > 2 * WINDOW_NS,
          $sformatf("lock fell %0.2f us after the error, before the sum passed the limit", (lock_fall_ns - change_ns) / 1000.0));
    $display("  lock fell %0.2f us after the error", (lock_fall_ns - change_ns) / 1000.0);
    end_case("drift of two counts a window after lock");
  endtask

  // bench
  initial begin
    #(BENCH_LIMIT_NS);
    $display("bench: simulation time limit reached after %0d cases", cases_run);
    $fatal(1);
  end

  // Drive reset low after 1 ns, because a value given at the declaration makes no event and no
  // flip-flop would see the reset.
  initial begin
    #1;
    load_parameters();
    $display("bench: band 0 at %0.4f GHz, band 15 at %0.4f GHz, %0.1f MHz/V, preset %0.3f V",
             param_band_hz[0] / 1e9, param_band_hz[15] / 1e9, param_gain_hz_per_v / 1e6, param_preset_v);
    model.gain_hz_per_v = param_gain_hz_per_v;
    model.preset_v = param_preset_v;
    model.settle_tau_s = param_settle_tau_s;
    model.acquisition_s = param_acquisition_s;

    case_lock_distance(4e6);
    case_lock_distance(-4e6);
    case_lock_distance(60e6);
    case_lock_distance(-60e6);
    case_lock_distance(450e6);
    case_lock_distance(-450e6);
    case_beyond(1'b1);
    case_beyond(1'b0);
    case_dead_oscillator();
    case_divider_fault_in_lock(1'b0);
    case_half_rate_search();
    case_divider_fault_in_lock(1'b1);
    case_illegal_start();
    case_illegal_code();
    case_count_201();
    case_reference_lost();
    case_temperature_drift();
    case_overshoot();
    case_reset_mid_search();
    case_registers();
    case_band_override();
    case_recalibration(1'b1);
    case_recalibration(1'b0);
    case_drift_sum();

    $display("failures = %0d", failures);
    $display("cases_run = %0d", cases_run);
    $finish;
  end

endmodule
