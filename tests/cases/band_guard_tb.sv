// Band guard table against its model

module band_guard_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        write = 1'b0;
  logic [3:0]  index = 4'd0;
  logic [7:0]  entry = 8'd0;
  logic [11:0] ratio = 12'd1024;
  logic        load = 1'b0;
  logic [2:0]  load_band = 3'd0;
  logic        clear = 1'b0;
  logic [7:0]  read_entry;
  logic [79:0] guard_high;
  logic [79:0] guard_low;
  int          ratios [0:8] = '{0, 800, 927, 1000, 1024, 1050, 1121, 1300, 4095};

  lynpll_band_guard u_guard (
      .ref_clk(ref_clk), .rst_n(rst_n), .write(write), .write_index(index), .write_entry(entry),
      .read_index(index), .ratio(ratio), .load(load), .load_band(load_band), .clear(clear),
      .read_entry(read_entry), .guard_high(guard_high), .guard_low(guard_low)
  );

  always #10 ref_clk = ~ref_clk;

  // load every band's guards at each ratio, one band a cycle, and print them
  task automatic show(input string name);
    for (int r = 0; r < 9; r++) begin
      @(negedge ref_clk);
      ratio = 12'(ratios[r]);
      load = 1'b1;
      for (int b = 0; b < 8; b++) begin
        load_band = 3'(b);
        @(negedge ref_clk);
      end
      load = 1'b0;
      #1;
      for (int b = 0; b < 8; b++)
        $display("%s ratio %0d band %0d high %0d low %0d", name, ratios[r], b,
                 $signed(guard_high[10*b+:10]), $signed(guard_low[10*b+:10]));
    end
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    for (int i = 0; i < 16; i++) begin
      index = 4'(i);
      #1 $display("default %0d = %0d", i, read_entry);
    end
    show("default");

    // write entry 5 (band 2's low end) with k = -128 and read it back
    @(negedge ref_clk);
    index = 4'd5;
    entry = 8'hee;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    #1 $display("written 5 = %0d", read_entry);
    show("written");

    // a clear empties every guard
    @(negedge ref_clk);
    clear = 1'b1;
    @(negedge ref_clk);
    clear = 1'b0;
    #1 $display("cleared %0d", (guard_high == '0) && (guard_low == '0));
    $finish;
  end

endmodule
