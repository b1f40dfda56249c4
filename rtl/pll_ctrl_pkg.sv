// PLL control constants

package pll_ctrl_pkg;

  // clock and sequence timing, in clk cycles
  localparam int CLOCK_HZ = 100000000;
  localparam int STARTUP_WAIT_CYCLES = 50;
  localparam int SEARCH_SETTLE_CYCLES = 20;
  localparam int WINDOW_CYCLES = 100;
  localparam int SEARCH_WINDOWS = 5;
  localparam int RELEASE_WAIT_CYCLES = 150;
  localparam int LOCK_WINDOWS = 2;
  localparam int LOCK_TIMEOUT_CYCLES = 600;

  // window limits, in fb cycles and 4 MHz counts
  localparam int FB_COUNT_TARGET = 200;
  localparam int FB_COUNT_TOLERANCE = 1;
  localparam int FB_COUNT_MIN = 180;
  localparam int FB_COUNT_MAX = 220;
  localparam int OFFSET_TOLERANCE = 1;
  localparam int EDGE_OFFSET_LIMIT = 4;
  localparam int DRIFT_LIMIT = 4;

  // reference watchdog, in fb cycles and clk toggles
  localparam int WATCHDOG_FB_CYCLES = 16;
  localparam int WATCHDOG_CLEAR_TOGGLES = 8;

  localparam logic [3:0] PRESET_BAND = 4'd8;

  // register addresses
  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_OVERRIDE = 4'd1;
  localparam logic [3:0] ADDR_STATUS = 4'd2;
  localparam logic [3:0] ADDR_BAND = 4'd3;
  localparam logic [3:0] ADDR_OFFSET = 4'd4;

endpackage
