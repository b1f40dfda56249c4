// pll_ctrl reset test

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam int OUTPUTS = 6;
  localparam real STEP_NS = 0.625;

  logic clk, rst_n, fb;
  logic [3:0] phase;
  logic tune_low, tune_high;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic reg_write;
  logic [3:0] band;
  logic hold, en, lock, cal_fail;
  logic [7:0] reg_rdata;

  bit clocks_on = 1'b0;
  bit unknown[OUTPUTS];
  int checks = 0;

  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n), .fb(fb), .phase(phase), .tune_low(tune_low), .tune_high(tune_high),
    .band(band), .hold(hold), .en(en), .lock(lock), .cal_fail(cal_fail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata)
  );

  // clk and a divider at 6.4 GHz, both held low until started
  always begin
    clk = 1'b0;
    wait (clocks_on);
    #5 clk = 1'b1;
    #5;
  end

  always begin
    phase = 4'b0000;
    wait (clocks_on);
    while (clocks_on) #(STEP_NS) phase = {phase[2:0], ~phase[3]};
  end

  assign fb = phase[3];

  // Test each port on its own by a reduction, because $isunknown in Icarus 13 reports any
  // concatenation as unknown.
  task automatic check_outputs();
    checks++;
    if ((^band) === 1'bx) unknown[0] = 1'b1;
    if ((^hold) === 1'bx) unknown[1] = 1'b1;
    if ((^en) === 1'bx) unknown[2] = 1'b1;
    if ((^lock) === 1'bx) unknown[3] = 1'b1;
    if ((^cal_fail) === 1'bx) unknown[4] = 1'b1;
    if ((^reg_rdata) === 1'bx) unknown[5] = 1'b1;
  endtask

  function automatic int count_unknown();
    int total;
    total = 0;
    for (int k = 0; k < OUTPUTS; k++) total += unknown[k];
    return total;
  endfunction

  initial begin
    tune_low = 1'b0;
    tune_high = 1'b0;
    reg_addr = 4'h0;
    reg_wdata = 8'h00;
    reg_write = 1'b0;

    // assert reset with every clock stopped
    #1 rst_n = 1'b0;
    #5 check_outputs();
    $display("reset: outputs with clocks stopped, %0d unknown", count_unknown());

    // run the clocks in reset
    clocks_on = 1'b1;
    repeat (20) @(negedge clk) check_outputs();
    $display("reset: outputs with clocks running in reset, %0d unknown", count_unknown());

    // release and read every address while the sequence runs
    @(negedge clk) rst_n = 1'b1;
    for (int cycle = 0; cycle < 800; cycle++) begin
      @(negedge clk);
      reg_addr = cycle[3:0];
      #1 check_outputs();
    end
    $display("reset: outputs over 8 us after release, %0d unknown", count_unknown());

    // assert reset between clock edges and check before the next one
    @(posedge clk);
    #2 rst_n = 1'b0;
    #1 check_outputs();
    $display("reset: outputs in an asynchronous reset, %0d unknown", count_unknown());

    $display("reset: %0d checks", checks);
    $display("unknown_outputs = %0d", count_unknown());
    $finish;
  end

endmodule
