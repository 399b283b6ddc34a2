// Switching activity of the routed logic

`timescale 1ps / 1fs

module activity_tb;

  localparam real Period = 20000.0;
  localparam int Settle = 200;
  localparam logic [3:0] Ctrl = 4'h0;
  localparam logic [3:0] Level = 4'h1;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       fb;
  logic       q4;
  logic       inwin;
  logic [7:0] rdata;
  logic       en_bias;
  logic       en_ring;
  logic [2:0] band;
  logic [2:0] p;
  logic [3:0] icp;
  logic       preset;
  logic [1:0] psel;
  logic       pfd_rst;
  logic       rstb;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;

  always #(Period / 2.0) ref_clk = ~ref_clk;

  still_ring u_ring (
      .ref_clk(ref_clk), .en_ring(en_ring), .band(band), .psel(psel), .p(p), .preset(preset),
      .rstb(rstb), .q4(q4), .fb(fb), .inwin(inwin)
  );

  lynpll_ctrl u_ctrl (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .q4(q4), .inwin(inwin), .addr(addr),
      .wdata(wdata), .we(we), .rdata(rdata), .en_bias(en_bias), .en_ring(en_ring), .band(band),
      .p(p), .icp(icp), .preset(preset), .psel(psel), .pfd_rst(pfd_rst), .rstb(rstb),
      .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  int cycles = 0;

  always @(posedge ref_clk) cycles++;

  // write over the bus after the falling edge, taken on the rising one
  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  // wait for lock, or stop the run
  task automatic wait_lock(input string what, input int limit);
    int waited;
    waited = 0;
    while (!lock && !cal_fail && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    #100;
    if (!lock) $fatal(1, "activity: no lock %s within %0d cycles (cal_fail %0b)", what, limit, cal_fail);
  endtask

  initial begin : run
    string table_path;
    string vcd_path;
    int start;
    int relocked;
    int window;
    int change_at;
    real opened;

    window = 4000;
    change_at = 3000;
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "activity: no +table= file of band frequencies");
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "activity: no +vcd= file to write");
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("change_at=%d", change_at));
    if (change_at < 1 || change_at >= window) $fatal(1, "activity: a change at %0d lies outside a window of %0d", change_at, window);

    u_ring.load(table_path);

    // reset from a known level, so that every flop sees its falling edge
    #1000 rst_n = 1'b0;
    #24000 rst_n = 1'b1;

    // power up at level 7 (750 MHz)
    write(Level, 8'd7);
    write(Ctrl, 8'd1);
    start = cycles;
    $display("activity: enable written, powering up at level 7");
    wait_lock("after the power-up", 20000);
    if (cal_fail || !cal_done) $fatal(1, "activity: cal_done %0b, cal_fail %0b at lock", cal_done, cal_fail);
    $display("activity: lock at level 7 in band %0d, %0d cycles after the enable", band, cycles - start);

    // hold lock a while before the window opens
    repeat (Settle) @(negedge ref_clk);
    if (!lock) $fatal(1, "activity: lock lost before the window");

    // dump lock at level 7, one change to level 6 with its relock, then lock at level 6
    opened = $realtime;
    start = cycles;
    $dumpfile(vcd_path);
    $dumpvars(0, activity_tb.u_ctrl);
    $display("activity: window opens at %.3f us, %0d cycles", opened / 1.0e6, window);

    #(change_at * Period - Period);
    write(Level, 8'd6);
    repeat (2) @(posedge ref_clk);
    #100;
    if (lock) $fatal(1, "activity: lock still high after the level change");
    wait_lock("after the change to level 6", 1000);
    relocked = cycles - start - change_at;
    $display("activity: level 6 written at cycle %0d of the window, lock again in band %0d after %0d cycles",
             change_at, band, relocked);

    if ($realtime > opened + window * Period) $fatal(1, "activity: the relock ran past the window's end");
    #(opened + window * Period - $realtime);
    if (!lock || cal_fail) $fatal(1, "activity: lock %0b, cal_fail %0b at the window's end", lock, cal_fail);
    $dumpflush;
    $display("activity window = %.3f to %.3f us", opened / 1.0e6, $realtime / 1.0e6);
    $display("activity window cycles = %0d", window);
    $display("activity change cycle = %0d", change_at);
    $display("activity relock cycles = %0d", relocked);
    $finish;
  end

endmodule
