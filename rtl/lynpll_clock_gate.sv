// Clock gate

module lynpll_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  // The kit's integrated gate latches the enable while clk is low, so a change during the high
  // phase cannot cut a pulse short. The enable must settle before the rising edge, like a
  // register's input, and the cell's setup and hold arcs on GATE check exactly that.
  sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
