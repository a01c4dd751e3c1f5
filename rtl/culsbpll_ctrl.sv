// culsbpll_ctrl brings the PLL from power-up to lock and holds its four registers.
// After enable it runs the bias with vctrl preset for 64 reference cycles, then searches the
// two band bits for the lowest band whose divided-clock count beats the target by the margin.
// It then hands vctrl to the charge pumps and declares lock once the fb-minus-ref edge count,
// accumulated over consecutive windows, stays within one count for eight windows in a row.
// fb is counted in its own clock domain and crosses into the ref domain as a Gray code.

module culsbpll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       sel,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       en,
    output logic       preset,
    output logic       pump_en,
    output logic [1:0] band,
    output logic [1:0] ratio,
    output logic       rstb,
    output logic       locked,
    output logic       cal_fail
);

  localparam int CountBits = 10;
  localparam int BiasCycles = 64;
  localparam int LockWindows = 8;
  localparam int AcquireWindows = 24;
  localparam logic [7:0] LockcfgReset = 8'h15;

  typedef enum logic [2:0] {
    OFF      = 3'd0,
    BIAS     = 3'd1,
    SEARCH   = 3'd2,
    ACQUIRE  = 3'd3,
    LOCKED   = 3'd4,
    CAL_FAIL = 3'd5
  } state_t;

  typedef enum logic [1:0] {
    STEP_MSB = 2'd0,
    STEP_LSB = 2'd1,
    STEP_TOP = 2'd2
  } step_t;

  // Reset synchroniser
  logic reset_meta_sync, reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta_sync} <= 2'b00;
    else        {reset_sync, reset_meta_sync} <= {reset_meta_sync, 1'b1};

  assign reset_n = reset_sync;

  // fb counter, fb domain
  // The counter leaves reset on a ref edge, asynchronously to fb. That is safe because reset
  // also holds rstb low, so the divider is stopped and fb is quiet when reset is released.
  logic [CountBits-1:0] fb_binary, fb_gray, fb_binary_next;

  assign fb_binary_next = fb_binary + 1'b1;

  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // Gray crossing into ref
  // fb_gray_meta_sync is the only endpoint of the fb-to-ref crossing. Every bit may settle late
  // there, and the Gray code keeps the sampled value within one count of the true one.
  logic [CountBits-1:0] fb_gray_meta_sync, fb_gray_sync, fb_count;

  function automatic logic [CountBits-1:0] gray_to_binary(input logic [CountBits-1:0] gray);
    logic [CountBits-1:0] binary;
    binary[CountBits-1] = gray[CountBits-1];
    for (int i = CountBits - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fb_gray_meta_sync <= '0;
      fb_gray_sync      <= '0;
      fb_count          <= '0;
    end else begin
      fb_gray_meta_sync <= fb_gray;
      fb_gray_sync      <= fb_gray_meta_sync;
      fb_count          <= gray_to_binary(fb_gray_sync);
    end

  // Registers
  logic       ctrl_enable, ctrl_manual, ctrl_restart_on_loss;
  logic [1:0] ctrl_ratio, ctrl_band;
  logic       status_lost, status_ratio_error;
  logic [7:0] count_reg, lockcfg;

  logic write_ctrl, write_status, write_lockcfg, read;
  logic ratio_legal, enable_next, manual_next, setup_change, restart;
  logic [1:0] band_field_next;

  assign write_ctrl    = sel && wr && addr == 2'd0;
  assign write_status  = sel && wr && addr == 2'd1;
  assign write_lockcfg = sel && wr && addr == 2'd3;
  assign read          = sel && !wr;

  assign ratio_legal     = wdata[2:1] != 2'b11;
  assign enable_next     = write_ctrl ? wdata[0] : ctrl_enable;
  assign manual_next     = write_ctrl ? wdata[3] : ctrl_manual;
  assign band_field_next = write_ctrl ? wdata[5:4] : ctrl_band;

  assign setup_change = write_ctrl && ((ratio_legal && wdata[2:1] != ctrl_ratio)
                                       || wdata[3] != ctrl_manual || wdata[5:4] != ctrl_band);
  assign restart = setup_change && ctrl_enable && enable_next;

  // Lock configuration
  // The margin field is in 32nds of the window, rounded up, so its share of the count stays
  // the same whichever window length is selected (5 is 15.6 %).
  logic [7:0] window_length, margin_counts, target;
  logic [1:0] lock_limit;
  logic [2:0] loss_limit;

  assign window_length = 8'd16 << lockcfg[1:0];
  assign margin_counts = (({5'd0, lockcfg[4:2]} << lockcfg[1:0]) + 8'd1) >> 1;
  assign target        = window_length + margin_counts;
  assign lock_limit    = {1'b0, lockcfg[5]} + 2'd1;
  assign loss_limit    = {1'b0, lockcfg[7:6]} + 3'd2;

  // Sequencer state
  state_t state, state_next;
  step_t search_step;
  logic [5:0] bias_timer;
  logic [6:0] window_timer;
  logic counting;
  logic [CountBits-1:0] fb_mark;
  logic signed [11:0] lock_error;
  logic [2:0] good_windows;
  logic [4:0] acquire_windows;

  logic window_end;
  logic [CountBits-1:0] window_count;
  logic [7:0] count_field;
  logic accepted, decision;
  logic [1:0] search_result;
  logic signed [11:0] error_next, error_size;
  logic within_lock, beyond_loss;

  assign window_end   = {1'b0, window_timer} >= window_length - 8'd1;
  assign window_count = fb_count - fb_mark;
  assign count_field  = window_count > 10'd255 ? 8'd255 : window_count[7:0];  // STATUS.count saturates
  assign accepted     = window_count >= {2'b00, target};

  // SAR bit: a band that reaches the target sends the search to the lower half
  assign decision      = !accepted;
  assign search_result = {band[1], decision};

  assign error_next  = lock_error + $signed({2'b00, window_count}) - $signed({4'd0, window_length});
  assign error_size  = error_next < 0 ? -error_next : error_next;
  assign within_lock = error_size <= $signed({10'd0, lock_limit});
  assign beyond_loss = error_size >= $signed({9'd0, loss_limit});

  always_comb begin
    state_next = state;
    case (state)
      OFF:
        if (enable_next) state_next = BIAS;
      BIAS:
        if (bias_timer == 6'(BiasCycles - 1)) begin
          if (ctrl_manual) state_next = ACQUIRE;
          else             state_next = SEARCH;
        end
      SEARCH:
        if (window_end && counting) begin
          if (search_step == STEP_TOP) begin
            if (accepted) state_next = ACQUIRE;
            else          state_next = CAL_FAIL;
          end else if (search_step == STEP_LSB && search_result != 2'b11) state_next = ACQUIRE;
        end
      ACQUIRE:
        if (window_end) begin
          if (within_lock && good_windows == 3'(LockWindows - 1)) state_next = LOCKED;
          else if (acquire_windows == 5'(AcquireWindows - 1)) state_next = CAL_FAIL;
        end
      LOCKED:
        if (window_end && beyond_loss) begin
          if (ctrl_restart_on_loss) state_next = BIAS;
          else                      state_next = ACQUIRE;
        end
      CAL_FAIL: ;
      default:
        state_next = OFF;
    endcase

    if (restart) state_next = BIAS;
    if (!enable_next) state_next = OFF;
  end

  logic enter_bias, enter_acquire, rstb_next;

  assign enter_bias    = state_next == BIAS && (state != BIAS || restart);
  assign enter_acquire = state_next == ACQUIRE && state != ACQUIRE;
  assign rstb_next     = state_next == SEARCH || state_next == ACQUIRE || state_next == LOCKED;

  // Sequencer and counters
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state           <= OFF;
      search_step     <= STEP_MSB;
      bias_timer      <= '0;
      window_timer    <= '0;
      counting        <= 1'b0;
      fb_mark         <= '0;
      lock_error      <= '0;
      good_windows    <= '0;
      acquire_windows <= '0;
      count_reg       <= '0;
      band            <= 2'b00;
    end else begin
      state <= state_next;

      bias_timer <= enter_bias || state != BIAS ? 6'd0 : bias_timer + 6'd1;

      if (state_next == SEARCH && state != SEARCH) begin
        search_step  <= STEP_MSB;
        counting     <= 1'b0;
        window_timer <= '0;
      end else if (enter_acquire) begin
        window_timer    <= '0;
        fb_mark         <= fb_count;
        lock_error      <= '0;
        good_windows    <= '0;
        acquire_windows <= '0;
      end else if (window_end) begin
        window_timer <= '0;
        fb_mark      <= fb_count;
      end else begin
        window_timer <= window_timer + 7'd1;
      end

      // Band search
      if (state == SEARCH && state_next == SEARCH && window_end) begin
        counting <= !counting;
        if (counting) begin
          count_reg <= count_field;
          case (search_step)
            STEP_MSB: begin
              band        <= {decision, 1'b0};
              search_step <= STEP_LSB;
            end
            default: begin
              band        <= 2'b11;
              search_step <= STEP_TOP;
            end
          endcase
        end
      end else if (state == SEARCH && window_end && counting) begin
        count_reg <= count_field;
        if (search_step == STEP_LSB) band <= search_result;
      end

      // Lock detection
      if ((state == ACQUIRE || state == LOCKED) && window_end && !enter_acquire) begin
        count_reg <= count_field;
        if (state == LOCKED) begin
          lock_error <= error_next;
        end else begin
          acquire_windows <= acquire_windows + 5'd1;
          if (state_next == LOCKED || !within_lock) begin
            lock_error   <= '0;
            good_windows <= '0;
          end else begin
            lock_error   <= error_next;
            good_windows <= good_windows + 3'd1;
          end
        end
      end

      // Restart and stop win over the search
      if (enter_bias) band <= manual_next ? band_field_next : 2'b01;
      else if (state_next == OFF) band <= 2'b00;
    end

  // Outputs, registered from the next state
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      en       <= 1'b0;
      preset   <= 1'b0;
      pump_en  <= 1'b0;
      rstb     <= 1'b0;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
      ratio    <= 2'b00;
    end else begin
      en       <= state_next != OFF;
      preset   <= state_next == BIAS || state_next == SEARCH || state_next == CAL_FAIL;
      pump_en  <= state_next == ACQUIRE || state_next == LOCKED;
      rstb     <= rstb_next;
      locked   <= state_next == LOCKED;
      cal_fail <= state_next == CAL_FAIL;

      // The divider's select lines move only while its reset has been held for a whole cycle
      if (!rstb && !rstb_next) ratio <= ctrl_ratio;
    end

  // Register writes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ctrl_enable          <= 1'b0;
      ctrl_ratio           <= 2'b00;
      ctrl_manual          <= 1'b0;
      ctrl_band            <= 2'b00;
      ctrl_restart_on_loss <= 1'b0;
      status_ratio_error   <= 1'b0;
      status_lost          <= 1'b0;
      lockcfg              <= LockcfgReset;
    end else begin
      if (write_ctrl) begin
        ctrl_enable          <= wdata[0];
        ctrl_manual          <= wdata[3];
        ctrl_band            <= wdata[5:4];
        ctrl_restart_on_loss <= wdata[6];
        status_ratio_error   <= !ratio_legal;
        if (ratio_legal) ctrl_ratio <= wdata[2:1];
      end

      if (state == LOCKED && window_end && beyond_loss) status_lost <= 1'b1;
      else if (write_status && wdata[2]) status_lost <= 1'b0;

      if (write_lockcfg) lockcfg <= wdata;
    end

  // Register reads
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) rdata <= '0;
    else if (read)
      case (addr)
        2'd0: rdata <= {1'b0, ctrl_restart_on_loss, ctrl_band, ctrl_manual, ctrl_ratio, ctrl_enable};
        2'd1: rdata <= {2'b00, band, status_ratio_error, status_lost, cal_fail, locked};
        2'd2: rdata <= count_reg;
        default: rdata <= lockcfg;
      endcase

endmodule
