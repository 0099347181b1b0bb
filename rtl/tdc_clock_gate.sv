// ----------------------------------------------------------------------------
// tdc_clock_gate.sv    Latch-based clock gate of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tdc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );

`else

  logic enable_latched;

  // The latch is transparent while clk is low, so gated_clk rises in the
  // same time step as clk and every flip-flop on it still reads the values
  // from before the edge.
  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;

`endif

endmodule
