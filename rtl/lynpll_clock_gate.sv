// Clock gate

module lynpll_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  logic open;

  // The enable is latched while clk is low, so a change during the high phase cannot cut a
  // pulse short. It must settle before the rising edge, like a register's input.
  always_latch begin
    if (!clk) open = enable;
  end

  assign gated = clk & open;

endmodule
