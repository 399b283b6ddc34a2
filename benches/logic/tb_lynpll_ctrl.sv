// lynpll_ctrl testbench top

`timescale 1ps / 1ps

module tb_edge_player #(
    parameter int SIZE = 8
) (
    input  logic              go,
    input  logic [7:0]        size,
    input  logic [32*SIZE-1:0] plan,
    output logic              out
);

  initial out = 1'b0;

  // play one cycle's edges: bit 31 is the level, bits 30..0 the time in ps after go
  always @(go) begin : play
    int last;
    last = 0;
    for (int i = 0; i < size && i < SIZE; i++) begin
      #(plan[32*i+:31] - last);
      out = plan[32*i+31];
      last = plan[32*i+:31];
    end
  end

endmodule

module tb_lynpll_ctrl;

  logic       ref_clk = 1'b0;
  logic       rst_n;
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

  // plans of the model's edges, loaded once a reference cycle
  logic           go = 1'b0;
  logic [7:0]     fb_size = 8'd0;
  logic [7:0]     q4_size = 8'd0;
  logic [7:0]     inwin_size = 8'd0;
  logic [1279:0]  fb_plan = '0;
  logic [1279:0]  q4_plan = '0;
  logic [127:0]   inwin_plan = '0;

  // 50 MHz reference, rising at 10 ns and every 20 ns after
  always begin
    #10000 ref_clk = 1'b1;
    #10000 ref_clk = 1'b0;
  end

  tb_edge_player #(.SIZE(40)) u_fb (.go(go), .size(fb_size), .plan(fb_plan), .out(fb));
  tb_edge_player #(.SIZE(40)) u_q4 (.go(go), .size(q4_size), .plan(q4_plan), .out(q4));
  tb_edge_player #(.SIZE(4)) u_inwin (.go(go), .size(inwin_size), .plan(inwin_plan), .out(inwin));

  // every output, the band calibration's state and count and the sequencer's state, for one read a cycle
  logic [48:0] probe;
  assign probe = {u_ctrl.state_code, u_ctrl.u_bandcal.last_count, 2'(u_ctrl.u_bandcal.state), rdata,
                  cal_fail, cal_done, lock, rstb, pfd_rst, psel, preset, icp, p, band, en_ring, en_bias};

  lynpll_ctrl u_ctrl (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .q4(q4), .inwin(inwin), .addr(addr),
      .wdata(wdata), .we(we), .rdata(rdata), .en_bias(en_bias), .en_ring(en_ring), .band(band),
      .p(p), .icp(icp), .preset(preset), .psel(psel), .pfd_rst(pfd_rst), .rstb(rstb),
      .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail)
  );

endmodule
