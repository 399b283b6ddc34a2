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
  logic [3:0] selected;
  logic       table_clk;
  logic       code_clk;

  // the table's clock runs only on a write, the code's only when the entry in use differs
  assign selected = entries[{band, level}];

  lynpll_clock_gate u_table_gate (.clk(ref_clk), .enable(write), .gated(table_clk));
  lynpll_clock_gate u_code_gate (.clk(ref_clk), .enable(selected != code), .gated(code_clk));

  always_ff @(posedge table_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 64; entry++) entries[entry] <= default_code(entry);
    end else begin
      entries[write_index] <= write_code;
    end
  end

  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n) code <= default_code(0);
    else code <= selected;
  end

  assign read_code = entries[read_index];

endmodule
