// lynpll_ctrl reset test

`timescale 1ps / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       q4 = 1'b0;
  logic       inwin = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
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

  int checks = 0;
  int unknown = 0;

  lynpll_ctrl u_ctrl (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .q4(q4), .inwin(inwin), .addr(addr),
      .wdata(wdata), .we(we), .rdata(rdata), .en_bias(en_bias), .en_ring(en_ring), .band(band),
      .p(p), .icp(icp), .preset(preset), .psel(psel), .pfd_rst(pfd_rst), .rstb(rstb),
      .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  always #10000 ref_clk = ~ref_clk;

  // every output bit must be 0 or 1
  task automatic check(input string when);
    logic [36:0] outputs;
    outputs = {rdata, en_bias, en_ring, band, p, icp, preset, psel, pfd_rst, rstb, lock, cal_done,
               cal_fail};
    checks++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown or floating output %s at %0t ps, address %0d: %b", when, $time, addr, outputs);
    end
  endtask

  // an index register written on one edge, read back on the next
  task automatic write_index(input logic [3:0] address, input int index);
    @(negedge ref_clk);
    addr = address;
    wdata = 8'(index);
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
    #1 check($sformatf("index register %0d at %0d", address, index));
  endtask

  initial begin
    // assert reset from a known level so that every flop sees its falling edge
    #1000 rst_n = 1'b0;
    #5000;
    for (int address = 0; address < 16; address++) begin
      addr = 4'(address);
      #1 check("in reset");
    end

    // held in reset over clocks, then released with the inputs idle
    repeat (4) @(posedge ref_clk) #100 check("in reset");
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (64) begin
      @(posedge ref_clk);
      #100;
      for (int address = 0; address < 16; address++) begin
        addr = 4'(address);
        #1 check("after reset");
      end
    end

    // every stored count and every pump and guard entry, each through its index register
    for (int index = 0; index < 32; index++) begin
      write_index(4'h8, index);
      for (int address = 9; address <= 10; address++) begin
        addr = 4'(address);
        #1 check($sformatf("at reach index %0d", index));
      end
    end
    for (int index = 0; index < 64; index++) begin
      write_index(4'h4, index);
      addr = 4'h5;
      #1 check($sformatf("at table index %0d", index));
    end
    for (int index = 0; index < 16; index++) begin
      write_index(4'hD, index);
      addr = 4'hE;
      #1 check($sformatf("at guard index %0d", index));
    end

    $display("reset checks = %0d", checks);
    $display("reset unknown = %0d", unknown);
    if (unknown != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
