// Edge count across clock domains

module lynpll_edgecount #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] ahead;
  logic [WIDTH-1:0] next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] sync;
  logic [WIDTH-1:0] decoded;

  // count in the counted clock's own domain, one Gray bit changing an edge. ahead holds the
  // count plus one, so that the Gray register takes one XOR level from flops rather than the
  // incrementer's carry (it missed setup at 2.8 ns on the slow corner). The upper half's carry
  // is registered a count ahead (low_full: the lower half is all ones), so that no carry runs
  // the whole width within one period of q4.
  localparam int Low = WIDTH / 2;
  logic low_full;

  assign next = {ahead[WIDTH-1:Low] + (WIDTH - Low)'(low_full), ahead[Low-1:0] + 1'b1};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ahead    <= WIDTH'(1);
      gray     <= '0;
      low_full <= 1'b0;
    end else begin
      ahead    <= next;
      gray     <= ahead ^ (ahead >> 1);
      low_full <= ahead[Low-1:0] == {{(Low - 1){1'b1}}, 1'b0};
    end
  end

  // Bring the Gray count into the ref domain. ref_clk may be gated: every sample is a whole
  // Gray word within one count of the counted clock, so the count is good three sampling
  // edges after the gate opens.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      meta  <= '0;
      sync  <= '0;
      count <= '0;
    end else begin
      meta  <= gray;
      sync  <= meta;
      count <= decoded;
    end
  end

  // decode to binary
  always_comb begin
    decoded[WIDTH-1] = sync[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) decoded[i] = decoded[i+1] ^ sync[i];
  end

endmodule
