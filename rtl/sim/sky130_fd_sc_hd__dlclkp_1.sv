// Kit clock gate for simulation

// Behaviour of the kit's integrated clock gate for Icarus. Synthesis never reads this file: the
// flow takes the cell from the kit's Liberty, and the routed netlist is simulated with the kit's
// own functional models.
module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  logic enabled;

  always_latch begin
    if (!CLK) enabled = GATE;
  end

  assign GCLK = CLK & enabled;

endmodule
