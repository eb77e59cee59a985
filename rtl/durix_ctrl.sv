`timescale 1ns/1ps
// Durix PLL controller

module durix_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        write,
  output logic [7:0]  rdata,
  input  logic        fb,
  input  logic        late,
  output logic [2:0]  p,
  output logic [2:0]  s,
  output logic [14:0] bandt,
  output logic [4:0]  icp,
  output logic        pump_en,
  output logic        hold,
  output logic        ph_en,
  output logic        div_rst,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  // Register map
  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, BAND = 4'd2, PUMP = 4'd3, STATUS = 4'd4, COUNT = 4'd5;
  localparam logic [1:0] MODE_OFF = 2'd0, MODE_SEARCH = 2'd1, MODE_MANUAL = 2'd2, MODE_STANDBY = 2'd3;

  // Sequencer states, as read in STATUS
  typedef enum logic [2:0] {
    OFF = 3'd0, BIAS = 3'd1, SEARCH = 3'd2, ALIGN = 3'd3,
    ACQUIRE = 3'd4, LOCKED = 3'd5, STANDBY = 3'd6, FAILED = 3'd7
  } state_t;

  // Timing in reference cycles
  localparam int BIAS_CYCLES = 64;
  localparam int SETTLE_CYCLES = 4;
  localparam int WINDOW_CYCLES = 32;
  localparam int STEP_CYCLES = 1 + SETTLE_CYCLES + WINDOW_CYCLES;
  localparam int ALIGN_CYCLES = 2;
  localparam int ACQUIRE_WINDOWS = 8;
  localparam logic [7:0] TARGET = 8'd32;

  // End-band limit
  // One count over 32 reference cycles is N x 250 MHz / 32, so a miss of m counts is m x N / 128 GHz.
  // An end band reaches about half its span (0.8 GHz) beyond its centre, 0.4 GHz or 51.2 / N counts:
  // 4.3 counts at N = 12 and 2.8 at N = 18. A band inside the range is picked within half a band step
  // (0.32 GHz) of the target, well inside that reach, so only an end band can fail. It fails when
  // m x N exceeds 51.
  localparam int REACH = 51;

  // Written registers
  logic [1:0] mode;
  logic       manual;
  logic [4:0] divide;
  logic [3:0] band_written;
  logic [4:0] pump_written;
  logic       err_flag, lol_flag, cal_done, cal_fail_flag;
  logic [7:0] count_last;

  // Sequencer registers
  state_t     state;
  logic [6:0] timer;
  logic [2:0] step;
  logic [3:0] band_search, band_found, band_last;
  logic [7:0] count_low, count_high, window_count;
  logic [4:0] window_timer;
  logic [3:0] acquire_windows;
  logic       late_seen, good_window, failed_once, lol_once, stale, repeat_band;
  logic [1:0] searches;
  logic       engage, engage_late;

  logic [2:0] edges;

  fb_counter counter (.clk(clk), .rst_n(rst_n), .fb(fb), .edges(edges));

  // Bus decode
  logic mode_write, recal, divide_write, divide_valid, clear_lol;
  logic [1:0] mode_written;
  assign mode_write = write && addr == CTRL;
  assign recal = mode_write && wdata[2];
  assign divide_write = write && addr == DIV;
  assign divide_valid = wdata >= 8'd12 && wdata <= 8'd18;
  assign mode_written = wdata[1:0];
  assign clear_lol = wdata[1];

  // Helpers
  function automatic logic [7:0] distance(input logic [7:0] count);
    distance = count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] code);
    thermometer = 15'((32'd1 << code) - 1);
  endfunction

  // Next state
  state_t     state_next;
  logic [6:0] timer_next;
  logic [2:0] step_next;
  logic [3:0] band_search_next, band_found_next, band_last_next;
  logic [7:0] count_low_next, count_high_next, window_count_next, count_last_next;
  logic [4:0] window_timer_next;
  logic [3:0] acquire_windows_next;
  logic       late_seen_next, good_window_next, failed_once_next, lol_once_next, stale_next, repeat_band_next;
  logic [1:0] searches_next;
  logic       lol_next, cal_done_next, cal_fail_next;
  logic [1:0] mode_next;
  logic       manual_next;

  logic [7:0] total, chosen_count;
  logic [3:0] trial, chosen;
  logic [12:0] miss;
  logic       window_end, give_up, start_search, start_align, start_acquire, stale_now;

  always_comb begin
    state_next = state;
    timer_next = timer + 7'd1;
    step_next = step;
    band_search_next = band_search;
    band_found_next = band_found;
    band_last_next = band_last;
    count_low_next = count_low;
    count_high_next = count_high;
    window_count_next = window_count;
    window_timer_next = window_timer;
    count_last_next = count_last;
    acquire_windows_next = acquire_windows;
    late_seen_next = late_seen;
    good_window_next = good_window;
    failed_once_next = failed_once;
    lol_once_next = lol_once;
    stale_next = stale;
    repeat_band_next = repeat_band;
    searches_next = searches;
    lol_next = lol_flag;
    cal_done_next = cal_done;
    cal_fail_next = cal_fail_flag;
    mode_next = mode;
    manual_next = manual;
    start_search = 1'b0;
    start_align = 1'b0;
    start_acquire = 1'b0;
    give_up = 1'b0;
    chosen = band_search;
    chosen_count = count_low;
    miss = '0;
    window_end = 1'b0;

    // Window count including this cycle
    total = window_count + 8'(edges);
    if (window_count > 8'd247) total = 8'd255;
    trial = step < 3'd4 ? band_search | 4'(4'd8 >> step) : step == 3'd4 ? band_search : band_search + 4'd1;

    // Sequencer
    case (state)
      OFF: ;

      BIAS:
        if (timer == 7'(BIAS_CYCLES - 1)) begin
          if (manual) start_align = 1'b1;
          else start_search = 1'b1;
        end

      SEARCH: begin
        if (timer > 7'(SETTLE_CYCLES)) window_count_next = total;
        if (timer == 7'(STEP_CYCLES - 1)) begin
          timer_next = '0;
          window_count_next = '0;
          step_next = step + 3'd1;
          count_last_next = total;
          if (step < 3'd4) begin
            if (total <= TARGET) band_search_next = trial;
          end else if (step == 3'd4) begin
            count_low_next = total;
            if (band_search == 4'd15) step_next = 3'd6;
          end else begin
            count_high_next = total;
          end
        end

        // Pick the nearer of the two counted bands
        if (step == 3'd6) begin
          if (band_search != 4'd15 && distance(count_high) < distance(count_low)) begin
            chosen = band_search + 4'd1;
            chosen_count = count_high;
          end
          if (chosen == 4'd15 && chosen_count < TARGET) miss = 13'(TARGET - chosen_count) * 13'(divide);
          if (chosen == 4'd0 && chosen_count > TARGET) miss = 13'(chosen_count - TARGET) * 13'(divide);
          count_last_next = chosen_count;
          band_found_next = chosen;
          if (miss > 13'(REACH)) begin
            state_next = FAILED;
            cal_fail_next = 1'b1;
          end else begin
            stale_next = 1'b0;
            cal_done_next = 1'b1;
            repeat_band_next = searches != 2'd0 && chosen == band_last;
            if (searches != 2'd3) searches_next = searches + 2'd1;
            band_last_next = chosen;
            failed_once_next = 1'b0;
            lol_once_next = 1'b0;
            start_align = 1'b1;
          end
        end
      end

      ALIGN:
        if (timer == 7'(ALIGN_CYCLES - 1)) start_acquire = 1'b1;

      ACQUIRE, LOCKED: begin
        window_end = window_timer == 5'(WINDOW_CYCLES - 1);
        window_count_next = total;
        window_timer_next = window_timer + 5'd1;
        late_seen_next = late_seen | late;
        if (window_end) begin
          window_count_next = '0;
          late_seen_next = 1'b0;
          count_last_next = total;
          if (state == ACQUIRE) begin
            acquire_windows_next = acquire_windows + 4'd1;
            good_window_next = total == TARGET && !(late_seen | late);
            if (good_window && good_window_next) begin
              state_next = LOCKED;
              searches_next = '0;
              repeat_band_next = 1'b0;
              failed_once_next = 1'b0;
            end else if (acquire_windows != '0 && 13'(distance(total)) * 13'(divide) > 13'(2 * REACH)) begin
              // A count that the band's whole span can't explain, as a stopped FB gives, ends the band
              // at once. The first window is left out because it starts before the divider runs.
              if (manual) start_acquire = 1'b1;
              else give_up = 1'b1;
            end else if (acquire_windows == 4'(ACQUIRE_WINDOWS - 1)) begin
              if (failed_once && !manual) give_up = 1'b1;
              else begin
                failed_once_next = 1'b1;
                start_acquire = 1'b1;
              end
            end
          end else if (distance(total) > 8'd1) begin
            lol_next = 1'b1;
            if (manual) start_acquire = 1'b1;
            else give_up = 1'b1;
          end else if (total != TARGET || late_seen || late) begin
            lol_next = 1'b1;
            if (lol_once && !manual) give_up = 1'b1;
            else begin
              lol_once_next = 1'b1;
              start_acquire = 1'b1;
            end
          end
        end
      end

      STANDBY, FAILED: ;
      default: state_next = OFF;
    endcase

    // Give up on the band
    if (give_up) begin
      if (repeat_band) begin
        state_next = FAILED;
        cal_fail_next = 1'b1;
      end else start_search = 1'b1;
    end

    // Bus commands
    // A recal marks the band stale, so that a wake from standby searches again.
    stale_now = stale | recal;
    if (recal) stale_next = 1'b1;
    if (mode_write) begin
      mode_next = mode_written;
      if (mode_written == MODE_SEARCH) manual_next = 1'b0;
      if (mode_written == MODE_MANUAL) manual_next = 1'b1;
      case (mode_written)
        MODE_OFF: begin
          state_next = OFF;
          stale_next = 1'b1;
          start_search = 1'b0;
          start_align = 1'b0;
          start_acquire = 1'b0;
        end
        MODE_STANDBY: if (state != STANDBY) begin
          state_next = STANDBY;
          if (state == OFF || state == BIAS || state == SEARCH || state == FAILED || give_up) stale_next = 1'b1;
          start_search = 1'b0;
          start_align = 1'b0;
          start_acquire = 1'b0;
        end
        default:
          // A write that changes nothing leaves the sequencer's own step of this cycle alone
          if (state == OFF || (state == STANDBY && mode_written == MODE_SEARCH && (stale_now || manual))) begin
            state_next = BIAS;
            timer_next = '0;
            searches_next = '0;
            start_search = 1'b0;
            start_align = 1'b0;
            start_acquire = 1'b0;
          end else if (state == STANDBY || (state != BIAS && mode_written == MODE_MANUAL && !manual)) begin
            start_search = 1'b0;
            start_align = 1'b1;
            start_acquire = 1'b0;
          end else if (state != BIAS && mode_written == MODE_SEARCH && (manual || recal)) begin
            searches_next = '0;
            start_search = 1'b1;
            start_align = 1'b0;
            start_acquire = 1'b0;
          end
      endcase
    end

    // Writing N re-runs the search, or marks the band stale while the divider is held
    if (divide_write && divide_valid) begin
      stale_next = 1'b1;
      if (state != OFF && state != BIAS && state != STANDBY) begin
        searches_next = '0;
        start_search = !manual;
        start_align = manual;
        start_acquire = 1'b0;
      end
    end

    // Start the band search
    if (start_search) begin
      state_next = SEARCH;
      timer_next = '0;
      step_next = '0;
      band_search_next = '0;
      window_count_next = '0;
      cal_done_next = 1'b0;
      cal_fail_next = 1'b0;
    end

    // Resynchronise the divider
    if (start_align) begin
      state_next = ALIGN;
      timer_next = '0;
      cal_fail_next = 1'b0;
    end

    // Start counting windows in lock
    if (start_acquire) begin
      state_next = ACQUIRE;
      window_timer_next = '0;
      window_count_next = '0;
      late_seen_next = 1'b0;
      good_window_next = 1'b0;
      acquire_windows_next = '0;
    end

    // Clear on write
    if (write && addr == STATUS) begin
      if (clear_lol && !(lol_next && !lol_flag)) lol_next = 1'b0;
    end
  end

  // Outputs of the next state
  logic       hold_next, div_rst_next, engage_next, ph_en_next;
  logic [3:0] band_next;
  logic [4:0] icp_next;
  logic [4:0] divide_next;

  assign divide_next = divide_write && divide_valid ? wdata[4:0] : divide;

  always_comb begin
    hold_next = 1'b1;
    div_rst_next = 1'b1;
    engage_next = 1'b0;
    ph_en_next = 1'b1;
    band_next = manual_next ? band_written : band_found_next;
    icp_next = manual_next ? pump_written : divide_next;

    case (state_next)
      OFF: ph_en_next = 1'b0;
      SEARCH: begin
        div_rst_next = timer_next == '0;
        band_next = step_next < 3'd4 ? band_search_next | 4'(4'd8 >> step_next)
                  : step_next == 3'd5 ? band_search_next + 4'd1 : band_search_next;
      end
      ALIGN: hold_next = hold;
      ACQUIRE, LOCKED: begin
        hold_next = 1'b0;
        div_rst_next = 1'b0;
        engage_next = 1'b1;
      end
      STANDBY: begin
        hold_next = hold;
        ph_en_next = 1'b0;
      end
      default: ;
    endcase
  end

  // Registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= MODE_SEARCH;
      manual <= 1'b0;
      divide <= 5'd16;
      band_written <= 4'd8;
      pump_written <= 5'd16;
      err_flag <= 1'b0;
      lol_flag <= 1'b0;
      cal_done <= 1'b0;
      cal_fail_flag <= 1'b0;
      count_last <= '0;
      state <= BIAS;
      timer <= '0;
      step <= '0;
      band_search <= '0;
      band_found <= '0;
      band_last <= '0;
      count_low <= '0;
      count_high <= '0;
      window_count <= '0;
      window_timer <= '0;
      acquire_windows <= '0;
      late_seen <= 1'b0;
      good_window <= 1'b0;
      failed_once <= 1'b0;
      lol_once <= 1'b0;
      stale <= 1'b1;
      repeat_band <= 1'b0;
      searches <= '0;
      hold <= 1'b1;
      div_rst <= 1'b1;
      engage <= 1'b0;
      ph_en <= 1'b1;
      bandt <= '0;
      icp <= 5'd16;
      p <= 3'd4;
      s <= 3'd0;
    end else begin
      mode <= mode_next;
      manual <= manual_next;
      divide <= divide_next;
      if (write && addr == BAND) band_written <= wdata[3:0];
      if (write && addr == PUMP) pump_written <= wdata[4:0];
      if (divide_write && !divide_valid) err_flag <= 1'b1;
      else if (write && addr == STATUS && wdata[4]) err_flag <= 1'b0;
      lol_flag <= lol_next;
      cal_done <= cal_done_next;
      cal_fail_flag <= cal_fail_next;
      count_last <= count_last_next;
      state <= state_next;
      timer <= timer_next;
      step <= step_next;
      band_search <= band_search_next;
      band_found <= band_found_next;
      band_last <= band_last_next;
      count_low <= count_low_next;
      count_high <= count_high_next;
      window_count <= window_count_next;
      window_timer <= window_timer_next;
      acquire_windows <= acquire_windows_next;
      late_seen <= late_seen_next;
      good_window <= good_window_next;
      failed_once <= failed_once_next;
      lol_once <= lol_once_next;
      stale <= stale_next;
      repeat_band <= repeat_band_next;
      searches <= searches_next;
      hold <= hold_next;
      div_rst <= div_rst_next;
      engage <= engage_next;
      ph_en <= ph_en_next;
      bandt <= thermometer(band_next);
      icp <= icp_next;

      // Change P and S only while the divider is held
      if (div_rst_next) begin
        p <= 3'((divide_next + 5'd3) >> 2);
        s <= 3'(((divide_next + 5'd3) & 5'b11100) - divide_next);
      end
    end

  // Pump enable at the falling edge
  // PUMP_EN, which also releases the PFD, rises at the REF falling edge after DIV_RST is released, so
  // that the first FB edge after release has passed and the PFD sees both edges of the next pair.
  // It falls with the rising edge that withdraws engage.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) engage_late <= 1'b0;
    else engage_late <= engage;

  assign pump_en = engage & engage_late;

  // Status
  assign lock = state == LOCKED;
  assign lol = lol_flag;
  assign cal_fail = cal_fail_flag;

  // Read back
  logic [3:0] band_used;
  assign band_used = manual ? band_written : band_found;

  always_comb
    case (addr)
      CTRL:    rdata = {6'd0, mode};
      DIV:     rdata = {3'd0, divide};
      BAND:    rdata = {4'd0, state == SEARCH ? band_search : band_used};
      PUMP:    rdata = {3'd0, icp};
      STATUS:  rdata = {state, err_flag, cal_fail_flag, cal_done, lol_flag, lock};
      COUNT:   rdata = count_last;
      default: rdata = '0;
    endcase

endmodule
