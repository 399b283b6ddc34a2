// lynpll_ctrl around a ring held still, or moving from one band table to another

`timescale 1ps / 1fs

// The ring and divider as the logic sees them. At each band and preset level the ring runs at
// its table's frequency; with a second table it runs at a blend of the two, (1 - alpha) times
// the first plus alpha times the second, and the bench moves alpha. In tracking it is locked to
// N x 50 MHz with fb rising 20 ps after ref while the level lies inside the band's reach at
// vtop and vbot; outside it the lock window's flag falls (fb keeps its edges: the bench judges
// the logic's choices, not the loop's slip). q4 is fvco/4 while rstb is high with p = 0,
// following band and preset changes, and every release of rstb starts it at a fresh random
// phase. Nothing moves while rstb is low.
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

  real table_a [0:7][0:2];
  real table_b [0:7][0:2];
  real alpha = 0.0;
  int unsigned state = 32'h1234_5678;

  initial begin
    q4 = 1'b0;
    fb = 1'b0;
  end

  // read each band's frequency at vbot, vmid and vtop, one band a line, into table a or b
  task automatic load(input string path, input bit second);
    int file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int b = 0; b < 8; b++) begin
      for (int s = 0; s < 3; s++) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s: band %0d point %0d unreadable", path, b, s);
        if (second) table_b[b][s] = value;
        else table_a[b][s] = value;
      end
    end
    $fclose(file);
  endtask

  // one table alone: the second is the first
  task automatic same();
    for (int b = 0; b < 8; b++)
      for (int s = 0; s < 3; s++) table_b[b][s] = table_a[b][s];
  endtask

  // the ring's frequency now, in band b at point s (0 vbot, 1 vmid, 2 vtop)
  function automatic real freq(input int b, input int s);
    return (1.0 - alpha) * table_a[b][s] + alpha * table_b[b][s];
  endfunction

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return real'(state) / 4294967296.0;
  endfunction

  function automatic real fvco();
    if (!preset) return 50.0e6 * (8 + p);
    return freq(band, psel > 2'd2 ? 1 : psel);
  endfunction

  // the level's frequency lies inside the band's reach
  function automatic bit holds();
    real target;
    target = 50.0e6 * (8 + p);
    return target >= freq(band, 2) && target <= freq(band, 0);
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

  // the band's hold on the level, taken between ref edges, where the logic samples the flag
  bit reach = 1'b1;
  always @(negedge ref_clk) reach = holds();
  assign inwin = rstb && !preset && reach;

  // fb in tracking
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

  // Modes: still (one table), blend (calibrate on table a, then alpha moves to 1 over the first
  // half of the changes and stays there) and drift (alpha sweeps from 0 to 1 and back every
  // +sweep= cycles, locked or not, so that the band runs out under a held level, lock is lost
  // and recovery chooses the band).
  int unsigned seed = 1;
  int changes = 5000;
  int sweep = 4000;
  string mode = "still";
  bit drifting = 1'b0;
  int level = 0;
  bit walking = 1'b0;
  int number = 0;
  int releases = 0;
  int recoveries = 0;
  int misses = 0;
  int errors = 0;
  real worst_margin = 1.0e12;
  real worst_best = 1.0e12;
  real worst_lost = -1.0e12;
  int worst_change = -1;
  int cycles = 0;
  int phase = 0;
  bit requested = 1'b0;

  always @(posedge ref_clk) cycles++;

  // the drift: a triangle in alpha, one step a reference cycle
  always @(posedge ref_clk) begin
    if (drifting) begin
      phase = (phase + 1) % (2 * sweep);
      u_ring.alpha = (phase < sweep) ? real'(phase) / sweep : real'(2 * sweep - phase) / sweep;
    end
  end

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

  // a band's true margin for a level in the ring as it is now: the distance from the level to
  // the nearer end of the band's reach
  function automatic real true_margin(input int b, input int target_level);
    real target, low, high;
    target = 50.0e6 * (8 + target_level);
    low = u_ring.freq(b, 2);
    high = u_ring.freq(b, 0);
    return (target - low < high - target) ? target - low : high - target;
  endfunction

  // Every release, after a level change or a recovery: the band against the ring's true reach,
  // beside the best band's margin
  always @(negedge pfd_rst) begin
    real margin, best;
    if (walking && !cal_fail) begin
      #100;
      releases++;
      // a release that no level write asked for ends a recovery
      if (!requested) recoveries++;
      requested = 1'b0;
      margin = true_margin(band, level);
      best = true_margin(0, level);
      for (int b = 1; b < 8; b++) if (true_margin(b, level) > best) best = true_margin(b, level);
      if (margin < worst_margin) begin
        worst_margin = margin;
        worst_change = number;
      end
      if (best < worst_best) worst_best = best;
      if (best - margin > worst_lost) worst_lost = best - margin;
      if (margin < 0.0) begin
        misses++;
        $display("miss: release %0d (change %0d) to level %0d in band %0d, %.1f to %.1f MHz, alpha %.3f",
                 releases, number, level, band, u_ring.freq(band, 2) / 1.0e6, u_ring.freq(band, 0) / 1.0e6,
                 u_ring.alpha);
      end
    end
  end

  // cal_fail raised during a walk
  always @(posedge cal_fail) begin
    if (walking) begin
      errors++;
      $display("error: cal_fail at change %0d, level %0d, band %0d, alpha %.3f", number, level, band, u_ring.alpha);
    end
  end


  task automatic run_to_release(input int change, input int to_level);
    int waited;
    waited = 0;
    while (pfd_rst && !cal_fail && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    #200;
    if (cal_fail || pfd_rst) begin
      errors++;
      $display("error: change %0d to level %0d: cal_fail %0d, no release after %0d cycles", change, to_level,
               cal_fail, waited);
    end
  endtask

  task automatic run_to_lock(input int change, input int limit);
    int waited;
    waited = 0;
    while (!lock && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    if (!lock) begin
      errors++;
      $display("error: change %0d: no lock flag %0d cycles after the release", change, waited);
    end
  endtask

  initial begin : walk
    string table_path;
    string second_path;
    int hold;
    int stored [0:31];
    int count;
    int ratio;
    int unchanged;

    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table= file of band frequencies");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("changes=%d", changes));
    void'($value$plusargs("sweep=%d", sweep));
    void'($value$plusargs("mode=%s", mode));
    if (mode != "still" && mode != "blend" && mode != "drift") $fatal(1, "mode %s is none of still, blend, drift", mode);
    u_ring.state = seed ^ 32'h9e37_79b9;
    u_ring.load(table_path, 1'b0);
    if (mode == "still") u_ring.same();
    else if (!$value$plusargs("tableb=%s", second_path)) $fatal(1, "mode %s needs a +tableb= file", mode);
    else u_ring.load(second_path, 1'b1);

    // reset from a known level, so that every flop sees its falling edge, then power up at a
    // random level
    #1000 rst_n = 1'b0;
    #24000 rst_n = 1'b1;
    level = next_random() % 8;
    walking = 1'b1;
    requested = 1'b1;
    write(Level, 8'(level));
    write(Ctrl, 8'd1);
    wait (cal_done || cal_fail);
    run_to_release(0, level);
    run_to_lock(0, 100);
    $display("walk: %s, power-up at level %0d, calibration done at %0d cycles, band %0d", mode, level, cycles, band);
    for (int index = 0; index < 32; index++) begin
      if (index % 4 != 3) read_reach(index, stored[index]);
    end
    drifting = mode == "drift";

    // random level changes, each run to its lock flag and held a few cycles (in drift, long
    // enough for the ring to move under it)
    for (number = 1; number <= changes; number++) begin
      int next;
      if (mode == "blend") u_ring.alpha = (2 * number >= changes) ? 1.0 : real'(2 * number) / changes;
      next = next_random() % 7;
      // no request while a recovery runs: wait for its release
      while (pfd_rst && !cal_fail) @(posedge ref_clk);
      level = (level + 1 + next) % 8;
      requested = 1'b1;
      write(Level, 8'(level));
      repeat (2) @(posedge ref_clk);
      #100;
      if (!pfd_rst || lock) begin
        errors++;
        $display("error: change %0d to level %0d: no request seen, pfd_rst %0d, lock %0d", number, level, pfd_rst, lock);
      end
      run_to_release(number, level);
      run_to_lock(number, 100);
      hold = (mode == "drift") ? sweep / 4 + next_random() % (2 * sweep) : next_random() % 24;
      repeat (hold) @(posedge ref_clk);
      if (errors > 20) break;
    end
    drifting = 1'b0;
    while (pfd_rst && !cal_fail) @(posedge ref_clk);
    walking = 1'b0;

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
    $display("walk changes = %0d", number > changes ? changes : number);
    $display("walk cycles = %0d", cycles);
    $display("walk releases = %0d", releases);
    $display("walk recoveries = %0d", recoveries);
    $display("walk misses = %0d", misses);
    $display("walk errors = %0d", errors);
    $display("walk worst margin mhz = %.3f at change %0d", worst_margin / 1.0e6, worst_change);
    $display("walk best band worst margin mhz = %.3f", worst_best / 1.0e6);
    $display("walk worst margin lost mhz = %.3f", worst_lost / 1.0e6);
    $display("walk stored unchanged = %0d of 24", unchanged);
    $display("walk ratio = %0d", ratio);
    $finish;
  end

endmodule
