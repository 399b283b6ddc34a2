// Switching activity of the routed logic

`timescale 1ps / 1fs

// The ring and divider as the routed logic sees them, at one band table. While rstb holds the
// divider, q4 is low and fb high. A count (rstb released with preset held and p = 0) runs the
// ring at the table's frequency for the band and preset level, with q4 = fvco/4 and fb = fvco/8
// from a random phase. After the release the loop is taken as locked at once: fb rises 20 ps
// after each ref edge and q4, the last 2/3 cell's clock, makes 2 + p[2] cycles a reference
// period, its rising edges spread evenly from fb's.
module activity_ring (
    input  logic       ref_clk,
    input  logic       en_ring,
    input  logic [2:0] band,
    input  logic [1:0] psel,
    input  logic [2:0] p,
    input  logic       preset,
    input  logic       rstb,
    output logic       q4,
    output logic       fb,
    output logic       inwin
);

  localparam real Period = 20000.0;

  real freq [0:7][0:2];
  int unsigned state = 32'h1234_5678;

  initial begin
    q4 = 1'b0;
    fb = 1'b1;
  end

  // read each band's frequency at vbot, vmid and vtop, one band a line
  task automatic load(input string path);
    int file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "activity: cannot open %s", path);
    for (int b = 0; b < 8; b++) begin
      for (int s = 0; s < 3; s++) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "activity: %s, band %0d point %0d unreadable", path, b, s);
        freq[b][s] = value;
      end
    end
    $fclose(file);
  endtask

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return real'(state) / 4294967296.0;
  endfunction

  function automatic real fvco();
    return freq[band][psel > 2'd2 ? 1 : psel];
  endfunction

  // rstb low sets fb and clears q4 at once
  always @(negedge rstb) begin
    fb = 1'b1;
    q4 = 1'b0;
  end

  // count: q4 toggles every two ring periods, fb every four. preset falls with rstb's rise at a
  // release, so both are read a picosecond after that edge.
  always @(posedge rstb) begin : count
    int toggles;
    #1;
    if (rstb && en_ring && preset) begin
      #(uniform() * 4.0e12 / fvco());
      fb = 1'b0;
      toggles = 0;
      while (rstb && preset && en_ring) begin
        #(2.0e12 / fvco());
        if (!rstb) break;
        q4 = ~q4;
        toggles++;
        if (toggles % 2 == 0) fb = ~fb;
      end
    end
  end

  // lock: fb and q4 from each ref edge
  always @(posedge ref_clk) begin
    if (rstb && !preset && en_ring) begin
      #20 fb = 1'b1;
      #(Period / 2.0);
      if (rstb) fb = 1'b0;
    end
  end

  always @(posedge ref_clk) begin : lock_q4
    real half;
    if (rstb && !preset && en_ring) begin
      half = Period / (2.0 * (2 + p[2]));
      #20;
      for (int k = 0; k < 2 * (2 + p[2]) && rstb; k++) begin
        q4 = ~q4;
        if (k < 2 * (2 + p[2]) - 1) #(half);
      end
    end
  end

  assign inwin = rstb && !preset;

endmodule

module activity_tb;

  localparam real Period = 20000.0;
  localparam int Settle = 200;
  localparam logic [3:0] Ctrl = 4'h0;
  localparam logic [3:0] Level = 4'h1;
  // Levels of the change window from level 7, lowest bits first: 3, 0, 5, 1, 6, 2, 4, 7
  localparam logic [23:0] Levels = {3'd7, 3'd4, 3'd2, 3'd6, 3'd1, 3'd5, 3'd0, 3'd3};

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

  activity_ring u_ring (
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
  int counts = 0;
  int releases = 0;

  always @(posedge ref_clk) cycles++;

  // count each release of the divider: a count while preset holds, else the loop's release
  always @(posedge rstb) begin
    #1;
    if (preset) counts++;
    else releases++;
  end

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
    string mode;
    int start;
    int window;
    int interval;
    int changes;
    int written;
    int relocked;
    int worst;
    real opened;
    real due;

    window = 8000;
    interval = 1000;
    mode = "lock";
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "activity: no +table= file of band frequencies");
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "activity: no +vcd= file to write");
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("interval=%d", interval));
    void'($value$plusargs("mode=%s", mode));
    if (mode != "lock" && mode != "changes") $fatal(1, "activity: mode %s is neither lock nor changes", mode);
    if (interval < 200 || window % interval != 0)
      $fatal(1, "activity: a window of %0d cycles is no whole number of %0d-cycle intervals", window, interval);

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

    opened = $realtime;
    $dumpfile(vcd_path);
    $dumpvars(0, activity_tb.u_ctrl);
    $display("activity: %s window opens at %.3f us, %0d cycles", mode, opened / 1.0e6, window);

    // write a level in the middle of each interval and follow it to lock
    changes = 0;
    worst = 0;
    if (mode == "changes") begin
      for (int k = 0; k < window / interval; k++) begin
        due = opened + (k * interval + interval / 2) * Period - Period;
        if ($realtime > due) $fatal(1, "activity: change %0d is due before the last one relocked", k + 1);
        #(due - $realtime);
        counts = 0;
        releases = 0;
        written = Levels[3 * (k % 8) +: 3];
        write(Level, 8'(written));
        start = cycles;
        repeat (2) @(posedge ref_clk);
        #100;
        if (lock) $fatal(1, "activity: lock still high after the change to level %0d", written);
        wait_lock($sformatf("after the change to level %0d", written), interval / 2);
        relocked = cycles - start;
        if (counts != 1 || releases != 1 || p != 3'(written) || cal_fail)
          $fatal(1, "activity: the change to level %0d made %0d counts and %0d releases, p %0d, cal_fail %0b",
                 written, counts, releases, p, cal_fail);
        changes++;
        if (relocked > worst) worst = relocked;
        $display("activity: level %0d written on cycle %0d of the window, one count, released in band %0d, lock after %0d cycles",
                 written, k * interval + interval / 2, band, relocked);
      end
    end

    if ($realtime > opened + window * Period) $fatal(1, "activity: the last relock ran past the window's end");
    #(opened + window * Period - $realtime);
    if (!lock || cal_fail) $fatal(1, "activity: lock %0b, cal_fail %0b at the window's end", lock, cal_fail);
    $dumpflush;
    $display("activity window = %.3f to %.3f us", opened / 1.0e6, $realtime / 1.0e6);
    $display("activity window cycles = %0d", window);
    $display("activity changes = %0d", changes);
    $display("activity worst relock cycles = %0d", worst);
    $display("activity q4 rate mhz = %.1f", 50.0 * (2 + p[2]));
    $finish;
  end

endmodule
