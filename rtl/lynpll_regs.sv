// Register block

module lynpll_regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       enable,
    output logic [2:0] level,
    output logic       change,
    output logic       table_write,
    output logic [5:0] table_index,
    output logic [3:0] table_code,
    output logic [4:0] reach_index,
    output logic       guard_write,
    output logic [3:0] guard_index,
    output logic [7:0] guard_entry,
    input  logic       lock,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [3:0] state,
    input  logic [2:0] band,
    input  logic [3:0] icp,
    input  logic [3:0] read_code,
    input  logic [9:0] last_count,
    input  logic [9:0] reach_read,
    input  logic [11:0] ratio_read,
    input  logic [7:0] guard_read
);

  localparam logic [3:0] Ctrl = 4'h0;
  localparam logic [3:0] Level = 4'h1;
  localparam logic [3:0] Status = 4'h2;
  localparam logic [3:0] Loop = 4'h3;
  localparam logic [3:0] TableIndex = 4'h4;
  localparam logic [3:0] TableCode = 4'h5;
  localparam logic [3:0] CountLow = 4'h6;
  localparam logic [3:0] CountHigh = 4'h7;
  localparam logic [3:0] ReachIndex = 4'h8;
  localparam logic [3:0] ReachLow = 4'h9;
  localparam logic [3:0] ReachHigh = 4'hA;
  localparam logic [3:0] RatioLow = 4'hB;
  localparam logic [3:0] RatioHigh = 4'hC;
  localparam logic [3:0] GuardIndex = 4'hD;
  localparam logic [3:0] GuardEntry = 4'hE;

  // the written registers change only on a write and the change pulse's end
  logic bus_clk;

  lynpll_clock_gate u_gate (.clk(ref_clk), .enable(we || change), .gated(bus_clk));

  // writes, on the reference clock
  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      level       <= 3'd0;
      change      <= 1'b0;
      table_index <= 6'd0;
      reach_index <= 5'd0;
      guard_index <= 4'd0;
    end else begin
      change <= we && addr == Level;
      if (we) begin
        case (addr)
          Ctrl:       enable <= wdata[0];
          Level:      level <= wdata[2:0];
          TableIndex: table_index <= wdata[5:0];
          ReachIndex: reach_index <= wdata[4:0];
          GuardIndex: guard_index <= wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  assign table_write = we && addr == TableCode;
  assign table_code = wdata[3:0];
  assign guard_write = we && addr == GuardEntry;
  assign guard_entry = wdata;

  // reads
  always_comb begin
    case (addr)
      Ctrl:       rdata = {7'd0, enable};
      Level:      rdata = {5'd0, level};
      Status:     rdata = {state, 1'b0, cal_fail, cal_done, lock};
      Loop:       rdata = {icp, 1'b0, band};
      TableIndex: rdata = {2'd0, table_index};
      TableCode:  rdata = {4'd0, read_code};
      CountLow:   rdata = last_count[7:0];
      CountHigh:  rdata = {6'd0, last_count[9:8]};
      ReachIndex: rdata = {3'd0, reach_index};
      ReachLow:   rdata = reach_read[7:0];
      ReachHigh:  rdata = {6'd0, reach_read[9:8]};
      RatioLow:   rdata = ratio_read[7:0];
      RatioHigh:  rdata = {4'd0, ratio_read[11:8]};
      GuardIndex: rdata = {4'd0, guard_index};
      GuardEntry: rdata = guard_read;
      default:    rdata = 8'd0;
    endcase
  end

endmodule
