// Pump current table

module lynpll_pump_table (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [5:0] write_index,
    input  logic [3:0] write_code,
    input  logic [2:0] band,
    input  logic [2:0] level,
    input  logic [5:0] read_index,
    output logic [3:0] code,
    output logic [3:0] read_code
);

  // Icarus cannot read unpacked array parameters, so its bench runner gives the default
  // table as one packed vector under LYNPLL_PACKED_TABLE, and synthesis reads the table itself.
`ifdef LYNPLL_PACKED_TABLE
  `include "lynpll_pump_table_packed.svh"
  function automatic logic [3:0] default_code(input int entry);
    return PUMP_PACKED[4*entry+:4];
  endfunction
`else
  `include "lynpll_pump_table.svh"
  function automatic logic [3:0] default_code(input int entry);
    return PUMP_DEFAULT[entry/8][entry%8];
  endfunction
`endif

  logic [3:0] entries [0:63];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 64; entry++) entries[entry] <= default_code(entry);
      code <= default_code(0);
    end else begin
      if (write) entries[write_index] <= write_code;
      code <= entries[{band, level}];
    end
  end

  assign read_code = entries[read_index];

endmodule
