// lynpll_ctrl around a ring held still

`timescale 1ps / 1fs

// The ring and divider as the logic sees them, with the ring held still: at each band and
// preset level it runs at the fit's frequency, and in tracking it is locked to N x 50 MHz, with
// fb rising 20 ps after ref. q4 is fvco/4 while rstb is high with p = 0, following band and
// preset changes, and every release of rstb starts it at a fresh random phase. Nothing moves
// while rstb is low.
module still_ring (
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

  real freq [0:7][0:2];
  int unsigned state = 32'h1234_5678;

  initial begin
    q4 = 1'b0;
    fb = 1'b0;
  end

  // read each band's frequency at vbot, vmid and vtop, one band a line
  task automatic load(input string path);
    int file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int b = 0; b < 8; b++) begin
      for (int s = 0; s < 3; s++) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s: band %0d point %0d unreadable", path, b, s);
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
    if (!preset) return 50.0e6 * (8 + p);
    return freq[band][psel > 2'd2 ? 1 : psel];
  endfunction

  // q4 while the divider runs
  always @(posedge rstb) begin : run_q4
    real half;
    if (en_ring && p == 3'd0) begin
      half = 2.0e12 / fvco();
      #(uniform() * 2.0 * half);
      while (rstb && p == 3'd0 && en_ring) begin
        q4 = ~q4;
        #(2.0e12 / fvco());
      end
      q4 = 1'b0;
    end
  end

  // fb locked to ref in tracking, and the lock window's flag with it
  assign inwin = rstb && !preset;
  always @(posedge ref_clk) begin
    if (rstb && !preset && en_ring) begin
      #20 fb = 1'b1;
      #10000 fb = 1'b0;
    end
  end

endmodule

module still_tb;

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

  localparam logic [3:0] Ctrl = 4'h0;
  localparam logic [3:0] Level = 4'h1;
  localparam logic [3:0] ReachIndex = 4'h8;
  localparam logic [3:0] ReachLow = 4'h9;
  localparam logic [3:0] ReachHigh = 4'hA;
  localparam logic [3:0] RatioLow = 4'hB;
  localparam logic [3:0] RatioHigh = 4'hC;

  always #10000 ref_clk = ~ref_clk;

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

  int unsigned seed = 1;
  int changes = 5000;
  int misses = 0;
  int errors = 0;
  real worst_margin = 1.0e12;
  int worst_change = -1;
  int cycles = 0;

  always @(posedge ref_clk) cycles++;

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // bus cycles, driven after the falling edge and taken on the rising one
  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    #1000 value = rdata;
  endtask

  task automatic read_reach(input int index, output int count);
    logic [7:0] low, high;
    write(ReachIndex, 8'(index));
    read(ReachLow, low);
    read(ReachHigh, high);
    count = {high, low};
  endtask

  task automatic read_ratio(output int ratio);
    logic [7:0] low, high;
    read(RatioLow, low);
    read(RatioHigh, high);
    ratio = {high, low};
  endtask

`ifndef GATE_LEVEL
  // q4's count gate moves only while rstb holds the divider
  always @(u_ctrl.count_open) begin
    if (rst_n && rstb) begin
      errors++;
      $display("error: q4's count gate moved with rstb high at %0t ps", $time);
    end
  end
`endif

  // the band at a release against the ring's true reach at its preset ends
  task automatic check_band(input int number, input int level);
    real target, low, high, margin;
    target = 50.0e6 * (8 + level);
    low = u_ring.freq[band][2];
    high = u_ring.freq[band][0];
    margin = (target - low < high - target) ? target - low : high - target;
    if (margin < worst_margin) begin
      worst_margin = margin;
      worst_change = number;
    end
    if (margin < 0.0) begin
      misses++;
      $display("miss: change %0d to level %0d in band %0d, %.1f to %.1f MHz", number, level, band,
               low / 1.0e6, high / 1.0e6);
    end
  endtask

  task automatic run_to_release(input int number, input int level);
    int waited;
    waited = 0;
    while (pfd_rst && !cal_fail && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    #100;
    if (cal_fail || pfd_rst) begin
      errors++;
      $display("error: change %0d to level %0d: cal_fail %0d, no release after %0d cycles", number, level,
               cal_fail, waited);
    end else begin
      check_band(number, level);
    end
  endtask

  task automatic run_to_lock(input int number);
    int waited;
    waited = 0;
    while (!lock && waited < 100) begin
      @(posedge ref_clk);
      waited++;
    end
    if (!lock) begin
      errors++;
      $display("error: change %0d: no lock flag %0d cycles after the release", number, waited);
    end
  endtask

  initial begin : walk
    string table_path;
    int level;
    int hold;
    int stored [0:31];
    int count;
    int ratio;
    int unchanged;

    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table= file of band frequencies");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("changes=%d", changes));
    u_ring.state = seed ^ 32'h9e37_79b9;
    u_ring.load(table_path);

    // reset from a known level, so that every flop sees its falling edge, then power up at a
    // random level
    #1000 rst_n = 1'b0;
    #24000 rst_n = 1'b1;
    level = next_random() % 8;
    write(Level, 8'(level));
    write(Ctrl, 8'd1);
    wait (cal_done || cal_fail);
    run_to_release(0, level);
    run_to_lock(0);
    $display("walk: power-up at level %0d, calibration done at %0d cycles, band %0d", level, cycles, band);
    for (int index = 0; index < 32; index++) begin
      if (index % 4 != 3) read_reach(index, stored[index]);
    end

    // random level changes, each run to its lock flag and held a few cycles
    for (int number = 1; number <= changes; number++) begin
      int next;
      next = next_random() % 7;
      level = (level + 1 + next) % 8;
      write(Level, 8'(level));
      repeat (2) @(posedge ref_clk);
      #100;
      if (!pfd_rst || lock) begin
        errors++;
        $display("error: change %0d to level %0d: no request seen, pfd_rst %0d, lock %0d", number, level, pfd_rst, lock);
      end
      run_to_release(number, level);
      run_to_lock(number);
      hold = next_random() % 24;
      repeat (hold) @(posedge ref_clk);
      if (errors > 20) break;
    end

    // the stored counts read back as calibration wrote them
    unchanged = 0;
    for (int index = 0; index < 32; index++) begin
      if (index % 4 != 3) begin
        read_reach(index, count);
        if (count == stored[index]) unchanged++;
        else $display("error: stored count %0d of band %0d reads %0d, calibrated %0d", index % 4, index / 4,
                      count, stored[index]);
      end
    end
    read_ratio(ratio);
    $display("walk changes = %0d", changes);
    $display("walk cycles = %0d", cycles);
    $display("walk misses = %0d", misses);
    $display("walk errors = %0d", errors);
    $display("walk worst margin mhz = %.3f at change %0d", worst_margin / 1.0e6, worst_change);
    $display("walk stored unchanged = %0d of 24", unchanged);
    $display("walk ratio = %0d", ratio);
    $finish;
  end

endmodule
