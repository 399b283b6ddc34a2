// lynpll control logic

module lynpll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       q4,
    input  logic       inwin,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en_bias,
    output logic       en_ring,
    output logic [2:0] band,
    output logic [2:0] p,
    output logic [3:0] icp,
    output logic       preset,
    output logic [1:0] psel,
    output logic       pfd_rst,
    output logic       rstb,
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail
);

  logic       enable;
  logic [2:0] level;
  logic [2:0] level_next;
  logic       change;
  logic       table_write;
  logic [5:0] table_index;
  logic [3:0] table_code;
  logic [3:0] read_code;
  logic [4:0] reach_index;
  logic [9:0] reach_read;
  logic [9:0] last_count;
  logic [11:0] ratio_read;
  logic       guard_write;
  logic [3:0] guard_index;
  logic [7:0] guard_entry;
  logic [7:0] guard_read;
  logic [79:0] guard_high;
  logic [79:0] guard_low;
  logic       guard_load;
  logic [2:0] guard_band;
  logic       guard_clear;
  logic [3:0] state_code;
  logic [7:0] fb_count;
  logic [9:0] q4_count;
  logic       q4_gated;
  logic       count_open;
  logic       count_clk;
  logic       sample_clk;
  logic       cal_start;
  logic       change_start;
  logic       recover_start;
  logic       abort;
  logic       cal_busy;
  logic       cal_done_pulse;
  logic       cal_fail_pulse;
  logic       div_run;
  logic       div_free;
  logic       track;
  logic       locked;
  logic       loss;

  // fb and q4 counted in their own domains, each sampled on the ref clock of its reader. q4
  // is counted only while the band calibration counts.
  lynpll_edgecount #(.WIDTH(8)) u_fb_count (
      .clk(fb), .ref_clk(sample_clk), .rst_n(rst_n), .count(fb_count)
  );

  lynpll_clock_gate u_q4_gate (.clk(q4), .enable(count_open), .gated(q4_gated));

  lynpll_edgecount #(.WIDTH(10)) u_q4_count (
      .clk(q4_gated), .ref_clk(count_clk), .rst_n(rst_n), .count(q4_count)
  );

  lynpll_regs u_regs (
      .ref_clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .enable(enable), .level(level), .change(change), .table_write(table_write),
      .table_index(table_index), .table_code(table_code), .reach_index(reach_index),
      .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail), .state(state_code), .band(band),
      .icp(icp), .read_code(read_code), .last_count(last_count), .reach_read(reach_read),
      .ratio_read(ratio_read), .guard_write(guard_write), .guard_index(guard_index),
      .guard_entry(guard_entry), .guard_read(guard_read)
  );

  lynpll_seq u_seq (
      .ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .change(change), .level(level),
      .cal_busy(cal_busy), .cal_done_pulse(cal_done_pulse), .cal_fail_pulse(cal_fail_pulse),
      .div_run(div_run), .locked(locked), .loss(loss), .cal_start(cal_start),
      .change_start(change_start), .recover_start(recover_start), .abort(abort),
      .level_next(level_next), .div_free(div_free), .count_open(count_open), .track(track),
      .en_bias(en_bias), .en_ring(en_ring), .pfd_rst(pfd_rst), .rstb(rstb), .p(p), .preset(preset),
      .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail), .state_code(state_code)
  );

  lynpll_bandcal u_bandcal (
      .ref_clk(ref_clk), .rst_n(rst_n), .cal_start(cal_start), .change_start(change_start),
      .recover_start(recover_start), .abort(abort), .level(level_next), .div_free(div_free),
      .q4_count(q4_count), .reach_index(reach_index), .guard_high(guard_high), .guard_low(guard_low),
      .band(band), .psel(psel),
      .div_run(div_run), .busy(cal_busy), .done(cal_done_pulse), .fail(cal_fail_pulse),
      .count_clk(count_clk), .last_count(last_count), .reach_read(reach_read), .ratio_read(ratio_read),
      .guard_load(guard_load), .guard_band(guard_band), .guard_clear(guard_clear)
  );

  lynpll_band_guard u_band_guard (
      .ref_clk(ref_clk), .rst_n(rst_n), .write(guard_write), .write_index(guard_index),
      .write_entry(guard_entry), .read_index(guard_index), .ratio(ratio_read), .load(guard_load),
      .load_band(guard_band), .clear(guard_clear), .read_entry(guard_read),
      .guard_high(guard_high), .guard_low(guard_low)
  );

  lynpll_pump_table u_pump_table (
      .ref_clk(ref_clk), .rst_n(rst_n), .write(table_write), .write_index(table_index),
      .write_code(table_code), .band(band), .level(level_next), .read_index(table_index),
      .code(icp), .read_code(read_code)
  );

  lynpll_lockdet #(.WIDTH(8)) u_lockdet (
      .ref_clk(ref_clk), .rst_n(rst_n), .enable(track), .inwin(inwin), .fb_count(fb_count),
      .sample_clk(sample_clk), .lock(locked), .loss(loss)
  );

endmodule
