`timescale 1ns/1ps
// Closed-loop testbench of durix_ctrl

module durix_ctrl_tb;

  localparam real PERIOD = 4.0;
  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, BAND = 4'd2, PUMP = 4'd3, STATUS = 4'd4, COUNT = 4'd5;
  localparam logic [2:0] OFF = 3'd0, BIAS = 3'd1, SEARCH = 3'd2, ALIGN = 3'd3,
                         ACQUIRE = 3'd4, LOCKED = 3'd5, STANDBY = 3'd6, FAILED = 3'd7;

  // Reference, bus and loop
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [3:0]  addr = '0;
  logic [7:0]  wdata = '0;
  logic        write = 1'b0;
  logic [7:0]  rdata;
  logic        fb, late;
  logic [2:0]  p, s;
  logic [14:0] bandt;
  logic [4:0]  icp;
  logic        pump_en, hold, ph_en, div_rst, lock, lol, cal_fail;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  durix_ctrl dut (
    .clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .fb(fb), .late(late), .p(p), .s(s), .bandt(bandt), .icp(icp), .pump_en(pump_en), .hold(hold),
    .ph_en(ph_en), .div_rst(div_rst), .lock(lock), .lol(lol), .cal_fail(cal_fail)
  );

  pll_model model (
    .ref_clk(ref_clk), .p(p), .s(s), .bandt(bandt), .icp(icp), .pump_en(pump_en), .hold(hold),
    .ph_en(ph_en), .div_rst(div_rst), .fb(fb), .late(late)
  );

  // Case bookkeeping
  string case_name = "none";
  int    failures = 0, cases_passed = 0, case_failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      case_failures++;
      // Print the first ten of a case, and every one outside a case
      if (case_failures <= 10 || case_name == "none")
        $display("check %s fail: %s at %0.1f ns", case_name, message, $realtime);
    end
  endtask

  task automatic note(input string message);
    $display("note %s: %s", case_name, message);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("case %s start at %0.1f ns", name, $realtime);
  endtask

  task automatic end_case();
    if (case_failures == 0) begin
      cases_passed++;
      $display("case %s pass", case_name);
    end else $display("case %s fail: %0d checks", case_name, case_failures);
    case_name = "none";
  endtask

  // Register bus, driven between rising edges
  task automatic write_register(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    wdata = '0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    #0.5 value = rdata;
  endtask

  // Loop monitors
  int   lock_rises = 0, lol_rises = 0, searches = 0, fb_rises = 0, failed_rises = 0, wake_checks = 0;
  real  last_ref = 0.0, last_fb = 0.0, release_time = -1.0, first_fb = -1.0, phase_error = 1e9, wake_offset = 0.0;
  logic [2:0] state_before = OFF;
  logic lock_before = 1'b0, lol_before = 1'b0, fail_before = 1'b0;
  logic [4:0] divide_expected = 5'd16;

  always @(posedge ref_clk) last_ref = $realtime;

  always @(posedge fb) begin
    fb_rises++;
    last_fb = $realtime;
    phase_error = $realtime - last_ref;
    if (phase_error > PERIOD / 2) phase_error -= PERIOD;
    if (release_time >= 0.0 && first_fb < 0.0) first_fb = $realtime;
  end

  // Wake rule: DIV_RST falls at a rising edge, PUMP_EN rises at the next falling edge, after the first FB edge
  always @(negedge div_rst) if (rst_n) begin
    release_time = $realtime;
    first_fb = -1.0;
    check($realtime - last_ref < 0.001, "DIV_RST released away from a REF rising edge");
  end

  always @(posedge pump_en) if (rst_n) begin
    wake_checks++;
    wake_offset = first_fb - release_time;
    check(release_time >= 0.0 && $realtime - release_time > 1.999 && $realtime - release_time < 2.001,
          "PUMP_EN not at the falling edge after the DIV_RST release");
    check(ref_clk == 1'b0, "PUMP_EN rose while REF was high");
    if (!model.fb_stopped)
      check(first_fb > release_time && first_fb < $realtime, "no FB edge between the release and PUMP_EN");
  end

  always @(posedge div_rst) release_time = -1.0;

  // History of the last 64 reference cycles: LATE as the controller samples it, and FB edges
  localparam int HISTORY = 64, QUIET = 58;
  logic history_late [HISTORY];
  int   history_fb [HISTORY];
  int   history_index = 0, fb_seen = 0;

  always @(posedge ref_clk) begin
    history_late[history_index] = late;
    history_fb[history_index] = fb_rises - fb_seen;
    fb_seen = fb_rises;
    history_index = (history_index + 1) % HISTORY;
  end

  // LOCK only after two windows of exactly 32 FB edges with no LATE hit
  // The windows are placed within a few cycles of the controller's own, so only the 58 most recent
  // cycles are held to it.
  always @(posedge lock) if (rst_n) begin
    int edges;
    logic any_late;
    edges = 0;
    any_late = 1'b0;
    for (int back = 1; back <= QUIET; back++) begin
      edges += history_fb[(history_index - back + HISTORY) % HISTORY];
      any_late |= history_late[(history_index - back + HISTORY) % HISTORY] === 1'b1;
    end
    check(!any_late, "LOCK rose after a LATE hit in its windows");
    check(edges >= QUIET - 1 && edges <= QUIET + 1, $sformatf("LOCK rose with %0d FB edges in %0d cycles", edges, QUIET));
  end

  // Invariants, checked after each rising edge
  always @(posedge ref_clk) if (rst_n) begin
    #1;
    check((^{p, s, bandt, icp, pump_en, hold, ph_en, div_rst, lock, lol, cal_fail}) !== 1'bx, "an output is unknown");
    check((bandt & (bandt + 15'd1)) == 15'd0, "BANDT is not a thermometer code");
    check(!(pump_en && (hold || div_rst)), "PUMP_EN with HOLD or DIV_RST");
    check(!pump_en || (4 * p - s == divide_expected && s <= p), "P and S do not give N");
    if (pump_en && !dut.manual) check(icp == divide_expected, "ICP is not N in mode 1");
    check(ph_en == !(dut.state == OFF || dut.state == STANDBY), "PH_EN wrong for the state");
    if (dut.state == STANDBY) check(!pump_en && div_rst, "standby without the pump off and the divider held");
    check(lock == (dut.state == LOCKED), "LOCK does not mirror the state");
    if (dut.state == SEARCH && state_before != SEARCH) searches++;
    if (lock && !lock_before) lock_rises++;
    if (lol && !lol_before) lol_rises++;
    if (cal_fail && !fail_before) failed_rises++;
    state_before = dut.state;
    lock_before = lock;
    lol_before = lol;
    fail_before = cal_fail;
  end

  // Power up the loop and reset the controller
  task automatic power_up();
    rst_n = 1'b0;
    model.power_up();
    divide_expected = 5'd16;
    searches = 0;
    lock_rises = 0;
    lol_rises = 0;
    failed_rises = 0;
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // Wait for a condition, by reference cycles
  task automatic wait_lock(input int limit_ns, output real waited);
    real start;
    start = $realtime;
    while (!lock && $realtime - start < limit_ns) @(posedge ref_clk);
    waited = $realtime - start;
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit_ns);
    real start;
    start = $realtime;
    while (dut.state != wanted && $realtime - start < limit_ns) @(posedge ref_clk);
  endtask

  task automatic set_divide(input int n);
    write_register(DIV, 8'(n));
    divide_expected = 5'(n);
  endtask

  // Checks of a settled lock
  task automatic check_locked(input int n, input int hold_ns);
    real target;
    int rises, lol_count;
    logic [7:0] value;
    target = 0.25 * n;
    rises = lock_rises;
    lol_count = lol_rises;
    #(hold_ns);
    check(lock, "LOCK not held");
    check(lock_rises == rises && lol_rises == lol_count, "LOCK or LOL changed while holding");
    check(!cal_fail && !hold && pump_en && ph_en && !div_rst, "outputs not those of lock");
    check(4 * p - s == n && icp == (dut.manual ? dut.pump_written : n), "P, S or ICP wrong");
    check(model.frequency > 0.998 * target && model.frequency < 1.002 * target,
          $sformatf("oscillator at %0.4f GHz against %0.4f", model.frequency, target));
    check(phase_error > -0.02 && phase_error < 0.02, $sformatf("phase error %0.1f ps", 1e3 * phase_error));
    read_register(COUNT, value);
    check(value == 8'd32, $sformatf("COUNT reads %0d", value));
    note($sformatf("band %0d, VTUNE %0.3f V, %0.4f GHz, phase error %0.1f ps",
                   dut.band_found, model.vtune, model.frequency, 1e3 * phase_error));
  endtask

  // Band nearest the target at VMID, or within one count of it
  task automatic check_band(input int n);
    real target, count_ghz, best, chosen;
    target = 0.25 * n;
    count_ghz = target / 32.0;
    best = 1e9;
    for (int band = 0; band < 16; band++)
      if ((model.f_mid[band] - target) ** 2 < best ** 2) best = model.f_mid[band] - target;
    chosen = model.f_mid[dut.band_found] - target;
    check((chosen < 0.0 ? -chosen : chosen) - (best < 0.0 ? -best : best) < count_ghz,
          $sformatf("band %0d is %0.3f GHz from the target, the nearest %0.3f", dut.band_found, chosen, best));
  endtask

  // Cold start at N
  task automatic cold_start(input int n);
    real waited, target;
    begin_case($sformatf("cold_start_n%0d", n));
    power_up();
    if (n != 16) set_divide(n);
    wait_lock(3000, waited);
    check(lock, "no LOCK within 3 us of reset");
    note($sformatf("LOCK %0.0f ns after reset", waited));
    check_band(n);
    check(dut.cal_done && searches == 1, "band search not done exactly once");
    check_locked(n, 1000);
    end_case();
  endtask

  // Lock at N from reset, for the cases that start in lock
  task automatic start_locked(input int n);
    real waited;
    power_up();
    if (n != 16) set_divide(n);
    wait_lock(3000, waited);
    check(lock, "no LOCK within 3 us of reset");
    #500;
  endtask

  // N from 16 to 12 while locked
  task automatic mode_change();
    real waited;
    int searched, band_before;
    begin_case("mode_change_n16_to_n12");
    start_locked(16);
    searched = searches;
    band_before = dut.band_found;
    set_divide(12);
    wait_state(SEARCH, 20);
    check(dut.state == SEARCH && hold && !pump_en, "writing N did not start a band search with HOLD");
    wait_lock(3000, waited);
    check(lock, "no LOCK within 3 us of the N write");
    note($sformatf("LOCK %0.0f ns after the N write", waited));
    check(searches == searched + 1, "not exactly one band search");
    check(dut.band_found < band_before, "band did not move down");
    check_band(12);
    check(!lol, "LOL set by a mode change");
    check_locked(12, 1000);
    end_case();
  endtask

  // Standby and wake
  task automatic standby_wake();
    real vtune_before, waited, start;
    int searched, rises;
    logic [7:0] value;
    begin_case("standby_wake");
    start_locked(16);
    searched = searches;
    write_register(CTRL, 8'd3);
    repeat (2) @(posedge ref_clk);
    #1;
    check(!pump_en && !ph_en && div_rst && !hold && !lock, "standby outputs wrong");
    vtune_before = model.vtune;
    rises = fb_rises;
    #2000;
    check(fb_rises == rises, "FB edges while the divider is held");
    check(model.frequency > 3.5, "ring stopped in standby");
    check(model.vtune > vtune_before - 0.001 && model.vtune < vtune_before + 0.001, "filter lost its charge");
    check(dut.state == STANDBY && !cal_fail && !lol, "standby not held");
    read_register(STATUS, value);
    check(value[7:5] == STANDBY && value[1:0] == 2'b00, $sformatf("STATUS reads %02x in standby", value));

    // Wake to the same band
    write_register(CTRL, 8'd1);
    start = $realtime;
    wait_state(ACQUIRE, 20);
    check(dut.state == ACQUIRE && searches == searched && !hold, "wake did not go straight to acquisition");
    note($sformatf("first FB edge %0.0f ps after the DIV_RST release", 1e3 * wake_offset));
    wait_lock(1500, waited);
    check(lock, "no LOCK within 1.5 us of wake");
    note($sformatf("LOCK %0.0f ns after wake", waited));
    check(searches == searched && !lol, "wake searched or set LOL");
    check_locked(16, 500);
    end_case();
  endtask

  // Standby, N written, wake
  task automatic standby_write_wake();
    real waited;
    int searched;
    logic [7:0] value;
    begin_case("standby_write_n_wake");
    start_locked(16);
    searched = searches;
    write_register(CTRL, 8'd3);
    #500;
    set_divide(18);
    repeat (2) @(posedge ref_clk);
    #1;
    check(p == 3'd5 && s == 3'd2, "P and S not updated while the divider is held");
    read_register(DIV, value);
    check(value == 8'd18, "DIV does not read 18");
    check(dut.state == STANDBY && searches == searched, "N write left standby");
    #1000;
    write_register(CTRL, 8'd1);
    wait_state(SEARCH, 400);
    check(dut.state == SEARCH, "wake with a stale band did not search");
    wait_lock(3000, waited);
    check(lock, "no LOCK within 3 us of wake");
    note($sformatf("LOCK %0.0f ns after wake", waited));
    check(searches == searched + 1, "not exactly one band search");
    check_band(18);
    check_locked(18, 1000);
    end_case();
  endtask

  // Standby entered during the band search
  task automatic standby_in_search();
    real waited;
    int searched;
    begin_case("standby_during_search");
    power_up();
    wait_state(SEARCH, 400);
    while (dut.step != 3'd2) @(posedge ref_clk);
    write_register(CTRL, 8'd3);
    searched = searches;
    #2000;
    check(dut.state == STANDBY && !cal_fail && !lol && !lock && searches == searched, "standby not held");
    write_register(CTRL, 8'd1);
    wait_state(SEARCH, 400);
    check(dut.state == SEARCH && dut.step == 3'd0, "wake did not restart the search");
    wait_lock(3000, waited);
    check(lock, "no LOCK within 3 us of wake");
    note($sformatf("LOCK %0.0f ns after wake", waited));
    check_locked(16, 1000);
    end_case();
  endtask

  // FB stopped during the search, then while locked
  task automatic fb_stopped();
    real waited;
    int searched;
    logic [7:0] value;
    begin_case("loss_of_lock_fb_stopped");
    power_up();
    wait_state(SEARCH, 400);
    while (dut.step != 3'd1) @(posedge ref_clk);
    model.fb_stopped = 1'b1;
    #400;
    model.fb_stopped = 1'b0;
    wait_lock(10000, waited);
    check(lock && !cal_fail, "no recovery from FB stopped during the search");
    note($sformatf("LOCK %0.0f ns after FB resumed in the search, %0d searches", waited, searches));
    #500;

    // Stop FB in lock
    searched = searches;
    model.fb_stopped = 1'b1;
    #600;
    check(lol && !lock && hold && !pump_en, "FB stopped in lock did not set LOL and HOLD");
    check(searches == searched + 1, "FB stopped in lock did not restart the search");
    model.fb_stopped = 1'b0;
    wait_lock(10000, waited);
    check(lock && !cal_fail, "no recovery from FB stopped in lock");
    note($sformatf("LOCK %0.0f ns after FB resumed in lock", waited));
    read_register(STATUS, value);
    check(value[1], "LOL not sticky");
    write_register(STATUS, 8'h02);
    read_register(STATUS, value);
    check(!value[1] && value[0], "LOL not cleared by writing 1");
    check_locked(16, 500);
    end_case();
  endtask

  // Register map, refused writes and mode 2
  task automatic registers();
    logic [7:0] value;
    real waited;
    int searched;
    begin_case("register_reads");
    power_up();
    read_register(CTRL, value);
    check(value == 8'h01, $sformatf("CTRL resets to %02x", value));
    read_register(DIV, value);
    check(value == 8'd16, $sformatf("DIV resets to %0d", value));
    read_register(PUMP, value);
    check(value == 8'd16, $sformatf("PUMP reads %0d in mode 1", value));
    read_register(STATUS, value);
    check(value == {BIAS, 5'b00000}, $sformatf("STATUS reads %02x after reset", value));
    read_register(4'd9, value);
    check(value == 8'd0, "an unmapped address reads other than 0");

    // Refused values
    for (int index = 0; index < 5; index++) begin
      logic [7:0] refused;
      refused = index == 0 ? 8'd11 : index == 1 ? 8'd19 : index == 2 ? 8'd0 : index == 3 ? 8'd31 : 8'h8c;
      write_register(DIV, refused);
      read_register(DIV, value);
      check(value == 8'd16, $sformatf("DIV took %0d", refused));
      read_register(STATUS, value);
      check(value[4], $sformatf("STATUS.err not set by N = %0d", refused));
      write_register(STATUS, 8'h10);
      read_register(STATUS, value);
      check(!value[4], "STATUS.err not cleared by writing 1");
    end
    set_divide(17);
    read_register(DIV, value);
    check(value == 8'd17, "DIV refused 17");
    read_register(STATUS, value);
    check(!value[4], "STATUS.err set by N = 17");

    // Mode 2: band and pump as written
    wait_lock(3000, waited);
    check(lock, "no LOCK at N = 17 in mode 1");
    searched = searches;
    write_register(BAND, 8'd8);
    write_register(PUMP, 8'd20);
    write_register(CTRL, 8'd2);
    repeat (3) @(posedge ref_clk);
    #1;
    check(bandt == 15'h00ff && icp == 5'd20, "mode 2 does not drive BAND and PUMP as written");
    read_register(BAND, value);
    check(value == 8'd8, "BAND does not read 8 in mode 2");
    read_register(PUMP, value);
    check(value == 8'd20, "PUMP does not read 20 in mode 2");
    read_register(CTRL, value);
    check(value == 8'h02, "CTRL does not read mode 2");
    wait_lock(3000, waited);
    check(lock && searches == searched, "no LOCK in mode 2 without a search");
    check_locked(17, 500);
    end_case();
  endtask

  // Band tables with which calibration can't succeed
  task automatic cannot_calibrate(input string name, input int n, input real band15_low, input real band15_mid,
                                  input real band15_high, input bit from_top, input int expected_searches,
                                  input int limit_ns);
    real start;
    int band_searches;
    begin_case(name);
    power_up();
    for (int band = 0; band < 16; band++) begin
      real shift;
      shift = from_top ? 0.32 * (band - 15) : 0.32 * band;
      model.f_low[band] = band15_low + shift;
      model.f_mid[band] = band15_mid + shift;
      model.f_high[band] = band15_high + shift;
    end
    if (n != 16) set_divide(n);
    start = $realtime;
    while (!cal_fail && $realtime - start < limit_ns) @(posedge ref_clk);
    check(cal_fail, $sformatf("no cal_fail within %0d ns", limit_ns));
    note($sformatf("cal_fail %0.0f ns after reset, band %0d, %0d searches", $realtime - start,
                   dut.band_found, searches));
    band_searches = searches;
    check(searches == expected_searches, $sformatf("cal_fail after %0d searches, not %0d", searches, expected_searches));
    repeat (2500) begin
      @(posedge ref_clk);
      #1;
      check(cal_fail && hold && !pump_en && dut.state == FAILED, "cal_fail or HOLD not kept");
      if (case_failures > 0) break;
    end
    check(searches == band_searches && lock_rises == 0, "searched or locked again after cal_fail");
    end_case();
  endtask

  // An end band that reaches the target within its window
  task automatic end_band_reach();
    real waited;
    begin_case("end_band_within_reach_n18");
    power_up();
    for (int band = 0; band < 16; band++) begin
      model.f_low[band] = 3.83 + 0.32 * (band - 15);
      model.f_mid[band] = 4.30 + 0.32 * (band - 15);
      model.f_high[band] = 4.77 + 0.32 * (band - 15);
    end
    set_divide(18);
    wait_lock(6000, waited);
    check(lock && !cal_fail && dut.band_found == 4'd15, "no LOCK in band 15");
    note($sformatf("LOCK %0.0f ns after reset in band %0d", waited, dut.band_found));
    check_locked(18, 500);
    end_case();
  endtask

  // Table drifting after lock until the target leaves the band's window
  task automatic drift();
    real waited, start, final_scale;
    int band_before, rises, searched;
    begin_case("drift_after_lock");
    start_locked(16);
    band_before = dut.band_found;
    rises = lock_rises;
    searched = searches;
    final_scale = 3.97 / model.f_high[band_before];
    start = $realtime;
    while (model.scale > final_scale) begin
      #20;
      model.scale -= (1.0 - final_scale) * 20.0 / 6000.0;
    end
    model.scale = final_scale;
    wait_lock(12000, waited);
    while (!lock && $realtime - start < 20000) @(posedge ref_clk);
    check(lock && !cal_fail, "no LOCK after the drift");
    check(dut.band_found != band_before, "still in the band that drifted away");
    check(lol, "LOL not set by the drift");
    note($sformatf("LOCK %0.0f ns after the drift began, band %0d to %0d, %0d LOCK rises, %0d searches",
                   $realtime - start, band_before, dut.band_found, lock_rises - rises, searches - searched));
    check(lock_rises - rises <= 2, "LOCK rose and fell repeatedly");
    check_locked(16, 2000);
    end_case();
  endtask

  // Stop a case that hangs
  // The cases take about 110 us in all. A hang ends the run without its totals, so the bench fails.
  localparam real WATCHDOG = 400e3;
  initial begin
    #(WATCHDOG);
    check(1'b0, "the run passed its watchdog");
    $finish(0);
  end

  // Cases
  initial begin
    $display("logic bench: durix_ctrl around the loop model");
    cold_start(12);
    cold_start(16);
    cold_start(18);
    mode_change();
    standby_wake();
    standby_write_wake();
    standby_in_search();
    fb_stopped();
    registers();
    cannot_calibrate("cal_fail_n18_band15_far", 18, 3.13, 3.60, 4.07, 1'b1, 1, 6000);
    cannot_calibrate("cal_fail_n18_band15_near", 18, 4.05, 4.25, 4.45, 1'b1, 2, 15000);
    cannot_calibrate("cal_fail_n12_band0_above", 12, 3.03, 3.50, 3.97, 1'b0, 1, 6000);
    end_band_reach();
    drift();
    $display("wake checks = %0d", wake_checks);
    $display("failures = %0d", failures);
    $display("cases_passed = %0d", cases_passed);
    $finish(0);
  end

endmodule
