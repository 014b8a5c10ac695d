module velring_seq #(
  parameter int CountWidth    = 12,
  // every search starts here, with vctrl anywhere in 0 to 1.2 V, so SETTLE covers the park on
  // v_mid; six park time constants at ss_hot (1.26 us) leave about 1 mV of a 0.65 V park when the
  // first count begins, 0.2 MHz at 161 MHz/V against a band step of 13.9 MHz
  parameter int SettleCycles  = 384,
  parameter int StepWait      = 8,
  parameter int Window        = 256,
  parameter int DecideDelay   = 3,
  parameter int AcquireCycles = 2000,
  parameter int HoldEdges     = 16,
  // net feedback cycles gained or lost since a loss of lock; a band that the fine range can no
  // longer hold adds to the sum window after window, while a loop that rides through a
  // disturbance brings it back
  parameter int SlipLimit     = 4,
  parameter int SlipWindows   = 4,
  parameter int ArmDelay      = 8,
  parameter int MApply        = 4
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  enable_i,
  input  logic                  band_force_i,
  input  logic [5:0]            band_forced_i,
  input  logic [2:0]            n_code_i,
  input  logic                  n_write_i,
  input  logic                  restart_i,
  input  logic [CountWidth-1:0] fb_gray_i,
  input  logic                  good_run_i,
  input  logic                  bad_toggle_i,
  input  logic                  ref_lost_i,
  output logic [5:0]            band_o,
  output logic [2:0]            m_o,
  output logic                  pump_en_o,
  output logic                  vctrl_hold_o,
  output logic                  lock_o,
  output logic                  cal_done_o,
  output logic                  cal_fail_o,
  output logic                  hold_o,
  output logic                  lock_lost_o,
  output logic [1:0]            lor_mode_o,
  output logic                  lor_clear_o,
  output logic                  lock_arm_o
);

  typedef enum logic [3:0] {
    StReset,
    StSettle,
    StSearch,
    StCheck,
    StAcquire,
    StLocked,
    StTrack,
    StHold,
    StFail
  } state_e;

  localparam logic [1:0] LorOff     = 2'b00;
  localparam logic [1:0] LorSearch  = 2'b01;
  localparam logic [1:0] LorAcquire = 2'b11;
  localparam logic [1:0] LorLocked  = 2'b10;

  localparam logic [5:0] BandMid = 6'b100000;
  localparam logic [5:0] BandTop = 6'b111111;
  localparam logic [CountWidth-1:0] Target = CountWidth'(Window);
  localparam int SumWidth = CountWidth + 2;

  // the worst nearest-band error plus the 2.9% of fine range that the drift leaves, in feedback
  // counts over one window (count = 256 f / (N 50 MHz)), from the vco bench at its worst corners
  function automatic logic [CountWidth-1:0] check_limit(input logic [2:0] n_code);
    unique case (n_code)
      3'd0:    check_limit = CountWidth'(13);
      3'd1:    check_limit = CountWidth'(12);
      3'd2:    check_limit = CountWidth'(11);
      3'd3:    check_limit = CountWidth'(10);
      default: check_limit = CountWidth'(9);
    endcase
  endfunction

  function automatic logic [CountWidth-1:0] distance(input logic [CountWidth-1:0] count);
    if (count >= Target) begin
      distance = count - Target;
    end else begin
      distance = Target - count;
    end
  endfunction

  state_e                state_q, state_d;
  logic [11:0]           timer_q, timer_d;
  logic [2:0]            step_q, step_d;
  logic [5:0]            band_q, band_d;
  logic [2:0]            m_q, m_d;
  logic [CountWidth-1:0] kept_q, kept_d;
  logic                  calibrated_q, calibrated_d;
  logic                  neighbour_q, neighbour_d;
  logic                  cal_done_q, cal_done_d;
  logic                  cal_fail_q, cal_fail_d;
  logic                  hold_clear_q, hold_clear_d;
  logic                  match_q, match_d;
  logic                  lock_lost_q, lock_lost_d;
  logic                  pump_en_q, vctrl_hold_q, lock_q, hold_q;
  logic [1:0]            lor_mode_q, lor_mode_d;
  logic                  lor_clear_q, lock_arm_q;
  logic                  bad_prev_q;
  logic                  bad_event;
  logic                  slip_on_q, slip_on_d;
  logic signed [SumWidth-1:0] slip_q, slip_d;
  logic [2:0]            held_q, held_d;
  logic                  slip_add;
  logic signed [SumWidth-1:0] slip_next;
  logic                  slip_over;

  logic [CountWidth-1:0] fb_count;
  logic                  win_start, win_stop, win_end;
  logic                  win_run_q;
  logic [7:0]            win_count_q;
  logic [CountWidth-1:0] win_base_q;
  logic [CountWidth-1:0] count_q;
  logic [DecideDelay-1:0] done_q;
  logic                  done;
  logic [2:0]            bit_index;
  logic [11:0]           window_start;

  // feedback count from gray
  always_comb begin
    fb_count[CountWidth-1] = fb_gray_i[CountWidth-1];
    for (int i = CountWidth - 2; i >= 0; i--) begin
      fb_count[i] = fb_count[i+1] ^ fb_gray_i[i];
    end
  end

  // counting window
  // a result is used DecideDelay cycles after its window closes, so that a loss of reference
  // that stalled the window reaches this domain first and discards it
  assign win_end = win_run_q && win_count_q == 8'(Window - 1);
  assign done    = done_q[DecideDelay-1];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_run_q   <= 1'b0;
      win_count_q <= '0;
      win_base_q  <= '0;
      count_q     <= '0;
      done_q      <= '0;
    end else if (win_start) begin
      win_run_q   <= 1'b1;
      win_count_q <= '0;
      win_base_q  <= fb_count;
      done_q      <= '0;
    end else if (win_stop) begin
      win_run_q <= 1'b0;
      done_q    <= '0;
    end else begin
      done_q <= {done_q[DecideDelay-2:0], win_end};
      if (win_run_q) begin
        win_count_q <= win_count_q + 1'b1;
      end
      if (win_end) begin
        count_q    <= fb_count - win_base_q;
        win_base_q <= fb_count;
        win_run_q  <= state_q == StAcquire || state_q == StLocked || state_q == StTrack;
      end
    end
  end

  assign bad_event = bad_toggle_i != bad_prev_q;

  // slip sum with the window that has just been decided, from the window of the loss of lock on
  assign slip_add  = done && (state_q == StTrack ||
                              (state_q == StLocked && (slip_on_q || distance(count_q) >= CountWidth'(2))));
  assign slip_next = (slip_on_q ? slip_q : '0) +
                     SumWidth'($signed({1'b0, count_q})) - SumWidth'($signed({1'b0, Target}));
  assign slip_over = slip_next >= SumWidth'(SlipLimit) || slip_next <= -SumWidth'(SlipLimit);
  assign bit_index = 3'd5 - step_q;

  // band and divider code change only MApply cycles into a new sequence, once the strobe domain
  // has taken the new loss-of-reference setting, so step 0 waits that much longer
  assign window_start = step_q == 3'd0 ? 12'(MApply + StepWait - 1) : 12'(StepWait - 1);

  // sequencer
  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q == 12'hfff ? timer_q : timer_q + 1'b1;
    step_d       = step_q;
    band_d       = band_q;
    m_d          = m_q;
    kept_d       = kept_q;
    calibrated_d = calibrated_q;
    neighbour_d  = neighbour_q;
    cal_done_d   = cal_done_q;
    cal_fail_d   = cal_fail_q;
    hold_clear_d = hold_clear_q;
    match_d      = match_q;
    lock_lost_d  = 1'b0;
    slip_on_d    = slip_on_q;
    slip_d       = slip_q;
    held_d       = held_q;
    win_start    = 1'b0;
    win_stop     = 1'b0;

    unique case (state_q)
      StReset: begin
        if (timer_q == 12'(MApply - 1)) begin
          band_d = BandMid;
        end
        if (enable_i) begin
          state_d = StSettle;
          timer_d = '0;
        end
      end

      StSettle: begin
        if (timer_q == 12'(SettleCycles - 1)) begin
          timer_d = '0;
          if (band_force_i) begin
            state_d      = StAcquire;
            band_d       = band_forced_i;
            calibrated_d = 1'b1;
            cal_done_d   = 1'b1;
            match_d      = 1'b0;
            win_start    = 1'b1;
          end else begin
            state_d = StSearch;
            step_d  = '0;
          end
        end
      end

      StSearch: begin
        if (step_q == 3'd0 && timer_q == 12'(MApply - 1)) begin
          band_d = BandMid;
        end
        if (timer_q == window_start) begin
          if (band_force_i && step_q == 3'd0) begin
            state_d      = StAcquire;
            timer_d      = '0;
            band_d       = band_forced_i;
            calibrated_d = 1'b1;
            cal_done_d   = 1'b1;
            match_d      = 1'b0;
          end
          win_start = 1'b1;
        end else if (done) begin
          timer_d = '0;
          if (step_q <= 3'd5) begin
            // successive approximation, keep the bit while the band is too slow
            if (count_q >= Target) begin
              band_d[bit_index] = 1'b0;
            end
            if (step_q != 3'd5) begin
              band_d[bit_index-1'b1] = 1'b1;
            end
            step_d = step_q + 1'b1;
          end else if (step_q == 3'd6) begin
            kept_d = count_q;
            if (band_q == BandTop) begin
              state_d = StCheck;
            end else begin
              band_d = band_q + 1'b1;
              step_d = 3'd7;
            end
          end else begin
            // nearer of B and B+1
            if (distance(count_q) < distance(kept_q)) begin
              kept_d = count_q;
            end else begin
              band_d = band_q - 1'b1;
            end
            state_d = StCheck;
          end
        end
      end

      StCheck: begin
        timer_d = '0;
        if (distance(kept_q) <= check_limit(m_q)) begin
          state_d      = StAcquire;
          calibrated_d = 1'b1;
          cal_done_d   = 1'b1;
          match_d      = 1'b0;
          win_start    = 1'b1;
        end else begin
          state_d    = StFail;
          cal_fail_d = 1'b1;
        end
      end

      StAcquire: begin
        if (done) begin
          match_d = distance(count_q) <= CountWidth'(1);
        end
        if (good_run_i && match_q) begin
          state_d = StLocked;
        end else if (timer_q == 12'(AcquireCycles - 1)) begin
          if (!neighbour_q) begin
            // one try on the neighbour towards the last count
            neighbour_d = 1'b1;
            timer_d     = '0;
            match_d     = 1'b0;
            win_start   = 1'b1;
            if (count_q < Target && band_q != BandTop) begin
              band_d = band_q + 1'b1;
            end else if (count_q > Target && band_q != 6'd0) begin
              band_d = band_q - 1'b1;
            end
          end else begin
            state_d    = StFail;
            cal_done_d = 1'b0;
            cal_fail_d = 1'b1;
            win_stop   = 1'b1;
          end
        end
      end

      // a loss of lock keeps the band and the pump; the slip sum started here is carried through
      // a return to LOCKED until LOCKED has held for SlipWindows windows
      StLocked: begin
        if (slip_add) begin
          slip_on_d = 1'b1;
          slip_d    = slip_next;
          held_d    = held_q + 1'b1;
        end
        if (bad_event || (done && distance(count_q) >= CountWidth'(2))) begin
          state_d     = StTrack;
          match_d     = 1'b0;
          lock_lost_d = 1'b1;
          slip_on_d   = 1'b1;
          held_d      = '0;
        end else if (done && slip_on_q && held_q == 3'(SlipWindows - 1)) begin
          slip_on_d = 1'b0;
          slip_d    = '0;
          held_d    = '0;
        end
      end

      StTrack: begin
        if (done) begin
          match_d = distance(count_q) <= CountWidth'(1);
          slip_d  = slip_next;
        end
        if (bad_event) begin
          match_d = 1'b0;
        end
        if (good_run_i && match_q) begin
          state_d = StLocked;
          held_d  = '0;
        end
      end

      StHold: begin
        if (hold_clear_q) begin
          if (!ref_lost_i) begin
            hold_clear_d = 1'b0;
            timer_d      = '0;
          end
        end else if (ref_lost_i) begin
          hold_clear_d = 1'b1;
        end else if (timer_q == 12'(HoldEdges - 1)) begin
          timer_d = '0;
          if (calibrated_q) begin
            state_d   = StAcquire;
            match_d   = 1'b0;
            win_start = 1'b1;
          end else begin
            state_d = StSettle;
          end
        end
      end

      StFail: begin
        timer_d = timer_q;
      end

      default: begin
        state_d = StReset;
      end
    endcase

    // a band the fine range can no longer hold restarts calibration
    if (slip_add && slip_over) begin
      state_d      = StSettle;
      timer_d      = '0;
      calibrated_d = 1'b0;
      neighbour_d  = 1'b0;
      cal_done_d   = 1'b0;
      win_stop     = 1'b1;
    end

    // loss of reference discards whatever was in progress
    if (ref_lost_i && (state_q == StSettle || state_q == StSearch || state_q == StCheck ||
                       state_q == StAcquire || state_q == StLocked || state_q == StTrack)) begin
      state_d      = StHold;
      timer_d      = '0;
      band_d       = band_q;
      hold_clear_d = 1'b1;
      lock_lost_d  = state_q == StLocked;
      win_start    = 1'b0;
      win_stop     = 1'b1;
    end

    // a new division ratio starts the search over, after the park
    if (n_write_i && state_q != StReset && state_q != StSettle) begin
      state_d      = StSettle;
      timer_d      = '0;
      band_d       = band_q;
      calibrated_d = 1'b0;
      neighbour_d  = 1'b0;
      cal_done_d   = 1'b0;
      cal_fail_d   = 1'b0;
      lock_lost_d  = 1'b0;
      win_start    = 1'b0;
      win_stop     = 1'b1;
    end

    if (restart_i && state_q != StReset) begin
      state_d      = StSettle;
      timer_d      = '0;
      band_d       = band_q;
      calibrated_d = 1'b0;
      neighbour_d  = 1'b0;
      cal_done_d   = 1'b0;
      cal_fail_d   = 1'b0;
      lock_lost_d  = 1'b0;
      win_start    = 1'b0;
      win_stop     = 1'b1;
    end

    if (!enable_i) begin
      state_d      = StReset;
      timer_d      = state_q == StReset ? timer_d : '0;
      band_d       = state_q == StReset ? band_d : band_q;
      calibrated_d = 1'b0;
      neighbour_d  = 1'b0;
      cal_done_d   = 1'b0;
      cal_fail_d   = 1'b0;
      lock_lost_d  = 1'b0;
      win_start    = 1'b0;
      win_stop     = 1'b1;
    end

    // the divider code moves only once the loss-of-reference detector has left its locked setting
    if (state_q == StCheck || state_q == StFail ||
        ((state_q == StReset || state_q == StSettle || state_q == StSearch) &&
         timer_q >= 12'(MApply))) begin
      m_d = n_code_i;
    end

    // the sum lives only while the band is kept in lock or in TRACK
    if (state_d != StLocked && state_d != StTrack) begin
      slip_on_d = 1'b0;
      slip_d    = '0;
      held_d    = '0;
    end

    unique case (state_d)
      StSettle, StSearch, StCheck: lor_mode_d = LorSearch;
      StAcquire:                   lor_mode_d = LorAcquire;
      StLocked, StTrack:           lor_mode_d = LorLocked;
      StHold:                      lor_mode_d = calibrated_d ? LorAcquire : LorSearch;
      default:                     lor_mode_d = LorOff;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StReset;
      timer_q      <= '0;
      step_q       <= '0;
      band_q       <= BandMid;
      m_q          <= 3'b100;
      kept_q       <= '0;
      calibrated_q <= 1'b0;
      neighbour_q  <= 1'b0;
      cal_done_q   <= 1'b0;
      cal_fail_q   <= 1'b0;
      hold_clear_q <= 1'b0;
      match_q      <= 1'b0;
      lock_lost_q  <= 1'b0;
      slip_on_q    <= 1'b0;
      slip_q       <= '0;
      held_q       <= '0;
      bad_prev_q   <= 1'b0;
      pump_en_q    <= 1'b0;
      vctrl_hold_q <= 1'b1;
      lock_q       <= 1'b0;
      hold_q       <= 1'b0;
      lor_mode_q   <= LorOff;
      lor_clear_q  <= 1'b1;
      lock_arm_q   <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      step_q       <= step_d;
      band_q       <= band_d;
      m_q          <= m_d;
      kept_q       <= kept_d;
      calibrated_q <= calibrated_d;
      neighbour_q  <= neighbour_d;
      cal_done_q   <= cal_done_d;
      cal_fail_q   <= cal_fail_d;
      hold_clear_q <= hold_clear_d;
      match_q      <= match_d;
      lock_lost_q  <= lock_lost_d;
      slip_on_q    <= slip_on_d;
      slip_q       <= slip_d;
      held_q       <= held_d;
      bad_prev_q   <= bad_toggle_i;

      // outputs from the next state, so none of them glitches
      pump_en_q    <= state_d == StAcquire || state_d == StLocked || state_d == StTrack;
      vctrl_hold_q <= !(state_d == StAcquire || state_d == StLocked || state_d == StTrack ||
                        (state_d == StHold && calibrated_d));
      lock_q       <= state_d == StLocked;
      hold_q       <= state_d == StHold;
      lor_mode_q   <= lor_mode_d;
      lor_clear_q  <= state_d == StReset || state_d == StFail ||
                      (state_d == StHold && hold_clear_d);
      lock_arm_q   <= state_d == StLocked || state_d == StTrack ||
                      (state_d == StAcquire && timer_d >= 12'(ArmDelay));
    end
  end

  assign band_o       = band_q;
  assign m_o          = m_q;
  assign pump_en_o    = pump_en_q;
  assign vctrl_hold_o = vctrl_hold_q;
  assign lock_o       = lock_q;
  assign cal_done_o   = cal_done_q;
  assign cal_fail_o   = cal_fail_q;
  assign hold_o       = hold_q;
  assign lock_lost_o  = lock_lost_q;
  assign lor_mode_o   = lor_mode_q;
  assign lor_clear_o  = lor_clear_q;
  assign lock_arm_o   = lock_arm_q;

endmodule
