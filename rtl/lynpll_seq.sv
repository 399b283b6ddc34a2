// Start-up and loop sequencer

module lynpll_seq #(
    parameter int BIAS_CYCLES = 12500,
    parameter int RING_CYCLES = 4,
    parameter int ACQUIRE_CYCLES = 511
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       change,
    input  logic [2:0] level,
    input  logic       cal_busy,
    input  logic       cal_done_pulse,
    input  logic       cal_fail_pulse,
    input  logic       div_run,
    input  logic       locked,
    input  logic       loss,
    output logic       cal_start,
    output logic       change_start,
    output logic       recover_start,
    output logic       abort,
    output logic [2:0] level_next,
    output logic       div_free,
    output logic       count_open,
    output logic       track,
    output logic       en_bias,
    output logic       en_ring,
    output logic       pfd_rst,
    output logic       rstb,
    output logic [2:0] p,
    output logic       preset,
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    Off       = 4'd0,
    Bias      = 4'd1,
    Ring      = 4'd2,
    Calibrate = 4'd3,
    Change    = 4'd4,
    Recover   = 4'd5,
    Release   = 4'd6,
    Track     = 4'd7,
    Fail      = 4'd8
  } state_t;

  state_t     state;
  logic [2:0] level_run;
  logic [13:0] timer;
  logic       pending;
  logic       failed_once;
  logic       failure;
  logic       measuring;
  logic       quiet;
  logic       seq_clk;

  assign state_code = state;
  assign track = state == Track;
  assign div_free = rstb && p == 3'd0;
  assign measuring = state == Calibrate || state == Change || state == Recover || state == Release;
  assign failure = state == Track && (loss || (!locked && timer == 14'(ACQUIRE_CYCLES)));

  // operations of the band calibration, started from here
  assign cal_start = state == Ring && timer == 14'(RING_CYCLES - 1);
  assign change_start = (state == Calibrate && cal_done_pulse && !cal_fail_pulse) ||
                        ((state == Track || state == Fail) && (change || pending));
  assign recover_start = failure && !failed_once;
  assign abort = !enable;
  assign level_next = change_start ? level : level_run;

  // Nothing moves while tracking in lock, or while off with the level written, so the clock
  // stops there
  assign quiet = (enable && state == Track && lock && locked && !loss && !change && !pending && !failed_once) ||
                 (!enable && state == Off && level_run == level && !count_open && !div_run);

  lynpll_clock_gate u_gate (.clk(ref_clk), .enable(!quiet), .gated(seq_clk));

  // q4's count gate opens and closes only while rstb holds the divider, so that no q4 edge is
  // cut short
  always_ff @(posedge seq_clk or negedge rst_n) begin
    if (!rst_n) count_open <= 1'b0;
    else if (!rstb) count_open <= div_run;
  end

  always_ff @(posedge seq_clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Off;
      timer       <= '0;
      pending     <= 1'b0;
      failed_once <= 1'b0;
      level_run   <= 3'd0;
      en_bias     <= 1'b0;
      en_ring     <= 1'b0;
      pfd_rst     <= 1'b1;
      rstb        <= 1'b0;
      p           <= 3'd0;
      preset      <= 1'b1;
      lock        <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
    end else if (!enable) begin
      level_run   <= level;
      state       <= Off;
      timer       <= '0;
      pending     <= 1'b0;
      failed_once <= 1'b0;
      en_bias     <= 1'b0;
      en_ring     <= 1'b0;
      pfd_rst     <= 1'b1;
      rstb        <= 1'b0;
      preset      <= 1'b1;
      lock        <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      if (!(state == Track && lock)) timer <= timer + 1'b1;
      if (change) pending <= 1'b1;

      // while measuring: rstb low before p moves, p = 0 for counts once q4's count gate is
      // open, then the level's p
      if (measuring) begin
        if (div_run && p != 3'd0) begin
          if (rstb) rstb <= 1'b0;
          else p <= 3'd0;
        end else if (div_run) begin
          if (count_open) rstb <= 1'b1;
        end else if (rstb) rstb <= 1'b0;
        else p <= level_run;
      end

      case (state)
        Off: begin
          en_bias <= 1'b1;
          timer   <= '0;
          state   <= Bias;
        end

        // Hold en_ring low until the bias is up, since only en low clears the ring's static state.
        // The band gate's filter needs about 0.2 ms to settle, so the wait is 0.25 ms.
        Bias: if (timer == 14'(BIAS_CYCLES - 1)) begin
          en_ring <= 1'b1;
          timer   <= '0;
          state   <= Ring;
        end

        Ring: if (cal_start) state <= Calibrate;

        Calibrate: if (cal_done_pulse) begin
          cal_done <= 1'b1;
          if (cal_fail_pulse) begin
            cal_fail <= 1'b1;
            state    <= Fail;
          end else begin
            pending   <= 1'b0;
            level_run <= level;
            state     <= Change;
          end
        end

        // release detector reset, divider reset and preset on one reference edge
        Change, Recover, Release: begin
          if (state != Release && cal_done_pulse && cal_fail_pulse) begin
            cal_fail <= 1'b1;
            state    <= Fail;
          end else if (state == Release || cal_done_pulse) begin
            state <= Release;
            if (!rstb && p == level_run && !cal_busy) begin
              pfd_rst <= 1'b0;
              rstb    <= 1'b1;
              preset  <= 1'b0;
              timer   <= '0;
              state   <= Track;
            end
          end
        end

        Track: begin
          lock <= locked && !change_start && !failure;
          if (locked) failed_once <= 1'b0;
          if (change_start || failure) begin
            pfd_rst <= 1'b1;
            preset  <= 1'b1;
            lock    <= 1'b0;
            rstb    <= 1'b0;
          end
          if (change_start) begin
            pending     <= 1'b0;
            failed_once <= 1'b0;
            level_run   <= level;
            state       <= Change;
          end else if (failure && failed_once) begin
            cal_fail <= 1'b1;
            state    <= Fail;
          end else if (failure) begin
            failed_once <= 1'b1;
            state       <= Recover;
          end
        end

        // a second failure in a row waits here for a new level
        Fail: begin
          pfd_rst <= 1'b1;
          preset  <= 1'b1;
          rstb    <= 1'b0;
          if (change_start) begin
            pending     <= 1'b0;
            failed_once <= 1'b0;
            cal_fail    <= 1'b0;
            level_run   <= level;
            state       <= Change;
          end
        end

        default: state <= Off;
      endcase
    end
  end

endmodule
