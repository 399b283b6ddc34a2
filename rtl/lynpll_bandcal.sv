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
    input  logic [79:0]      guard_high,
    input  logic [79:0]      guard_low,
    output logic [2:0]       band,
    output logic [1:0]       psel,
    output logic             div_run,
    output logic             busy,
    output logic             done,
    output logic             fail,
    output logic             count_clk,
    output logic [WIDTH-1:0] last_count,
    output logic [WIDTH-1:0] reach_read,
    output logic [11:0]      ratio_read,
    output logic             guard_load,
    output logic [2:0]       guard_band,
    output logic             guard_clear
);

  localparam logic [1:0] Vbot = 2'd0;
  localparam logic [1:0] Vmid = 2'd1;
  localparam logic [1:0] Vtop = 2'd2;
  localparam int LongWindow = 64;
  localparam int ShortWindow = 24;

  // The ratio in use is the calibrated vmid count over the present one, as a fraction with
  // ten bits after the point and two before it.
  localparam int RatioBits = 12;
  localparam int RatioPoint = 10;
  localparam logic [RatioBits-1:0] One = RatioBits'(1 << RatioPoint);
  localparam int DigitsPerCycle = 2;
  localparam int DivideCycles = RatioBits / (2 * DigitsPerCycle);

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Count,
    Divide,
    Choose,
    Guard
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
  logic [RatioBits-1:0] ratio;

  // Each band's q4 counts over 64 cycles at vbot, vmid and vtop, written by calibration
  // alone. The vmid count gives the confirming count its ratio without the bow of the curve
  // between the window's ends.
  logic [WIDTH-1:0] reach_low  [0:7];
  logic [WIDTH-1:0] reach_mid  [0:7];
  logic [WIDTH-1:0] reach_high [0:7];

  // clocks: the sequencing registers run only while an operation is under way, the stored
  // counts only on the edge that writes one
  logic active;
  logic store;
  logic cal_clk;
  logic store_clk;

  assign active = state != Idle || cal_start || change_start || recover_start || done || fail;
  assign store = state == Count && operation == Calibrate && timer == 6'(LongWindow - 1);

  lynpll_clock_gate u_active_gate (.clk(ref_clk), .enable(active), .gated(cal_clk));
  lynpll_clock_gate u_store_gate (.clk(ref_clk), .enable(store), .gated(store_clk));

  assign count_clk = cal_clk;

  // level's target 16 N, scaled by the ratio in use: N x ratio / 64, rounded
  logic [RatioBits+3:0] level_ratio;
  logic [WIDTH:0]       target;

  assign level_ratio = {ratio, 3'b000} + (level[0] ? (RatioBits + 4)'(ratio) : '0) +
                       (level[1] ? (RatioBits + 4)'({ratio, 1'b0}) : '0) +
                       (level[2] ? (RatioBits + 4)'({ratio, 2'b00}) : '0);
  assign target = (WIDTH + 1)'((level_ratio + (RatioBits + 4)'(32)) >> 6);

  // Band with the most margin, the lower band on a tie. Each stored end moves by its guard,
  // which follows the ratio in use, since the ends of a band do not move with its middle.
  localparam int GuardWidth = 10;

  logic signed [WIDTH+2:0] above  [0:7];
  logic signed [WIDTH+2:0] below  [0:7];
  logic signed [WIDTH+2:0] margin [0:7];
  logic        [2:0]       best;
  logic signed [WIDTH+2:0] best_margin;
  // a tree of comparisons, three deep rather than a chain of seven (which missed timing at the
  // slow corner): pick 0..3 hold bands 0/1, 2/3, 4/5 and 6/7, pick 4 and 5 their pairs, pick 6
  // all eight. The higher side wins only with a greater margin, so a tie keeps the lower band.
  logic        [2:0]       pick_band   [0:6];
  logic signed [WIDTH+2:0] pick_margin [0:6];

  always_comb begin
    for (int b = 0; b < 8; b++) begin
      above[b]  = $signed({3'b000, reach_high[b]}) + $signed(guard_high[GuardWidth*b+:GuardWidth]) -
                  $signed({2'b00, target});
      below[b]  = $signed({2'b00, target}) - $signed({3'b000, reach_low[b]}) -
                  $signed(guard_low[GuardWidth*b+:GuardWidth]);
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

  // Dividend of the ratio: the calibrated vmid count x 1024 over a 64-cycle count, or x 384
  // (1024 x 3/8) over a 24-cycle one
  logic [WIDTH+RatioBits-1:0] dividend;
  logic                       overflow;

  assign dividend = (operation == Change) ?
                    (WIDTH + RatioBits)'({reach_mid[band], 8'd0}) + (WIDTH + RatioBits)'({reach_mid[band], 7'd0}) :
                    (WIDTH + RatioBits)'({reach_mid[band], 10'd0});
  assign overflow = (dividend >> RatioBits) >= (WIDTH + RatioBits)'(counted);

  // Radix-4 restoring division, two digits (four quotient bits) a cycle against d, 2d and 3d,
  // shifted into the ratio. Three cycles take the place of the three that moving every stored
  // count used to take, so a level change is no longer than before.
  logic [WIDTH-1:0]     remainder;
  logic [WIDTH+1:0]     divisor;
  logic [WIDTH+1:0]     divisor_2;
  logic [WIDTH+1:0]     divisor_3;
  logic [RatioBits-1:0] dividend_low;
  logic [1:0]           divide_cycle;
  logic [WIDTH-1:0]     digit_remainder [0:DigitsPerCycle];
  logic [2*DigitsPerCycle-1:0] quotient_bits;

  always_comb begin : divide_digits
    logic [WIDTH+1:0] trial;
    logic [1:0]       digit;
    digit_remainder[0] = remainder;
    for (int s = 0; s < DigitsPerCycle; s++) begin
      trial = {digit_remainder[s], dividend_low[RatioBits-1-2*s -: 2]};
      if (trial >= divisor_3) begin
        digit = 2'd3;
        digit_remainder[s+1] = WIDTH'(trial - divisor_3);
      end else if (trial >= divisor_2) begin
        digit = 2'd2;
        digit_remainder[s+1] = WIDTH'(trial - divisor_2);
      end else if (trial >= divisor) begin
        digit = 2'd1;
        digit_remainder[s+1] = WIDTH'(trial - divisor);
      end else begin
        digit = 2'd0;
        digit_remainder[s+1] = WIDTH'(trial);
      end
      quotient_bits[2*(DigitsPerCycle-1-s) +: 2] = digit;
    end
  end

  // count over the window, whose settle time includes the synchroniser's three cycles
  assign counted = q4_count - start;
  assign busy = state != Idle;
  assign guard_load = state == Guard;
  assign guard_clear = cal_start && state == Idle;
  assign ratio_read = ratio;
  assign reach_read = (reach_index[1:0] == 2'd0) ? reach_high[reach_index[4:2]] :
                      (reach_index[1:0] == 2'd1) ? reach_mid[reach_index[4:2]] :
                      (reach_index[1:0] == 2'd2) ? reach_low[reach_index[4:2]] : '0;

  // store a calibration count; the clock runs on that edge alone
  always_ff @(posedge store_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 8; b++) begin
        reach_low[b]  <= '0;
        reach_mid[b]  <= '0;
        reach_high[b] <= '0;
      end
    end else begin
      case (psel)
        Vbot:    reach_high[band] <= counted;
        Vtop:    reach_low[band]  <= counted;
        default: reach_mid[band]  <= counted;
      endcase
    end
  end

  always_ff @(posedge cal_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Idle;
      operation    <= Calibrate;
      band         <= 3'd0;
      psel         <= Vmid;
      div_run      <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      settle       <= '0;
      free_age     <= '0;
      timer        <= '0;
      start        <= '0;
      last_count   <= '0;
      ratio        <= One;
      remainder    <= '0;
      divisor      <= '0;
      divisor_2    <= '0;
      divisor_3    <= '0;
      dividend_low <= '0;
      divide_cycle <= '0;
      guard_band   <= '0;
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
              // count the band that the ratio in use gives the level
              operation <= Change;
              band      <= best;
              psel      <= Vmid;
              div_run   <= 1'b1;
              settle    <= 4'(CHANGE_SETTLE);
              state     <= Settle;
            end else if (recover_start) begin
              operation <= Recover;
              psel      <= Vmid;
              div_run   <= 1'b1;
              settle    <= 4'(CAL_SETTLE);
              state     <= Settle;
            end
          end

          // wait for the preset, the divider and the count's latency
          Settle: begin
            if (settle != 0) settle <= settle - 1'b1;
            else if (free_age == 2'd3) begin
              start <= q4_count;
              timer <= '0;
              state <= Count;
            end
          end

          // let the divider stop three cycles before the count is read
          Count: begin
            timer <= timer + 1'b1;
            if (operation == Change && timer == 6'(ShortWindow - 4)) div_run <= 1'b0;
            if (operation == Recover && timer == 6'(LongWindow - 4)) div_run <= 1'b0;
            if (operation == Change ? timer == 6'(ShortWindow - 1) : timer == 6'(LongWindow - 1)) begin
              last_count <= counted;
              if (operation == Calibrate) begin
                settle <= 4'(CAL_SETTLE);
                state  <= Settle;
                case (psel)
                  Vbot: psel <= Vtop;
                  Vtop: psel <= Vmid;
                  default: begin
                    if (band == 3'd7) begin
                      div_run <= 1'b0;
                      ratio   <= One;
                      state   <= Idle;
                      done    <= 1'b1;
                    end else begin
                      band <= band + 1'b1;
                      psel <= Vbot;
                    end
                  end
                endcase
              end else if (overflow) begin
                ratio      <= '1;
                guard_band <= '0;
                state      <= Guard;
              end else begin
                remainder    <= WIDTH'(dividend >> RatioBits);
                divisor      <= (WIDTH + 2)'(counted);
                divisor_2    <= (WIDTH + 2)'({counted, 1'b0});
                divisor_3    <= (WIDTH + 2)'(counted) + (WIDTH + 2)'({counted, 1'b0});
                dividend_low <= dividend[RatioBits-1:0];
                divide_cycle <= '0;
                state        <= Divide;
              end
            end
          end

          // the last digit rounds on the remainder, short of the ratio's top
          Divide: begin
            if (divide_cycle == 2'(DivideCycles - 1) && {digit_remainder[DigitsPerCycle], 1'b0} >= divisor &&
                {ratio[RatioBits-2*DigitsPerCycle-1:0], quotient_bits} != '1)
              ratio <= {ratio[RatioBits-2*DigitsPerCycle-1:0], quotient_bits} + 1'b1;
            else
              ratio <= {ratio[RatioBits-2*DigitsPerCycle-1:0], quotient_bits};
            remainder    <= digit_remainder[DigitsPerCycle];
            dividend_low <= dividend_low << (2 * DigitsPerCycle);
            divide_cycle <= divide_cycle + 1'b1;
            if (divide_cycle == 2'(DivideCycles - 1)) begin
              guard_band <= '0;
              state      <= Guard;
            end
          end

          // each band's guards at the new ratio, one band a cycle
          Guard: begin
            guard_band <= guard_band + 1'b1;
            if (guard_band == 3'd7) state <= Choose;
          end

          // after a confirming count or a loss, the band with the most margin for the scaled target
          Choose: begin
            state <= Idle;
            done  <= 1'b1;
            if (best_margin < 0) fail <= 1'b1;
            else band <= best;
          end

          default: state <= Idle;
        endcase
      end
    end
  end

endmodule
