// Band calibration and selection

module lynpll_bandcal #(
    parameter int WIDTH = 10,
    parameter int CAL_SETTLE = 12,
    parameter int CHANGE_SETTLE = 7
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             cal_start,
    input  logic             change_start,
    input  logic             recover_start,
    input  logic             abort,
    input  logic [2:0]       level,
    input  logic             div_free,
    input  logic [WIDTH-1:0] q4_count,
    input  logic [4:0]       reach_index,
    output logic [2:0]       band,
    output logic [1:0]       psel,
    output logic             div_run,
    output logic             busy,
    output logic             done,
    output logic             fail,
    output logic [WIDTH-1:0] last_count,
    output logic [WIDTH-1:0] reach_read
);

  localparam logic [1:0] Vbot = 2'd0;
  localparam logic [1:0] Vmid = 2'd1;
  localparam logic [1:0] Vtop = 2'd2;
  localparam int LongWindow = 64;
  localparam int ShortWindow = 24;
  // A counted band that still holds the level by this many counts (12.5 MHz) is kept after
  // its confirming count: its counts are measured, the other bands' only moved in proportion,
  // and a 24-cycle count reads within about 3 counts once scaled.
  localparam int KeepMargin = 4;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Count,
    Scale,
    Choose
  } state_t;

  typedef enum logic [1:0] {
    Calibrate,
    Change,
    Recover
  } operation_t;

  state_t           state;
  operation_t       operation;
  logic [3:0]       settle;
  logic [1:0]       free_age;
  logic [5:0]       timer;
  logic [WIDTH-1:0] start;
  logic [WIDTH-1:0] counted;

  // Keep each band's q4 counts over 64 cycles at vtop, vmid and vbot. The vmid count lets a
  // confirming count at vmid correct the band without the bow of the curve between its ends.
  logic [WIDTH-1:0] reach_low  [0:7];
  logic [WIDTH-1:0] reach_mid  [0:7];
  logic [WIDTH-1:0] reach_high [0:7];

  // target count of a level, 16 N
  logic [WIDTH:0] target;
  assign target = (WIDTH + 1)'(16 * (8 + level));

  // band with the most margin, the lower band on a tie
  logic signed [WIDTH+1:0] above  [0:7];
  logic signed [WIDTH+1:0] below  [0:7];
  logic signed [WIDTH+1:0] margin [0:7];
  logic        [2:0]       best;
  logic signed [WIDTH+1:0] best_margin;
  // a tree of comparisons, three deep rather than a chain of seven (which missed timing at the
  // slow corner): pick 0..3 hold bands 0/1, 2/3, 4/5 and 6/7, pick 4 and 5 their pairs, pick 6
  // all eight. The higher side wins only with a greater margin, so a tie keeps the lower band.
  logic        [2:0]       pick_band   [0:6];
  logic signed [WIDTH+1:0] pick_margin [0:6];

  always_comb begin
    for (int b = 0; b < 8; b++) begin
      above[b]  = $signed({2'b00, reach_high[b]}) - $signed({1'b0, target});
      below[b]  = $signed({1'b0, target}) - $signed({2'b00, reach_low[b]});
      margin[b] = (above[b] < below[b]) ? above[b] : below[b];
    end
    for (int p = 0; p < 4; p++) begin
      if (margin[2*p+1] > margin[2*p]) begin
        pick_band[p]   = 3'(2*p+1);
        pick_margin[p] = margin[2*p+1];
      end else begin
        pick_band[p]   = 3'(2*p);
        pick_margin[p] = margin[2*p];
      end
    end
    for (int p = 0; p < 3; p++) begin
      if (pick_margin[2*p+1] > pick_margin[2*p]) begin
        pick_band[4+p]   = pick_band[2*p+1];
        pick_margin[4+p] = pick_margin[2*p+1];
      end else begin
        pick_band[4+p]   = pick_band[2*p];
        pick_margin[4+p] = pick_margin[2*p];
      end
    end
    best = pick_band[6];
    best_margin = pick_margin[6];
  end

  // a 24-cycle count scaled to 64 cycles, 683/256 standing for 8/3
  logic [WIDTH+9:0]        scaled_wide;
  logic [WIDTH-1:0]        scaled;
  logic signed [WIDTH+1:0] shift;

  assign scaled_wide = counted * 10'd683 + 20'd128;
  assign scaled = (scaled_wide[WIDTH+9:8] > (WIDTH + 2)'({WIDTH{1'b1}})) ? '1 : scaled_wide[WIDTH+7:8];
  assign shift = $signed({2'b00, scaled}) - $signed({2'b00, reach_mid[band]});

  // Supply and temperature scale every band's frequency by about one factor, so a confirming
  // count moves every stored count v by v * shift / mid, mid being the counted band's stored
  // vmid count. 2^16 / mid is divided out bit by bit during the count (17 of its 24 cycles),
  // gain = shift * 2^16 / mid is latched when the count ends, and the lows, mids and highs of
  // all eight bands then move on three cycles, eight multipliers wide.
  localparam int RecipBits = 17;
  logic [RecipBits-1:0]    recip;
  logic [WIDTH:0]          remainder;
  logic [4:0]              divide_step;
  logic [WIDTH:0]          trial;
  logic signed [RecipBits+WIDTH+2:0] gain;
  logic [1:0]              scale_step;

  assign trial = {remainder[WIDTH-1:0], divide_step == 5'(RecipBits) ? 1'b1 : 1'b0};

  function automatic logic [WIDTH-1:0] proportional(input logic [WIDTH-1:0] value,
                                                    input logic signed [RecipBits+WIDTH+2:0] by);
    logic signed [RecipBits+2*WIDTH+3:0] product;
    logic signed [RecipBits+2*WIDTH+3:0] sum;
    product = $signed({1'b0, value}) * by + $signed((RecipBits+2*WIDTH+4)'(1) <<< 15);
    sum = $signed({1'b0, value}) + (product >>> 16);
    if (sum < 0) return '0;
    if (sum > $signed((RecipBits+2*WIDTH+4)'({WIDTH{1'b1}}))) return '1;
    return sum[WIDTH-1:0];
  endfunction

  // one multiplier for each band, fed the lows, mids or highs by the step, rather than one for
  // each stored count (24 multipliers took 30,000 cells through the flow)
  logic [WIDTH-1:0] scale_in  [0:7];
  logic [WIDTH-1:0] scale_out [0:7];

  always_comb begin
    for (int b = 0; b < 8; b++) begin
      case (scale_step)
        2'd0:    scale_in[b] = reach_low[b];
        2'd1:    scale_in[b] = reach_mid[b];
        default: scale_in[b] = reach_high[b];
      endcase
      scale_out[b] = proportional(scale_in[b], gain);
    end
  end

  // count over the window, whose settle time includes the synchroniser's three cycles
  assign counted = q4_count - start;
  assign busy = state != Idle;
  assign reach_read = (reach_index[1:0] == 2'd0) ? reach_high[reach_index[4:2]] :
                      (reach_index[1:0] == 2'd1) ? reach_mid[reach_index[4:2]] :
                      (reach_index[1:0] == 2'd2) ? reach_low[reach_index[4:2]] : '0;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Idle;
      operation      <= Calibrate;
      band           <= 3'd0;
      psel           <= Vmid;
      div_run        <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      settle         <= '0;
      free_age       <= '0;
      timer          <= '0;
      start          <= '0;
      last_count     <= '0;
      recip          <= '0;
      remainder      <= '0;
      divide_step    <= '0;
      gain           <= '0;
      scale_step     <= '0;
      for (int b = 0; b < 8; b++) begin
        reach_low[b]  <= '0;
        reach_mid[b]  <= '0;
        reach_high[b] <= '0;
      end
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      free_age <= !div_free ? 2'd0 : (free_age == 2'd3) ? free_age : free_age + 1'b1;

      if (abort) begin
        state   <= Idle;
        div_run <= 1'b0;
        psel    <= Vmid;
      end else begin
        case (state)
          Idle: begin
            if (cal_start) begin
              operation <= Calibrate;
              band      <= 3'd0;
              psel      <= Vbot;
              div_run   <= 1'b1;
              settle    <= 4'(CAL_SETTLE);
              state     <= Settle;
            end else if (change_start) begin
              operation <= Change;
              psel      <= Vmid;
              if (best_margin < 0) begin
                done  <= 1'b1;
                fail  <= 1'b1;
              end else begin
                band    <= best;
                div_run <= 1'b1;
                settle  <= 4'(CHANGE_SETTLE);
                state   <= Settle;
              end
            end else if (recover_start) begin
              operation <= Recover;
              psel      <= Vbot;
              div_run   <= 1'b1;
              settle    <= 4'(CAL_SETTLE);
              state     <= Settle;
            end
          end

          // wait for the preset, the divider and the count's latency
          Settle: begin
            if (settle != 0) settle <= settle - 1'b1;
            else if (free_age == 2'd3) begin
              start       <= q4_count;
              timer       <= '0;
              state       <= Count;
              recip       <= '0;
              remainder   <= '0;
              divide_step <= 5'(RecipBits);
            end
          end

          // let the divider stop three cycles before the count is read, then store it
          Count: begin
            timer <= timer + 1'b1;
            // one quotient bit of 2^16 / mid a cycle, the dividend's one bit first
            if (divide_step != 0) begin
              divide_step <= divide_step - 1'b1;
              if (trial >= {1'b0, reach_mid[band]}) begin
                remainder <= trial - {1'b0, reach_mid[band]};
                recip     <= {recip[RecipBits-2:0], 1'b1};
              end else begin
                remainder <= trial;
                recip     <= {recip[RecipBits-2:0], 1'b0};
              end
            end
            if (operation == Change && timer == 6'(ShortWindow - 4)) div_run <= 1'b0;
            if (operation == Recover && psel == Vmid && timer == 6'(LongWindow - 4)) div_run <= 1'b0;
            if (operation == Change ? timer == 6'(ShortWindow - 1) : timer == 6'(LongWindow - 1)) begin
              last_count <= counted;
              state      <= Settle;
              settle     <= 4'(CAL_SETTLE);
              if (operation == Change) begin
                gain       <= shift * $signed({1'b0, recip});
                scale_step <= '0;
                state      <= Scale;
              end else begin
                case (psel)
                  Vbot: begin
                    reach_high[band] <= counted;
                    psel <= Vtop;
                  end
                  Vtop: begin
                    reach_low[band] <= counted;
                    psel <= Vmid;
                  end
                  default: begin
                    reach_mid[band] <= counted;
                    if (operation == Recover) state <= Choose;
                    else if (band == 3'd7) begin
                      div_run <= 1'b0;
                      state   <= Idle;
                      done    <= 1'b1;
                    end else begin
                      band <= band + 1'b1;
                      psel <= Vbot;
                    end
                  end
                endcase
              end
            end
          end

          // move the stored counts of every band in proportion, lows, mids, then highs
          Scale: begin
            scale_step <= scale_step + 1'b1;
            for (int b = 0; b < 8; b++) begin
              case (scale_step)
                2'd0:    reach_low[b]  <= scale_out[b];
                2'd1:    reach_mid[b]  <= scale_out[b];
                default: reach_high[b] <= scale_out[b];
              endcase
            end
            if (scale_step == 2'd2) state <= Choose;
          end

          // after the confirming count: keep the band while it holds the level by KeepMargin,
          // else take the band with the most margin on the corrected counts, without a
          // second count
          // after a loss: keep the band unless the level lies outside it, then step towards it
          Choose: begin
            state <= Idle;
            done  <= 1'b1;
            if (operation == Change) begin
              if (best_margin < 0) begin
                fail <= 1'b1;
                div_run <= 1'b0;
              end else if (margin[band] < (WIDTH + 2)'(KeepMargin)) begin
                band <= best;
              end
            end else if ({1'b0, reach_high[band]} < target) begin
              if (band == 3'd7) fail <= 1'b1;
              else band <= band + 1'b1;
            end else if ({1'b0, reach_low[band]} > target) begin
              if (band == 3'd0) fail <= 1'b1;
              else band <= band - 1'b1;
            end
          end

          default: state <= Idle;
        endcase
      end
    end
  end

endmodule
