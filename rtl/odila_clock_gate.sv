// Clock gate of the calibration sequencer, one kit integrated clock-gating cell.

`timescale 1ns / 1ps

module odila_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The cell's latch is open while clk is low, so enable may change at any
    // time without a glitch on gated_clk. Drive 4, because the gate-level
    // netlist has no clock tree and the cell drives every clock pin itself.
    sky130_fd_sc_hd__dlclkp_4 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

endmodule
