// ----------------------------------------------------------------------------
// sar_ctrl_activity_tb.sv
// Switching record of the conversion control for power
// ----------------------------------------------------------------------------
//
// flow/run_flow.sh runs this bench on the routed netlist and reads its VCD
// into OpenROAD's report_power. Run with iverilog -g2012 and vvp, the VCD
// path given as +vcd=FILE. The run is, at 2.4 MHz:
//   PD high for four periods, then a wake
//   four conversions
//   PD high from the middle of the fifth for about nine periods, of which
//   eight whole periods are the power-down window
//   a wake, then sixteen whole conversions, the conversion window
// Codes come from a fixed seed, and an ideal DAC and comparator give COMP
// from the DAC lines, so COMP carries the decisions of those codes. The
// bench prints the windows in ps of simulated time and the counts as
// "name = value" lines; activity_failures counts codes that came out wrong.

`timescale 1ns / 1ps
`default_nettype none

module sar_ctrl_activity_tb;

  // Clock and run
  localparam real PERIOD             = 1.0e3 / 2.4;  // ns, 2.4 MHz
  localparam real HALF_PERIOD        = PERIOD / 2.0;
  localparam real REGENERATION       = 40.0;         // comparator decision after CMPCLK rise
  localparam int  FIRST_CONVERSIONS  = 4;
  localparam int  POWER_DOWN_PERIODS = 8;
  localparam int  WINDOW_CONVERSIONS = 16;
  localparam real RUN_LIMIT          = 400.0 * PERIOD;

  // Device under test
  logic       CLK = 1'b0;
  logic       PD = 1'b1;
  logic       COMP = 1'b0;
  wire        SAMPLE;
  wire        CMPCLK;
  wire  [8:1] UP;
  wire  [8:1] DN;
  wire        DMP;
  wire        DMN;
  wire  [9:0] DOUT;
  wire        DRDY;

  sar_ctrl dut (
      .CLK   (CLK),
      .PD    (PD),
      .COMP  (COMP),
      .SAMPLE(SAMPLE),
      .CMPCLK(CMPCLK),
      .UP    (UP),
      .DN    (DN),
      .DMP   (DMP),
      .DMN   (DMN),
      .DOUT  (DOUT),
      .DRDY  (DRDY)
  );

  // Simulated time in ps, the VCD's unit
  function automatic longint now_ps();
    return longint'($realtime * 1.0e3);
  endfunction

  // Clock
  initial forever #(HALF_PERIOD) CLK = ~CLK;

  // Ideal DAC and comparator
  // As in the logic bench: the residue in half-LSB units follows the DAC
  // lines, and the decision comes after a CMPCLK rise and holds.
  int input_code = 0;
  int held_code = 0;

  function automatic int residue(input int code, input logic [8:1] up, input logic [8:1] dn,
                                 input logic dmp, input logic dmn);
    int value;
    value = 2 * code - 1023;
    for (int k = 1; k <= 8; k++) begin
      if (up[k] === 1'b1) value += 2 ** (k + 1);
      if (dn[k] === 1'b1) value -= 2 ** (k + 1);
    end
    if (dmn === 1'b1) value += 2;
    if (dmp === 1'b1) value -= 2;
    return value;
  endfunction

  always @(negedge SAMPLE) begin
    if (PD === 1'b0) held_code = input_code;
  end

  always @(posedge CMPCLK) begin
    COMP <= #(REGENERATION) (residue(held_code, UP, DN, DMP, DMN) > 0);
  end

  // Code check
  // The held code is the one converted until the next SAMPLE fall, two
  // periods after DRDY rises.
  int     failures = 0;
  int     conversions = 0;
  longint strobe_times_ps[$];

  always @(posedge DRDY) begin
    strobe_times_ps.push_back(now_ps());
    #1;
    conversions++;
    if (DOUT !== held_code[9:0]) begin
      failures++;
      $display("FAIL %0.3f ns: DOUT %0d, expected %0d", $realtime, DOUT, held_code);
    end
  end

  // Stimulus
  integer seed = 7;
  string  vcd_file;
  longint power_down_start_ps;
  longint power_down_end_ps;
  longint window_start_ps;
  longint window_end_ps;
  int     window_strobes = 0;

  function automatic int random_code();
    return $unsigned($random(seed)) % 1024;
  endfunction

  // Run limit
  // A netlist that never samples would leave the stimulus waiting for ever;
  // the run then stops without its result lines.
  initial begin
    #(RUN_LIMIT);
    $display("FAIL: the run did not end within %0.1f ns", RUN_LIMIT);
    $finish;
  end

  initial begin : stimulus
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "sar_ctrl_activity.vcd";
    $dumpfile(vcd_file);
    $dumpvars(0, dut);

    // First wake
    repeat (4) @(posedge CLK);
    #(0.3 * PERIOD);
    PD = 1'b0;
    repeat (FIRST_CONVERSIONS) begin
      @(posedge SAMPLE);
      input_code = random_code();
    end

    // Power-down in the middle of a conversion
    @(posedge SAMPLE);
    input_code = random_code();
    repeat (5) @(negedge CLK);
    #(0.25 * HALF_PERIOD);
    PD = 1'b1;
    @(posedge CLK);
    power_down_start_ps = now_ps();
    repeat (POWER_DOWN_PERIODS) @(posedge CLK);
    power_down_end_ps = now_ps();
    #(0.3 * PERIOD);
    PD = 1'b0;

    // Window of whole conversions after the wake
    // It runs from one SAMPLE rise to the one WINDOW_CONVERSIONS later. A
    // strobe comes with each SAMPLE rise but the first after a wake, so the
    // window holds the strobes after its start, up to and with its end.
    @(posedge SAMPLE);
    window_start_ps = now_ps();
    input_code = random_code();
    repeat (WINDOW_CONVERSIONS) begin
      @(posedge SAMPLE);
      input_code = random_code();
    end
    window_end_ps = now_ps();
    #2;
    foreach (strobe_times_ps[i])
      if (strobe_times_ps[i] > window_start_ps && strobe_times_ps[i] <= window_end_ps) window_strobes++;
    if (window_strobes != WINDOW_CONVERSIONS) begin
      failures++;
      $display("FAIL: %0d strobes in the window, expected %0d", window_strobes, WINDOW_CONVERSIONS);
    end

    // The record runs one period past the window.
    #(PERIOD);
    $display("conversions = %0d", conversions);
    $display("power_down_start_ps = %0d", power_down_start_ps);
    $display("power_down_end_ps = %0d", power_down_end_ps);
    $display("power_down_periods = %0d", POWER_DOWN_PERIODS);
    $display("window_start_ps = %0d", window_start_ps);
    $display("window_end_ps = %0d", window_end_ps);
    $display("window_conversions = %0d", window_strobes);
    $display("activity_failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
