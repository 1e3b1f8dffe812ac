// ----------------------------------------------------------------------------
// sar_ctrl_tb.sv
// Self-checking bench of the conversion sequencer
// ----------------------------------------------------------------------------
//
// Run with iverilog -g2012 and vvp (make -f rtl/rtl.mk rtl-test). The last
// two lines, failures = N and reset_unknown_outputs = N, are the result; the
// exit status of vvp is not.

`timescale 1ns / 1ps
`default_nettype none

module sar_ctrl_tb;

  // Clock and limits
  localparam real PERIOD         = 1.0e3 / 2.4;    // ns, 2.4 MHz
  localparam real HALF_PERIOD    = PERIOD / 2.0;
  localparam real WAKE_LIMIT     = 3.5 * PERIOD;   // PD release to SAMPLE rise
  localparam real REGENERATION   = 40.0;           // comparator decision after CMPCLK rise
  localparam real SETTLE         = 1.0;            // check delay after an edge
  localparam real TIME_TOLERANCE = 0.002;          // rounding of delays to 1 ps
  localparam int  RANDOM_CODES   = 256;
  localparam int  WAKE_TESTS     = 20;
  localparam int  MESSAGE_LIMIT  = 40;

  // Device under test
  logic       CLK = 1'b0;
  logic       PD;
  logic       COMP;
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

  wire [30:0] outputs = {SAMPLE, CMPCLK, UP, DN, DMP, DMN, DOUT, DRDY};

  // Results
  int          failures = 0;
  int          checks = 0;
  int          messages = 0;
  logic [30:0] unknown_mask = '0;
  bit          started = 1'b0;

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (messages < MESSAGE_LIMIT) $display("FAIL %t: %s", $realtime, what);
    messages++;
  endtask

  task automatic check_known();
    for (int i = 0; i < 31; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_mask[i] = 1'b1;
    end
  endtask

  task automatic check_reset_values(input string condition);
    checks++;
    if (outputs !== 31'd0) fail($sformatf("outputs %b, not at reset values %s", outputs, condition));
  endtask

  // Clock
  initial forever #(HALF_PERIOD) CLK = ~CLK;

  int      fall_count = 0;
  realtime last_fall = 0.0;

  always @(negedge CLK) begin
    fall_count++;
    last_fall = $realtime;
  end

  // Ideal DAC and comparator
  // The residue is the top-plate difference in half-LSB units for an input
  // at the centre of its code. It follows the UP, DN and DM lines that the
  // logic drives, so a wrong line gives a wrong code. The comparator decides
  // after a CMPCLK rise and, like the SR latch, holds until the next one.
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

  always @(posedge CMPCLK) begin : comparator
    logic decision;
    if ((^{UP, DN, DMP, DMN}) === 1'bx) fail("DAC lines unknown at a comparison");
    decision = residue(held_code, UP, DN, DMP, DMN) > 0;
    COMP <= #(REGENERATION) decision;
  end

  // Reference model of the sequence
  // The reference counts falling CLK edges from the first SAMPLE rise after
  // a release of PD and gives every output for each half period. The first
  // rise itself is checked only against the wake limit, as the synchroniser
  // may take one more cycle for a release close to an edge.
  bit      reference_locked = 1'b0;
  int      reference_cycle = 0;       // cycle of the last falling edge
  bit      reference_converting = 1'b0;
  bit      reference_strobe = 1'b0;   // code out at this cycle 11
  int      reference_code = 0;        // input at the end of sampling
  int      reference_dout = 0;
  realtime release_time = 0.0;
  bit      wake_pending = 1'b0;
  int      wakes = 0;
  realtime wake_time_min = 1.0e9;
  realtime wake_time_max = 0.0;
  int      conversions = 0;
  bit      code_converted[1024];

  task automatic compare_expected(input logic expected_cmpclk);
    logic       expected_sample;
    logic [8:1] expected_up;
    logic [8:1] expected_dn;
    logic       expected_dmp;
    logic       expected_dmn;
    logic       expected_drdy;
    logic [9:0] expected_dout;
    logic [9:0] code;
    int         c;

    c = reference_cycle;
    code = reference_code[9:0];

    // Sampling from the fall of cycle 11 to the fall of cycle 1
    expected_sample = (c == 11) || (c == 0);

    // Line k set at the fall of cycle 10 - k from bit k + 1, held to cycle 11
    expected_up = '0;
    expected_dn = '0;
    for (int k = 1; k <= 8; k++) begin
      if (c >= 10 - k && c <= 10) begin
        expected_dn[k] = code[k+1];
        expected_up[k] = ~code[k+1];
      end
    end

    // Dummy of the higher side after b1
    expected_dmp = (c == 10) && code[1];
    expected_dmn = (c == 10) && !code[1];

    // Code out at the fall of cycle 11
    if (c == 11 && reference_strobe) begin
      expected_drdy = 1'b1;
      expected_dout = code;
    end else begin
      expected_drdy = 1'b0;
      expected_dout = reference_dout[9:0];
    end

    checks++;
    if (SAMPLE !== expected_sample) fail($sformatf("SAMPLE %b, expected %b in cycle %0d", SAMPLE, expected_sample, c));
    if (CMPCLK !== expected_cmpclk) fail($sformatf("CMPCLK %b, expected %b after cycle %0d", CMPCLK, expected_cmpclk, c));
    if (UP !== expected_up) fail($sformatf("UP %b, expected %b in cycle %0d", UP, expected_up, c));
    if (DN !== expected_dn) fail($sformatf("DN %b, expected %b in cycle %0d", DN, expected_dn, c));
    if (DMP !== expected_dmp) fail($sformatf("DMP %b, expected %b in cycle %0d", DMP, expected_dmp, c));
    if (DMN !== expected_dmn) fail($sformatf("DMN %b, expected %b in cycle %0d", DMN, expected_dmn, c));
    if (DRDY !== expected_drdy) fail($sformatf("DRDY %b, expected %b in cycle %0d", DRDY, expected_drdy, c));
    if (DOUT !== expected_dout) fail($sformatf("DOUT %0d, expected %0d in cycle %0d", DOUT, expected_dout, c));
  endtask

  // Checks after each falling edge
  always @(negedge CLK) begin : after_fall
    realtime wake_time;
    #(SETTLE);
    if (started) begin
      check_known();
      if (PD === 1'b1) begin
        check_reset_values("with PD high");
      end else if (!reference_locked) begin
        if (SAMPLE === 1'b1) begin
          // Wake: this falling edge is the end of a virtual cycle 11
          wake_time = $realtime - SETTLE - release_time;
          wakes++;
          if (wake_time < wake_time_min) wake_time_min = wake_time;
          if (wake_time > wake_time_max) wake_time_max = wake_time;
          checks++;
          if (wake_time > WAKE_LIMIT) fail($sformatf("wake time %0.1f ns over the limit", wake_time));
          reference_locked = 1'b1;
          reference_cycle = 11;
          reference_converting = 1'b0;
          reference_strobe = 1'b0;
          wake_pending = 1'b0;
          compare_expected(1'b0);
        end else begin
          check_reset_values("before the first sampling phase");
          if (wake_pending && $realtime - SETTLE - release_time > WAKE_LIMIT) begin
            fail("no sampling phase within the wake limit");
            wake_pending = 1'b0;
          end
        end
      end else begin
        reference_cycle = (reference_cycle + 1) % 12;
        if (reference_cycle == 1) begin
          reference_code = input_code;
          reference_converting = 1'b1;
        end
        reference_strobe = (reference_cycle == 11) && reference_converting;
        compare_expected(1'b0);
        if (reference_strobe) begin
          conversions++;
          if (DOUT === reference_code[9:0]) code_converted[reference_code] = 1'b1;
          reference_dout = reference_code;
          reference_converting = 1'b0;
        end
      end
    end
  end

  // Checks after each rising edge
  always @(posedge CLK) begin : after_rise
    #(SETTLE);
    if (started) begin
      check_known();
      if (PD === 1'b1) begin
        check_reset_values("with PD high");
      end else if (!reference_locked) begin
        check_reset_values("before the first sampling phase");
      end else begin
        // The rise after the fall of cycle c starts cycle c + 1
        compare_expected((reference_cycle >= 1) && (reference_cycle <= 10));
      end
    end
  end

  // Asynchronous reset
  always @(posedge PD) begin
    reference_locked = 1'b0;
    reference_converting = 1'b0;
    reference_strobe = 1'b0;
    reference_dout = 0;
    wake_pending = 1'b0;
    COMP = 1'bx;
    #(SETTLE);
    if (started && PD === 1'b1) begin
      check_known();
      check_reset_values("after the rise of PD");
    end
  end

  // Line rules at every change
  // The checks wait 1 ps so that lines switched at the same edge have all
  // taken their new values.
  always @(UP, DN, DMP, DMN) begin
    if (started && CMPCLK === 1'b1 && PD === 1'b0) fail("DAC line switched while the comparator evaluates");
    #0.001;
    if (started) begin
      if ((|(UP & DN)) === 1'b1) fail($sformatf("UP %b and DN %b both high", UP, DN));
      if ((DMP & DMN) === 1'b1) fail("DMP and DMN both high");
      if (SAMPLE === 1'b1 && (|{UP, DN, DMP, DMN}) === 1'b1) fail("DAC line high while sampling");
    end
  end

  // SAMPLE width
  realtime sample_rise_time = 0.0;
  int      sample_rise_falls = 0;
  bit      sample_after_wake = 1'b0;
  int      sample_widths_normal = 0;
  int      sample_widths_wake = 0;

  always @(posedge SAMPLE) begin
    if (started) begin
      checks++;
      if (CLK !== 1'b0 || last_fall != $realtime) fail("SAMPLE rose away from a falling CLK edge");
      sample_rise_time = $realtime;
      sample_rise_falls = fall_count;
      sample_after_wake = !reference_locked;
    end
  end

  always @(negedge SAMPLE) begin : sample_width
    realtime width;
    if (started && PD === 1'b0) begin
      width = $realtime - sample_rise_time;
      checks++;
      if (fall_count - sample_rise_falls != 2 || magnitude(width - 2.0 * PERIOD) > TIME_TOLERANCE)
        fail($sformatf("SAMPLE width %0.3f ns over %0d falling edges", width, fall_count - sample_rise_falls));
      if (sample_after_wake) sample_widths_wake++;
      else sample_widths_normal++;
    end
  end

  // CMPCLK glitch check
  // Every CMPCLK pulse must start at a CLK rise and last the whole high half.
  // A pulse cut by PD is allowed.
  realtime cmpclk_rise_time = 0.0;
  bit      cmpclk_rose = 1'b0;
  int      cmpclk_pulses = 0;

  always @(posedge CMPCLK) begin
    if (started) begin
      if (CLK !== 1'b1) fail("CMPCLK rose while CLK is low");
      cmpclk_rise_time = $realtime;
      cmpclk_rose = 1'b1;
    end
  end

  always @(negedge CMPCLK) begin
    if (started && cmpclk_rose && PD === 1'b0) begin
      checks++;
      cmpclk_pulses++;
      if (CLK !== 1'b0) fail("CMPCLK fell while CLK is high");
      if (magnitude($realtime - cmpclk_rise_time - HALF_PERIOD) > TIME_TOLERANCE)
        fail($sformatf("CMPCLK pulse of %0.3f ns", $realtime - cmpclk_rise_time));
    end
    cmpclk_rose = 1'b0;
  end

  // Stimulus
  integer seed = 1;

  task automatic release_power_down();
    PD = 1'b0;
    release_time = $realtime;
    wake_pending = 1'b1;
  endtask

  // One conversion of code, applied at the start of its sampling phase
  task automatic convert(input int code);
    @(posedge SAMPLE);
    input_code = code;
  endtask

  function automatic int random_code();
    return $unsigned($random(seed)) % 1024;
  endfunction

  function automatic real release_offset(input int test);
    // Sixteen phases over a period, then releases close to either edge
    case (test)
      16:      return PERIOD - 0.5;
      17:      return HALF_PERIOD - 0.5;
      18:      return 0.001;
      19:      return HALF_PERIOD + 0.001;
      default: return test * PERIOD / 16.0 + 0.5;
    endcase
  endfunction

  initial begin : stimulus
    int missing;

    $timeformat(-9, 3, " ns", 12);
    PD = 1'bx;
    COMP = 1'bx;

    // Reset test: PD high, before any CLK edge and over ten periods
    #1;
    PD = 1'b1;
    started = 1'b1;
    #(SETTLE);
    check_known();
    check_reset_values("before any CLK edge");
    repeat (10) @(posedge CLK);
    #(0.3 * PERIOD);
    release_power_down();

    // Every code in order, then random codes
    for (int code = 0; code < 1024; code++) convert(code);
    for (int n = 0; n < RANDOM_CODES; n++) convert(random_code());

    // Power-down in the middle of a conversion, release at many CLK phases
    for (int test = 0; test < WAKE_TESTS; test++) begin
      convert(random_code());
      repeat (test % 12) @(negedge CLK);
      if (test % 2) @(posedge CLK);
      #(0.25 * HALF_PERIOD);
      PD = 1'b1;
      if (test % 4 == 0) #(0.3 * PERIOD);
      else repeat (2 + test % 3) @(posedge CLK);
      @(posedge CLK);
      #(release_offset(test));
      release_power_down();
      convert(random_code());
      convert(random_code());
    end

    // End of the last conversion and one period after it
    @(posedge SAMPLE);
    repeat (2) @(negedge CLK);
    #(2.0 * SETTLE);

    // Final power-down
    PD = 1'b1;
    #(2.0 * SETTLE);

    // Coverage of the run
    missing = 0;
    for (int code = 0; code < 1024; code++) if (!code_converted[code]) missing++;
    if (missing != 0) fail($sformatf("%0d codes never converted correctly", missing));
    if (wakes != WAKE_TESTS + 1) fail($sformatf("%0d wakes, expected %0d", wakes, WAKE_TESTS + 1));
    if (sample_widths_wake != WAKE_TESTS + 1) fail("SAMPLE width after wake not checked at every wake");
    if (sample_widths_normal == 0) fail("SAMPLE width in normal conversion never checked");
    if (cmpclk_pulses == 0) fail("no CMPCLK pulse");

    $display("conversions = %0d", conversions);
    $display("codes_not_converted = %0d", missing);
    $display("sample_widths_checked = %0d", sample_widths_normal + sample_widths_wake);
    $display("cmpclk_pulses_checked = %0d", cmpclk_pulses);
    $display("wakes = %0d", wakes);
    $display("wake_time_min_periods = %0.3f", wake_time_min / PERIOD);
    $display("wake_time_max_periods = %0.3f", wake_time_max / PERIOD);
    $display("wake_time_max_ns = %0.1f", wake_time_max);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", $countones(unknown_mask));
    $finish;
  end

endmodule

`default_nettype wire
