// Lock and loss-of-lock detector

module lynpll_lockdet #(
    parameter int WIDTH = 8
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             inwin,
    input  logic [WIDTH-1:0] fb_count,
    output logic             sample_clk,
    output logic             lock,
    output logic             loss
);

  localparam int LockCycles = 16;
  localparam int MissCycles = 4;
  localparam int Window = 64;
  // fb's count is sampled from this many edges before it is read, the synchroniser's depth
  localparam int SampleLead = 4;

  logic [1:0]       inwin_sync;
  logic [4:0]       hits;
  logic [2:0]       misses;
  logic [5:0]       timer;
  logic [WIDTH-1:0] start;
  logic [WIDTH-1:0] seen;
  logic             miscount;
  logic             missed_out;
  logic             busy;
  logic             sample;
  logic             detect_clk;

  // inwin comes from the window block once a cycle at its own phase, and is synchronised on
  // every edge so that the count starts from the sample before the detector is enabled
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) inwin_sync <= '0;
    else inwin_sync <= {inwin_sync[0], inwin};
  end

  // clocks: the counters run while tracking or until they are cleared, and fb's count is
  // taken only in the few cycles before it is read, at the lock's rise and at each window's end
  assign busy = enable || lock || loss || hits != '0 || misses != '0 || timer != '0;
  assign sample = enable && (lock ? timer >= 6'(Window - SampleLead) : hits >= 5'(LockCycles - SampleLead));

  lynpll_clock_gate u_detect_gate (.clk(ref_clk), .enable(busy), .gated(detect_clk));
  lynpll_clock_gate u_sample_gate (.clk(ref_clk), .enable(sample), .gated(sample_clk));

  // fb edges over 64 reference cycles, off by more than one
  assign seen = fb_count - start;
  assign miscount = (seen > WIDTH'(Window + 1)) || (seen < WIDTH'(Window - 1));
  assign missed_out = !inwin_sync[1] && misses == 3'(MissCycles - 1);

  always_ff @(posedge sample_clk or negedge rst_n) begin
    if (!rst_n) start <= '0;
    else if (!lock || timer == 6'(Window - 1)) start <= fb_count;
  end

  always_ff @(posedge detect_clk or negedge rst_n) begin
    if (!rst_n) begin
      hits   <= '0;
      misses <= '0;
      timer  <= '0;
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
      if (!inwin_sync[1]) hits <= '0;
      else if (hits == 5'(LockCycles - 1)) lock <= 1'b1;
      else hits <= hits + 1'b1;
    end else begin
      timer  <= timer + 1'b1;
      misses <= inwin_sync[1] ? '0 : misses + 1'b1;
      if (missed_out || (timer == 6'(Window - 1) && miscount)) begin
        lock   <= 1'b0;
        loss   <= 1'b1;
        hits   <= '0;
        misses <= '0;
      end
    end
  end

endmodule
