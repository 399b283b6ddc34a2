// Lock and loss-of-lock detector

module lynpll_lockdet #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             inwin,
    input  logic [WIDTH-1:0] fb_count,
    output logic             lock,
    output logic             loss
);

  localparam int LockCycles = 16;
  localparam int MissCycles = 4;
  localparam int Window = 64;

  logic [1:0]       inwin_sync;
  logic [4:0]       hits;
  logic [2:0]       misses;
  logic [5:0]       timer;
  logic [WIDTH-1:0] start;
  logic [WIDTH-1:0] seen;
  logic             miscount;
  logic             missed_out;

  // inwin comes from the window block once a cycle at its own phase
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) inwin_sync <= '0;
    else inwin_sync <= {inwin_sync[0], inwin};
  end

  // fb edges over 64 reference cycles, off by more than one
  assign seen = fb_count - start;
  assign miscount = (seen > WIDTH'(Window + 1)) || (seen < WIDTH'(Window - 1));
  assign missed_out = !inwin_sync[1] && misses == 3'(MissCycles - 1);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hits   <= '0;
      misses <= '0;
      timer  <= '0;
      start  <= '0;
      lock   <= 1'b0;
      loss   <= 1'b0;
    end else if (!enable) begin
      hits   <= '0;
      misses <= '0;
      timer  <= '0;
      lock   <= 1'b0;
      loss   <= 1'b0;
    end else if (!lock) begin
      loss   <= 1'b0;
      misses <= '0;
      timer  <= '0;
      start  <= fb_count;
      if (!inwin_sync[1]) hits <= '0;
      else if (hits == 5'(LockCycles - 1)) lock <= 1'b1;
      else hits <= hits + 1'b1;
    end else begin
      timer  <= timer + 1'b1;
      misses <= inwin_sync[1] ? '0 : misses + 1'b1;
      if (timer == 6'(Window - 1)) start <= fb_count;
      if (missed_out || (timer == 6'(Window - 1) && miscount)) begin
        lock   <= 1'b0;
        loss   <= 1'b1;
        hits   <= '0;
        misses <= '0;
      end
    end
  end

endmodule
