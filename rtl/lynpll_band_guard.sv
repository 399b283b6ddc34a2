// Band guard table

module lynpll_band_guard (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  write_index,
    input  logic [7:0]  write_entry,
    input  logic [3:0]  read_index,
    input  logic [11:0] ratio,
    input  logic        load,
    input  logic [2:0]  load_band,
    input  logic        clear,
    output logic [7:0]  read_entry,
    output logic [79:0] guard_high,
    output logic [79:0] guard_low
);

`include "lynpll_band_guard.svh"

  // Each entry holds k = s1 2^a1 + s2 2^a2 as {s1, a1, s2, a2}; a = 7 is no digit. Entry
  // 2b is band b's high (vbot) end, 2b + 1 its low (vtop) end.
  localparam logic [2:0] NoDigit = 3'd7;
  localparam int GuardWidth = 8;

  logic [7:0] entries [0:15];
  logic       table_clk;

  lynpll_clock_gate u_table_gate (.clk(ref_clk), .enable(write), .gated(table_clk));

  always_ff @(posedge table_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 16; entry++) entries[entry] <= GUARD_DEFAULT[8*entry+:8];
    end else begin
      entries[write_index] <= write_entry;
    end
  end

  assign read_entry = entries[read_index];

  // Drift of the ratio from one, held to the span of the fit. The two temperature ends move the
  // ratio by up to 9%; beyond that (a ring far from its calibration) the guard stays at its edge
  // rather than carry the fit on.
  localparam logic signed [12:0] DriftLimit = 13'sd96;

  logic signed [12:0] drift_full;
  logic signed [8:0]  drift;

  assign drift_full = 13'sd1024 - $signed({1'b0, ratio});
  assign drift = (drift_full > DriftLimit) ? 9'(DriftLimit) : (drift_full < -DriftLimit) ? 9'(-DriftLimit) :
                 drift_full[8:0];

  // one signed digit of k times the drift
  function automatic logic signed [17:0] digit_term(input logic [3:0] digit, input logic signed [8:0] value);
    logic signed [17:0] shifted;
    shifted = $signed({{9{value[8]}}, value}) <<< digit[2:0];
    if (digit[2:0] == NoDigit) return '0;
    return digit[3] ? -shifted : shifted;
  endfunction

  // guard in counts: k x drift / 128, rounded
  function automatic logic signed [GuardWidth-1:0] guard_of(input logic [7:0] entry, input logic signed [8:0] value);
    logic signed [17:0] sum;
    sum = digit_term(entry[7:4], value) + digit_term(entry[3:0], value) + 18'sd64;
    return GuardWidth'(sum >>> 7);
  endfunction

  // One band's two guards a cycle while load is high, held for the comparison. A clear empties
  // them for a ratio of one.
  logic signed [GuardWidth-1:0] high_held [0:7];
  logic signed [GuardWidth-1:0] low_held  [0:7];
  logic                         held_clk;

  lynpll_clock_gate u_held_gate (.clk(ref_clk), .enable(clear || load), .gated(held_clk));

  always_ff @(posedge held_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int band = 0; band < 8; band++) begin
        high_held[band] <= '0;
        low_held[band]  <= '0;
      end
    end else if (clear) begin
      for (int band = 0; band < 8; band++) begin
        high_held[band] <= '0;
        low_held[band]  <= '0;
      end
    end else begin
      high_held[load_band] <= guard_of(entries[{load_band, 1'b0}], drift);
      low_held[load_band]  <= guard_of(entries[{load_band, 1'b1}], drift);
    end
  end

  always_comb begin
    for (int band = 0; band < 8; band++) begin
      guard_high[10*band+:10] = 10'(high_held[band]);
      guard_low[10*band+:10]  = 10'(low_held[band]);
    end
  end

endmodule
