// ----------------------------------------------------------------------------
// sar_ctrl.sv
// Conversion sequencer of the SAR converter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module sar_ctrl (
    input  wire        CLK,     // 2.4 MHz, twelve cycles a conversion
    input  wire        PD,      // power-down, asynchronous reset
    input  wire        COMP,    // comparator decision, 1 = P above N
    output logic       SAMPLE,  // track the input, bottom plates at VMC
    output wire        CMPCLK,  // comparator clock, high = evaluate
    output logic [8:1] UP,      // P bottom plate to VREFP, N to VREFN
    output logic [8:1] DN,      // P bottom plate to VREFN, N to VREFP
    output logic       DMP,     // P-side dummy to VREFN
    output logic       DMN,     // N-side dummy to VREFN
    output logic [9:0] DOUT,    // offset-binary code
    output logic       DRDY     // one-period strobe, DOUT is new
);

  // Cycle numbers
  localparam logic [3:0] LAST_SAMPLE_CYCLE = 4'd1;
  localparam logic [3:0] LAST_SWITCH_CYCLE = 4'd9;
  localparam logic [3:0] DUMMY_CYCLE       = 4'd10;
  localparam logic [3:0] LAST_CYCLE        = 4'd11;

  // Power-down release synchroniser
  // The two flops pass the release of PD to the sequencer in step with CLK.
  // The sequencer holds its reset state until their output is high, so a
  // release close to a CLK edge can only delay the wake by one cycle. They
  // run on the rising edge to hand over half a period before the falling
  // edge that opens sampling: release to SAMPLE rise is 1.5 to 2.5 periods,
  // within the specification's 3.5.
  logic release_meta;
  logic release_synchronised;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      release_meta         <= 1'b0;
      release_synchronised <= 1'b0;
    end else begin
      release_meta         <= 1'b1;
      release_synchronised <= release_meta;
    end
  end

  // Sequencer
  // Every output changes at a falling CLK edge and comes straight from a
  // flop, so the analog switches see no decoding glitch. The register cycle
  // holds the number of the cycle whose falling edge comes next.
  //
  // One conversion, shown for b9 = 1 (DN[8]) and b1 = 1 (DMP):
  //
  //   cycle       11    0     1     2     3     4    ..   9     10    11    0
  //             ___    __    __    __    __    __        __    __    __    __
  //   CLK          |__|  |__|  |__|  |__|  |__|  |__ .. |  |__|  |__|  |__|  |__
  //                 ___________                                         ________
  //   SAMPLE    ___|           |_______________________________________|
  //                                __    __    __        __    __    __
  //   CMPCLK    __________________|  |__|  |__|  |__ .. |  |__|  |__|  |________
  //   decision                      b9    b8    b7        b2    b1    b0
  //                                   _________________________________
  //   DN[8]     _____________________|                                 |________
  //                                                               _____
  //   DMP       _________________________________________________|     |________
  //                                                                     _____
  //   DRDY      _______________________________________________________|     |__
  //
  // DN[k] holds b(k+1) once decided and DMP holds b1, so the code at the end
  // of the conversion is read from the DAC lines themselves, not a copy.
  logic       awake;
  logic [3:0] cycle;
  logic       compare_enable;

  always_ff @(negedge CLK or posedge PD) begin
    if (PD) begin
      awake          <= 1'b0;
      cycle          <= 4'd0;
      compare_enable <= 1'b0;
      SAMPLE         <= 1'b0;
      UP             <= '0;
      DN             <= '0;
      DMP            <= 1'b0;
      DMN            <= 1'b0;
      DOUT           <= '0;
      DRDY           <= 1'b0;
    end else if (!awake) begin
      // First sampling phase after wake
      if (release_synchronised) begin
        awake  <= 1'b1;
        cycle  <= 4'd0;
        SAMPLE <= 1'b1;
      end
    end else begin
      DRDY  <= 1'b0;
      cycle <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

      // End of sampling
      if (cycle == LAST_SAMPLE_CYCLE) begin
        SAMPLE         <= 1'b0;
        compare_enable <= 1'b1;
      end

      // Capacitor switching, b9 to b2
      // Line k switches at the fall of cycle 10 - k, from bit b(k+1).
      for (int k = 1; k <= 8; k++) begin
        if (cycle == 4'(int'(LAST_SWITCH_CYCLE) + 1 - k)) begin
          DN[k] <= COMP;
          UP[k] <= ~COMP;
        end
      end

      // One-sided dummy step after b1
      if (cycle == DUMMY_CYCLE) begin
        DMP <= COMP;
        DMN <= ~COMP;
      end

      // Code out, DAC reset, next sampling
      if (cycle == LAST_CYCLE) begin
        DOUT           <= {DN, DMP, COMP};
        DRDY           <= 1'b1;
        UP             <= '0;
        DN             <= '0;
        DMP            <= 1'b0;
        DMN            <= 1'b0;
        SAMPLE         <= 1'b1;
        compare_enable <= 1'b0;
      end
    end
  end

  // Comparator clock gate
  // compare_enable changes only at a falling CLK edge, while CLK is low, so
  // the AND passes whole CLK pulses and never a glitch.
  assign CMPCLK = CLK & compare_enable;

endmodule

`default_nettype wire
