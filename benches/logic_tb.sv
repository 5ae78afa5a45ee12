// Self-checking bench of the scan logic around the channel model, and its reset test.

`timescale 1ns/1ps

module logic_tb;

  // SCAN STATES
  localparam int IDLE = 0, SETTLE = 1, INJECTING = 2, FINISHED = 3;

  // CASE LIMITS
  // At its typical defaults the model puts the 50 % point of a 1 p.e. injection at code 8.6.
  // The injection at the default tp peaks at 37.7 mV over vt's rest, where the DAC's zero
  // sits, and the discriminator needs 5.6 mV over its trip on a pulse this short, at 3.795 mV
  // a code. Code 8 fires and the scan reports 9. The band allows one code either way for the
  // noise of each injection and for the model's parameters.
  localparam int NOMINAL_LOWEST = 8;
  localparam int NOMINAL_HIGHEST = 10;

  // Both results of a shift are whole codes, so without noise their difference lies within
  // one code of the shift. The noise, about 0.15 LSB rms at the defaults, seldom moves a result.
  localparam real SHIFT_PE = 0.15;
  localparam real SHIFT_TOLERANCE_CODES = 1.0;
  localparam real TIME_TOLERANCE_NS = 0.5;

  // CLOCK AND TESTER
  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       thr_load = 1'b0;
  logic [5:0] thr_code = 6'd0;
  logic       thr_large = 1'b0;
  logic [4:0] n_inject = 5'd8;
  logic [5:0] code_start = 6'd0;
  logic [5:0] code_stop = 6'd63;
  logic [5:0] code_step = 6'd1;

  // MAIN LANE
  typedef enum {LIVE, DEAD, STUCK, PATTERN} source_t;
  source_t source = LIVE;

  logic [5:0] code, result;
  logic [4:0] count;
  logic       large_setting, inject, done, valid;
  logic       model_inject, model_hit, hit;
  logic       pattern_hit = 1'b0;

  always_comb
    case (source)
      LIVE:    hit = model_hit;
      STUCK:   hit = 1'b1;
      PATTERN: hit = pattern_hit;
      default: hit = 1'b0;
    endcase

  // The model is injected only while it is the source, as each injection costs it a transient.
  assign model_inject = inject & (source == LIVE);

  channel_model #(.SEED(1)) model (
      .code(code), .inject(model_inject), .\large (large_setting), .hit(model_hit)
  );

  scan dut (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .thr_load(thr_load), .thr_code(thr_code),
      .thr_large(thr_large), .n_inject(n_inject), .code_start(code_start), .code_stop(code_stop),
      .code_step(code_step), .hit(hit), .code(code), .\large (large_setting), .inject(inject),
      .done(done), .result(result), .valid(valid), .count(count)
  );

  // OFFSET LANES
  // They share the main lane's seed and settings and scan the lower half of its range,
  // so the three draw the same noise at each injection and differ by the offset alone.
  logic       offset_test_en = 1'b0;
  logic [5:0] offset_stop = 6'd31;
  logic [5:0] code_high, code_low, result_high, result_low;
  logic [4:0] count_high, count_low;
  logic       large_high, large_low, inject_high, inject_low;
  logic       done_high, done_low, valid_high, valid_low, hit_high, hit_low;

  channel_model #(.SEED(1)) model_high (
      .code(code_high), .inject(inject_high), .\large (large_high), .hit(hit_high)
  );
  channel_model #(.SEED(1)) model_low (
      .code(code_low), .inject(inject_low), .\large (large_low), .hit(hit_low)
  );

  scan dut_high (
      .clk(clk), .rst_n(rst_n), .test_en(offset_test_en), .thr_load(thr_load), .thr_code(thr_code),
      .thr_large(thr_large), .n_inject(n_inject), .code_start(code_start), .code_stop(offset_stop),
      .code_step(code_step), .hit(hit_high), .code(code_high), .\large (large_high),
      .inject(inject_high), .done(done_high), .result(result_high), .valid(valid_high),
      .count(count_high)
  );

  scan dut_low (
      .clk(clk), .rst_n(rst_n), .test_en(offset_test_en), .thr_load(thr_load), .thr_code(thr_code),
      .thr_large(thr_large), .n_inject(n_inject), .code_start(code_start), .code_stop(offset_stop),
      .code_step(code_step), .hit(hit_low), .code(code_low), .\large (large_low),
      .inject(inject_low), .done(done_low), .result(result_low), .valid(valid_low),
      .count(count_low)
  );

  // PATTERN CHANNEL
  // Fires on the first pattern[c] injections at code c, 5 ns after inject rises.
  int pattern [64];
  int pattern_hits [$];
  int pattern_index [64];
  int pattern_code;
  bit pattern_fire;

  always @(posedge inject)
    if (source == PATTERN) begin
      pattern_code = code;
      pattern_fire = pattern_index[pattern_code] < pattern[pattern_code];
      pattern_index[pattern_code] += 1;
      if (pattern_fire) begin
        #5 pattern_hit = 1'b1;
        #30 pattern_hit = 1'b0;
      end
    end

  // RECORDS OF THE MAIN LANE
  int injections [64];   // inject pulses at each code
  int fired [64];        // injections at each code followed by a hit edge
  int counts [64];       // count as each code finished
  int visit_code [128];  // finished codes in scan order
  int visits;
  int inject_rises;
  int valid_rises;
  int large_changes = 0;
  real settle_min, settle_max, spacing_min, spacing_max, width_min, width_max;

  real code_changed_at, inject_rose_at;
  logic [5:0] open_code;
  bit code_is_open;

  always @(code) code_changed_at = $realtime;

  task automatic widen(inout real lowest, inout real highest, input real value);
    if (value < lowest) lowest = value;
    if (value > highest) highest = value;
  endtask

  always @(posedge inject) begin
    inject_rises += 1;
    if (!code_is_open) begin
      widen(settle_min, settle_max, $realtime - code_changed_at);
      open_code = code;
      code_is_open = 1'b1;
    end else widen(spacing_min, spacing_max, $realtime - inject_rose_at);
    injections[code] += 1;
    inject_rose_at = $realtime;
  end

  always @(posedge valid) valid_rises += 1;

  always @(large_setting) large_changes += 1;

  always @(negedge inject) widen(width_min, width_max, $realtime - inject_rose_at);

  // A code closes when the scan moves on or finishes, on the edge that updates count.
  always @(code or posedge done) begin
    #1;
    if (code_is_open) begin
      counts[open_code] = count;
      visit_code[visits] = open_code;
      visits += 1;
      code_is_open = 1'b0;
    end
  end

  // A window still open when the records are cleared is dropped.
  bit hit_seen;
  int hit_code, hit_record;
  int record = 0;

  always @(posedge hit) hit_seen = 1'b1;

  always @(posedge inject) begin
    hit_seen = 1'b0;
    hit_code = code;
    hit_record = record;
    #900;
    if (hit_seen && hit_record == record) fired[hit_code] += 1;
  end

  task automatic clear_records();
    record += 1;
    for (int c = 0; c < 64; c++) begin
      injections[c] = 0;
      fired[c] = 0;
      counts[c] = -1;
      pattern_index[c] = 0;
    end
    visits = 0;
    valid_rises = 0;
    code_is_open = 1'b0;
    settle_min = 1e9;
    settle_max = 0.0;
    spacing_min = 1e9;
    spacing_max = 0.0;
    width_min = 1e9;
    width_max = 0.0;
  endtask

  // VERDICTS
  int failures = 0;
  int cases = 0;
  string why = "";

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      if (why.len() == 0) why = what;
      else why = {why, "; ", what};
    end
  endtask

  task automatic close_case(input string name);
    cases += 1;
    if (why.len() == 0) $display("PASS %s", name);
    else begin
      failures += 1;
      $display("MISS %s: %s", name, why);
    end
    why = "";
  endtask

  // TESTER STEPS
  // The tester changes its pins 5 ns after a rising clock edge.
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #5;
  endtask

  task automatic write_threshold(input int value);
    thr_code = value;
    thr_load = 1'b1;
    clocks(1);
    thr_load = 1'b0;
  endtask

  // thr_code keeps the last threshold written, so the threshold is written again with it.
  task automatic write_large(input bit setting);
    thr_large = setting;
    thr_load = 1'b1;
    clocks(1);
    thr_load = 1'b0;
  endtask

  task automatic set_scan(input int start, input int stop, input int step, input int shots);
    code_start = start;
    code_stop = stop;
    code_step = step;
    n_inject = shots;
  endtask

  // Spreads pattern_hits over the codes of a scan, in order.
  task automatic set_pattern(input int start, input int step);
    for (int c = 0; c < 64; c++) pattern[c] = 0;
    for (int i = 0; i < pattern_hits.size(); i++) pattern[start + i * step] = pattern_hits[i];
  endtask

  // Raises test_en and waits for done, at most limit_us.
  task automatic run_scan(input real limit_us);
    int left;
    test_en = 1'b1;
    clocks(4);
    check(done === 1'b0, "done high as the scan starts");
    check(valid === 1'b0 && count === 5'd0 && result === 6'd0,
          "valid, count or result not cleared at the start");
    left = $rtoi(limit_us * 50.0);
    while (done !== 1'b1 && left > 0) begin
      @(posedge clk);
      left -= 1;
    end
    #5;
  endtask

  task automatic leave_test_mode();
    test_en = 1'b0;
    clocks(4);
  endtask

  // Starts a scan and drops it while it settles, which leaves done low.
  task automatic clear_done();
    set_scan(20, 21, 1, 8);
    test_en = 1'b1;
    clocks(10);
    leave_test_mode();
    check(done === 1'b0, "done high before the case");
  endtask

  // BOUNDED WAITS
  // A wait that runs out adds its reason to the case, which goes on and misses.
  task automatic await_inject(input bit rising, input real limit_ns);
    bit seen;
    seen = 1'b0;
    fork
      begin
        if (rising) @(posedge inject);
        else @(negedge inject);
        seen = 1'b1;
      end
      #(limit_ns);
    join_any
    disable fork;
    if (!seen) check(1'b0, $sformatf("inject did not change within %.0f ns", limit_ns));
  endtask

  task automatic await_valid(input real limit_ns);
    bit seen;
    seen = 1'b0;
    fork
      begin
        wait (valid === 1'b1);
        seen = 1'b1;
      end
      #(limit_ns);
    join_any
    disable fork;
    if (!seen) check(1'b0, $sformatf("valid did not rise within %.0f ns", limit_ns));
  endtask

  // The first code with fewer than half hits after one with at least half, from the
  // bench's own record of hits.
  task automatic reference_result(output bit found, output int first_low);
    bit seen_high;
    found = 1'b0;
    first_low = 0;
    seen_high = 1'b0;
    for (int i = 0; i < visits && !found; i++) begin
      if (2 * fired[visit_code[i]] >= n_inject) seen_high = 1'b1;
      else if (seen_high) begin
        found = 1'b1;
        first_low = visit_code[i];
      end
    end
  endtask

  task automatic check_visits(input int start, input int step, input int number);
    check(visits == number, $sformatf("%0d codes finished, not %0d", visits, number));
    for (int i = 0; i < visits && i < number; i++)
      check(visit_code[i] == start + i * step,
            $sformatf("code %0d finished in place of %0d", visit_code[i], start + i * step));
  endtask

  task automatic check_counts();
    for (int i = 0; i < visits; i++) begin
      check(injections[visit_code[i]] == n_inject,
            $sformatf("%0d injections at code %0d", injections[visit_code[i]], visit_code[i]));
      check(counts[visit_code[i]] == fired[visit_code[i]],
            $sformatf("count %0d at code %0d for %0d hits", counts[visit_code[i]], visit_code[i],
                      fired[visit_code[i]]));
    end
  endtask

  task automatic check_result(input bit want_valid, input int want_result);
    check(done === 1'b1, "done low");
    check(valid === want_valid, $sformatf("valid %b", valid));
    if (want_valid) check(result === want_result, $sformatf("result %0d, not %0d", result, want_result));
  endtask

  task automatic check_left(input int threshold);
    check(dut.state == IDLE, $sformatf("state %0d", dut.state));
    check(inject === 1'b0, "inject high");
    check(code === threshold, $sformatf("code %0d, not the threshold %0d", code, threshold));
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  // WATCHDOG
  // A case that hangs must not end as a pass, so no figure is printed.
  initial begin
    #20ms;
    $fatal(1, "logic bench: time limit reached at %0t", $realtime);
  end

  // CASES
  real peak_pe_v, lsb_v, codes_per_pe;
  int nominal, rises_before, threshold, left;
  int changes_before;
  bit found;
  int want;
  real abort_at;
  bit moved_on;

  initial begin
    clear_records();
    inject_rises = 0;

    // MODEL FIGURES
    #1;
    peak_pe_v = model.peak_1pe_v;
    lsb_v = model.lsb_v;
    codes_per_pe = peak_pe_v / lsb_v;
    model_high.offset_v = model_high.offset_v + SHIFT_PE * model_high.peak_1pe_v;
    model_low.offset_v = model_low.offset_v - SHIFT_PE * model_low.peak_1pe_v;
    $display("model: 1 p.e. peak %.2f mV, LSB %.3f mV, %.2f codes per p.e.", peak_pe_v * 1e3,
             lsb_v * 1e3, codes_per_pe);

    // RESET AND THRESHOLD
    clocks(5);
    rst_n = 1'b1;
    clocks(5);
    check(code === 6'd5, $sformatf("code %0d", code));
    check(inject === 1'b0 && done === 1'b0 && valid === 1'b0, "inject, done or valid not low");
    check(count === 5'd0 && result === 6'd0, "count or result not zero");
    check(large_setting === 1'b0 && model.\large === 1'b0, "large not low at the model");
    check(dut.state == IDLE, $sformatf("state %0d", dut.state));
    close_case("reset_state: code 5, outputs low, idle");

    threshold = 9;
    write_threshold(threshold);
    check(code === threshold, $sformatf("code %0d", code));
    close_case("threshold_write: thr_code 9 with test_en low reaches code in one clock");

    rises_before = inject_rises;
    clocks(1000);
    check(inject_rises == rises_before, "inject rose");
    check_left(threshold);
    check(done === 1'b0 && valid === 1'b0, "done or valid high");
    close_case("idle_quiet: 20 us with test_en low, no inject, code holds");

    // LIVE CHANNEL
    clear_records();
    source = LIVE;
    set_scan(0, 63, 1, 8);
    offset_test_en = 1'b1;
    run_scan(700.0);
    reference_result(found, want);
    check(found, "no code qualifies in the bench's record of hits");
    check_result(1'b1, want);
    check(result >= NOMINAL_LOWEST && result <= NOMINAL_HIGHEST,
          $sformatf("result %0d outside %0d to %0d", result, NOMINAL_LOWEST, NOMINAL_HIGHEST));
    close_case($sformatf("live_nominal: result %0d, hits %0d, %0d and %0d of 8 at codes %0d to %0d", result,
                         fired[result - 1], fired[result], fired[result + 1], result - 1, result + 1));

    check_visits(0, 1, 64);
    check_counts();
    check(count === fired[63], $sformatf("count %0d after the scan, %0d hits at code 63", count, fired[63]));
    close_case("live_counts: codes 0 to 63 in order, 8 injections each, count equals the hits");

    check(near(settle_min, 2000.0, TIME_TOLERANCE_NS) && near(settle_max, 2000.0, TIME_TOLERANCE_NS),
          $sformatf("settle %.1f to %.1f ns", settle_min, settle_max));
    check(near(spacing_min, 1000.0, TIME_TOLERANCE_NS) && near(spacing_max, 1000.0, TIME_TOLERANCE_NS),
          $sformatf("spacing %.1f to %.1f ns", spacing_min, spacing_max));
    check(near(width_min, 300.0, TIME_TOLERANCE_NS) && near(width_max, 300.0, TIME_TOLERANCE_NS),
          $sformatf("inject width %.1f to %.1f ns", width_min, width_max));
    close_case($sformatf("live_timing: settle %.1f ns, spacing %.1f ns, inject %.1f ns",
                         settle_max, spacing_max, width_max));

    nominal = result;
    check(done_high === 1'b1 && valid_high === 1'b1, "done or valid low");
    check(result_high < nominal, $sformatf("result %0d not below %0d", result_high, nominal));
    check(near(nominal - result_high, SHIFT_PE * codes_per_pe, SHIFT_TOLERANCE_CODES),
          $sformatf("moved %0d codes for %.2f", nominal - result_high, SHIFT_PE * codes_per_pe));
    close_case($sformatf("offset_up: result %0d, %0d codes under nominal for %.2f", result_high,
                         nominal - result_high, SHIFT_PE * codes_per_pe));

    check(done_low === 1'b1 && valid_low === 1'b1, "done or valid low");
    check(result_low > nominal, $sformatf("result %0d not above %0d", result_low, nominal));
    check(near(result_low - nominal, SHIFT_PE * codes_per_pe, SHIFT_TOLERANCE_CODES),
          $sformatf("moved %0d codes for %.2f", result_low - nominal, SHIFT_PE * codes_per_pe));
    close_case($sformatf("offset_down: result %0d, %0d codes over nominal for %.2f", result_low,
                         result_low - nominal, SHIFT_PE * codes_per_pe));

    // LEAVING A FINISHED SCAN
    rises_before = inject_rises;
    offset_test_en = 1'b0;
    leave_test_mode();
    check_left(threshold);
    check(done === 1'b1 && valid === 1'b1 && result === nominal, "done, valid or result not kept");
    clocks(250);
    check(inject_rises == rises_before, "inject rose");
    close_case("exit_finished: idle, code back to the threshold, done, valid and result kept");

    // DEAD AND STUCK CHANNELS
    clear_records();
    source = DEAD;
    run_scan(700.0);
    check_result(1'b0, 0);
    check(valid_rises == 0, "valid rose");
    check_visits(0, 1, 64);
    check_counts();
    leave_test_mode();
    close_case("dead_channel: no valid code, done");

    clear_records();
    source = STUCK;
    clocks(10);
    run_scan(700.0);
    check_result(1'b0, 0);
    check(valid_rises == 0, "valid rose");
    check_visits(0, 1, 64);
    check_counts();
    leave_test_mode();
    source = LIVE;
    close_case("stuck_channel: no valid code, done");

    // DECISION RULE
    clear_records();
    source = PATTERN;
    set_scan(5, 20, 5, 8);
    pattern_hits = '{8, 4, 3, 0};
    set_pattern(5, 5);
    run_scan(60.0);
    check_result(1'b1, 15);
    check_counts();
    leave_test_mode();
    close_case("rule_even: 8, 4, 3, 0 of 8 hits, 4 counts as firing, result 15");

    clear_records();
    set_scan(30, 33, 1, 7);
    pattern_hits = '{7, 4, 3, 0};
    set_pattern(30, 1);
    run_scan(50.0);
    check_result(1'b1, 32);
    check_counts();
    leave_test_mode();
    close_case("rule_odd: 7, 4, 3, 0 of 7 hits, result 32");

    clear_records();
    set_scan(40, 43, 1, 8);
    pattern_hits = '{0, 8, 2, 0};
    set_pattern(40, 1);
    run_scan(50.0);
    check_result(1'b1, 42);
    leave_test_mode();
    close_case("rule_low_first: 0, 8, 2, 0 of 8 hits, a low code before any high one is passed over");

    clear_records();
    set_scan(40, 44, 1, 8);
    pattern_hits = '{8, 1, 8, 0, 0};
    set_pattern(40, 1);
    run_scan(60.0);
    check_result(1'b1, 41);
    leave_test_mode();
    close_case("rule_first_kept: 8, 1, 8, 0, 0 of 8 hits, the first low code stays the result");

    clear_records();
    set_scan(40, 42, 1, 8);
    pattern_hits = '{8, 8, 8};
    set_pattern(40, 1);
    run_scan(40.0);
    check_result(1'b0, 0);
    check(valid_rises == 0, "valid rose");
    check(count === 5'd8, $sformatf("count %0d", count));
    leave_test_mode();
    close_case("rule_no_low: every code fires, no valid code");

    // INJECTION COUNT
    clear_records();
    clear_done();
    rises_before = inject_rises;
    set_scan(0, 63, 1, 0);
    test_en = 1'b1;
    clocks(4);
    check(done === 1'b1 && dut.state == FINISHED, "done low after 4 clocks");
    clocks(250);
    check(inject_rises == rises_before, "inject rose");
    check(valid === 1'b0, "valid high");
    check(code === threshold, $sformatf("code %0d", code));
    leave_test_mode();
    check_left(threshold);
    close_case("n_inject_zero: done at once, no inject, no valid code, code stays at the threshold");

    clear_records();
    set_scan(10, 12, 1, 31);
    pattern_hits = '{31, 16, 15};
    set_pattern(10, 1);
    run_scan(120.0);
    check_result(1'b1, 12);
    check_visits(10, 1, 3);
    check_counts();
    check(counts[10] == 31, $sformatf("count %0d at code 10", counts[10]));
    check(near(spacing_min, 1000.0, TIME_TOLERANCE_NS) && near(spacing_max, 1000.0, TIME_TOLERANCE_NS),
          $sformatf("spacing %.1f to %.1f ns", spacing_min, spacing_max));
    leave_test_mode();
    close_case("n_inject_max: 31 injections a code, count reaches 31, 16 of 31 fires and 15 does not");

    clear_records();
    set_scan(20, 21, 1, 1);
    pattern_hits = '{1, 0};
    set_pattern(20, 1);
    run_scan(20.0);
    check_result(1'b1, 21);
    check_visits(20, 1, 2);
    check_counts();
    leave_test_mode();
    close_case("n_inject_one: one injection a code");

    // RANGE AND STEP
    clear_records();
    clear_done();
    rises_before = inject_rises;
    set_scan(20, 10, 1, 8);
    test_en = 1'b1;
    clocks(4);
    check(done === 1'b1 && dut.state == FINISHED, "done low after 4 clocks");
    clocks(250);
    check(inject_rises == rises_before, "inject rose");
    check(valid === 1'b0, "valid high");
    leave_test_mode();
    check_left(threshold);
    close_case("range_reversed: start 20 over stop 10, done at once, no inject, no valid code");

    clear_records();
    set_scan(25, 25, 1, 8);
    pattern_hits = '{8};
    set_pattern(25, 1);
    run_scan(20.0);
    check_result(1'b0, 0);
    check_visits(25, 1, 1);
    check_counts();
    leave_test_mode();
    close_case("range_single: start equal to stop scans that code alone");

    clear_records();
    set_scan(8, 12, 0, 1);
    pattern_hits = '{1, 1, 0, 0, 0};
    set_pattern(8, 1);
    run_scan(30.0);
    check_visits(8, 1, 5);
    check_result(1'b1, 10);
    leave_test_mode();
    close_case("step_zero: taken as one, codes 8 to 12");

    clear_records();
    set_scan(0, 63, 7, 1);
    pattern_hits = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 0};
    set_pattern(0, 7);
    run_scan(60.0);
    check_visits(0, 7, 10);
    check_result(1'b1, 63);
    leave_test_mode();
    close_case("step_seven: codes 0 to 63 in steps of 7, result at code 63");

    clear_records();
    set_scan(60, 63, 5, 1);
    pattern_hits = '{1};
    set_pattern(60, 1);
    run_scan(20.0);
    check_visits(60, 5, 1);
    check(done === 1'b1, "done low");
    leave_test_mode();
    close_case("step_past_stop: from 60 in steps of 5, the scan ends after code 60");

    clear_records();
    set_scan(61, 63, 1, 8);
    pattern_hits = '{8, 8, 5};
    set_pattern(61, 1);
    run_scan(50.0);
    check_visits(61, 1, 3);
    check_result(1'b0, 0);
    check(count === 5'd5, $sformatf("count %0d, not 5", count));
    check(dut.state == FINISHED, $sformatf("state %0d", dut.state));
    clocks(250);
    check(visits == 3 && injections[0] == 0, "the scan went on past code 63");
    leave_test_mode();
    close_case("end_at_63: codes 61 to 63, no wrap, done, count of code 63 kept");

    clear_records();
    set_scan(63, 63, 63, 1);
    pattern_hits = '{1};
    set_pattern(63, 1);
    run_scan(20.0);
    check_visits(63, 1, 1);
    check(done === 1'b1, "done low");
    clocks(250);
    check(injections[0] == 0 && injections[62] == 0, "the scan went on past code 63");
    leave_test_mode();
    close_case("step_max_at_63: code 63 in steps of 63, one code");

    // THRESHOLD DURING A SCAN
    clear_records();
    set_scan(20, 22, 1, 8);
    pattern_hits = '{8, 0, 0};
    set_pattern(20, 1);
    test_en = 1'b1;
    clocks(20);
    write_threshold(12);
    check(code === 6'd20, $sformatf("code %0d during the scan", code));
    run_scan(40.0);
    check_visits(20, 1, 3);
    check_result(1'b1, 21);
    leave_test_mode();
    check_left(12);
    write_threshold(threshold);
    check(code === threshold, $sformatf("code %0d after the second write", code));
    close_case("threshold_in_scan: a write during a scan leaves the scan code and lands after it");

    // LARGE SETTING
    // thr_large reaches every lane, and the main lane's model reads large.
    write_large(1'b1);
    check(large_setting === 1'b1 && model.\large === 1'b1,
          $sformatf("large %b at the model", model.\large ));
    check(large_high === 1'b1 && large_low === 1'b1, "large low in an offset lane");
    check(code === threshold, $sformatf("code %0d, not the threshold %0d", code, threshold));
    close_case("large_write: thr_large 1 reaches the model's large port in one clock, code holds");

    thr_large = 1'b0;
    thr_code = 6'd34;
    clocks(20);
    check(large_setting === 1'b1, "large followed thr_large without thr_load");
    check(code === threshold, $sformatf("code %0d followed thr_code without thr_load", code));
    thr_code = threshold;
    thr_large = 1'b1;
    close_case("large_no_load: thr_large and thr_code change without thr_load, large and code hold");

    changes_before = large_changes;
    write_threshold(14);
    check(code === 6'd14, $sformatf("code %0d, not 14", code));
    check(large_setting === 1'b1 && model.\large === 1'b1, "large low after the first write");
    write_threshold(threshold);
    check(code === threshold, $sformatf("code %0d after the second write", code));
    check(large_setting === 1'b1 && large_changes == changes_before, "large changed");
    close_case("large_threshold_write: thr_code 14, then 9, with thr_large at 1, large stays high");

    clear_records();
    set_scan(20, 22, 1, 8);
    pattern_hits = '{8, 0, 0};
    set_pattern(20, 1);
    changes_before = large_changes;
    run_scan(40.0);
    check_visits(20, 1, 3);
    check_result(1'b1, 21);
    leave_test_mode();
    check_left(threshold);
    check(large_setting === 1'b1 && model.\large === 1'b1, "large low after the scan");
    check(large_changes == changes_before,
          $sformatf("large changed %0d times", large_changes - changes_before));
    close_case("large_scan_high: a whole scan, test_en high then low, leaves large high");

    write_large(1'b0);
    check(large_setting === 1'b0 && model.\large === 1'b0,
          $sformatf("large %b at the model", model.\large ));
    check(large_high === 1'b0 && large_low === 1'b0, "large high in an offset lane");
    check(code === threshold, $sformatf("code %0d, not the threshold %0d", code, threshold));
    close_case("large_clear: thr_large 0 clears large in one clock, code holds");

    clear_records();
    changes_before = large_changes;
    run_scan(40.0);
    check_visits(20, 1, 3);
    check_result(1'b1, 21);
    leave_test_mode();
    check_left(threshold);
    check(large_setting === 1'b0 && large_changes == changes_before, "large changed");
    close_case("large_scan_low: a whole scan, test_en high then low, leaves large low");

    write_large(1'b1);
    check(large_setting === 1'b1, "large low before the reset");
    rst_n = 1'b0;
    #1;
    check(large_setting === 1'b0 && model.\large === 1'b0, "large high in reset");
    check(code === 6'd5, $sformatf("code %0d in reset", code));
    clocks(3);
    rst_n = 1'b1;
    clocks(3);
    check(large_setting === 1'b0 && model.\large === 1'b0, "large high after the release");
    check_left(5);
    thr_large = 1'b0;
    write_threshold(threshold);
    check(large_setting === 1'b0, "large high after the threshold write");
    close_case("large_reset: reset clears large at once, and it stays low after the release");

    // LEAVING TEST MODE
    // test_en passes two flops, so the scan answers on the third clock edge after it falls.
    clear_records();
    set_scan(20, 25, 1, 8);
    pattern_hits = '{8, 8, 8, 8, 8, 8};
    set_pattern(20, 1);
    rises_before = inject_rises;
    test_en = 1'b1;
    clocks(50);
    check(dut.state == SETTLE, $sformatf("state %0d before the exit", dut.state));
    test_en = 1'b0;
    clocks(3);
    check_left(threshold);
    check(done === 1'b0 && valid === 1'b0, "done or valid high");
    clocks(500);
    check(inject_rises == rises_before, "inject rose");
    close_case("exit_settle: idle, no inject, code back to the threshold, done and valid low");

    clear_records();
    test_en = 1'b1;
    await_inject(1'b1, 3000.0);
    await_inject(1'b1, 1100.0);
    #105;
    rises_before = inject_rises;
    abort_at = $realtime;
    test_en = 1'b0;
    await_inject(1'b0, 400.0);
    check($realtime - abort_at <= 61.0, $sformatf("inject fell %.0f ns after test_en", $realtime - abort_at));
    clocks(3);
    check_left(threshold);
    check(done === 1'b0 && valid === 1'b0, "done or valid high");
    clocks(500);
    check(inject_rises == rises_before, "inject rose");
    close_case("exit_inject_high: inject falls within three clocks, idle, no inject after");

    clear_records();
    test_en = 1'b1;
    await_inject(1'b1, 3000.0);
    await_inject(1'b0, 400.0);
    #305;
    rises_before = inject_rises;
    test_en = 1'b0;
    clocks(3);
    check_left(threshold);
    check(done === 1'b0 && valid === 1'b0, "done or valid high");
    clocks(500);
    check(inject_rises == rises_before, "inject rose");
    close_case("exit_injecting: between injections, idle, no inject after");

    // Drops test_en so that the scan sees it on the edge that would start code 21.
    clear_records();
    moved_on = 1'b0;
    test_en = 1'b1;
    clocks(4);
    left = 1000;
    while (!(dut.state == INJECTING && dut.last_injection && dut.timer == 7'd47) && left > 0) begin
      @(posedge clk);
      #1;
      left -= 1;
    end
    check(left > 0, "the last injection of code 20 was not found");
    #4;
    test_en = 1'b0;
    rises_before = inject_rises;
    repeat (4) begin
      @(posedge clk);
      #1;
      if (code === 6'd21) moved_on = 1'b1;
    end
    clocks(1);
    check(!moved_on, "code 21 was set");
    check_left(threshold);
    check(done === 1'b0 && valid === 1'b0, "done or valid high");
    clocks(500);
    check(inject_rises == rises_before, "inject rose");
    close_case("exit_code_boundary: on the edge between codes, idle, the next code not set");

    clear_records();
    pattern_hits = '{8, 0, 8, 8, 8, 8};
    set_pattern(20, 1);
    test_en = 1'b1;
    await_valid(30000.0);
    check(result === 6'd21, $sformatf("result %0d", result));
    await_inject(1'b1, 3000.0);
    #505;
    test_en = 1'b0;
    clocks(3);
    check_left(threshold);
    check(valid === 1'b0 && done === 1'b0, "valid or done high after an aborted scan");
    close_case("exit_after_valid: valid found at code 21, then test_en dropped, valid falls");

    clear_records();
    run_scan(80.0);
    check_visits(20, 1, 6);
    check_counts();
    check_result(1'b1, 21);
    leave_test_mode();
    close_case("restart: the next scan starts over at code 20 with fresh counts");

    rises_before = inject_rises;
    test_en = 1'b1;
    #20;
    test_en = 1'b0;
    clocks(4);
    check_left(threshold);
    check(done === 1'b0 && valid === 1'b0, "done or valid high");
    clocks(500);
    check(inject_rises == rises_before, "inject rose");
    close_case({"exit_idle: one clock of test_en from idle starts a scan that drops at once, ",
                "no inject, done and valid cleared"});

    // RESET DURING A SCAN
    clear_records();
    test_en = 1'b1;
    await_inject(1'b1, 3000.0);
    #50;
    rst_n = 1'b0;
    test_en = 1'b0;
    #1;
    check(inject === 1'b0, "inject high in reset");
    check(code === 6'd5, $sformatf("code %0d in reset", code));
    check(done === 1'b0 && valid === 1'b0 && count === 5'd0 && result === 6'd0, "outputs not cleared");
    clocks(3);
    rst_n = 1'b1;
    clocks(3);
    check_left(5);
    write_threshold(threshold);
    close_case("reset_in_scan: inject and outputs cleared at once, code back to 5");

    // FIGURES
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule


// RESET TEST
module logic_reset;

  logic       clk = 1'bx;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       test_en, thr_load, thr_large, hit;
  logic [5:0] thr_code, code_start, code_stop, code_step;
  logic [4:0] n_inject;
  logic [5:0] code, result;
  logic [4:0] count;
  logic       large_setting, inject, done, valid;

  always #10 if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  scan dut (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .thr_load(thr_load), .thr_code(thr_code),
      .thr_large(thr_large), .n_inject(n_inject), .code_start(code_start), .code_stop(code_stop),
      .code_step(code_step), .hit(hit), .code(code), .\large (large_setting), .inject(inject),
      .done(done), .result(result), .valid(valid), .count(count)
  );

  int unknowns = 0;

  task automatic count_unknowns(input string name);
    string names;
    int here;
    names = "";
    here = 0;
    if ($isunknown(code)) begin here += 1; names = {names, " code"}; end
    if ($isunknown(large_setting)) begin here += 1; names = {names, " large"}; end
    if ($isunknown(inject)) begin here += 1; names = {names, " inject"}; end
    if ($isunknown(done)) begin here += 1; names = {names, " done"}; end
    if ($isunknown(result)) begin here += 1; names = {names, " result"}; end
    if ($isunknown(valid)) begin here += 1; names = {names, " valid"}; end
    if ($isunknown(count)) begin here += 1; names = {names, " count"}; end
    unknowns += here;
    if (here == 0) $display("PASS %s", name);
    else $display("MISS %s: unknown%s", name, names);
  endtask

  task automatic drive_inputs(input bit test_mode);
    test_en = test_mode;
    thr_load = 1'b0;
    thr_code = 6'd9;
    thr_large = 1'b0;
    n_inject = 5'd8;
    code_start = 6'd0;
    code_stop = 6'd63;
    code_step = 6'd1;
    hit = 1'b0;
  endtask

  task automatic float_inputs();
    test_en = 1'bx;
    thr_load = 1'bx;
    thr_code = 'x;
    thr_large = 1'bx;
    n_inject = 'x;
    code_start = 'x;
    code_stop = 'x;
    code_step = 'x;
    hit = 1'bx;
  endtask

  initial begin
    // DRIVEN INPUTS, CLOCK STOPPED IN RESET
    drive_inputs(1'b0);
    #1 rst_n = 1'b0;
    #5;
    count_unknowns("reset_driven_no_clock: outputs known in reset before any clock edge");
    clk = 1'b0;
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #5;
    count_unknowns("reset_driven: outputs known 20 clocks after release");

    // DRIVEN INPUTS, TEST MODE HELD THROUGH RESET
    rst_n = 1'b0;
    drive_inputs(1'b1);
    repeat (5) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (150) @(posedge clk);
    #5;
    count_unknowns("reset_test_mode: outputs known 3 us into a scan started by the release");

    // UNKNOWN INPUTS AND CLOCK IN RESET
    // Tester pins are undriven before the tester sets them up. test_en and thr_load are
    // driven at release, since an unknown enable makes the state unknown by design, and the
    // scan settings and hit stay unknown, as nothing reads them outside test mode.
    clock_on = 1'b0;
    #20;
    rst_n = 1'b0;
    float_inputs();
    clk = 1'bx;
    #20;
    count_unknowns("reset_unknown_inputs: outputs known in reset with every input and the clock unknown");
    clk = 1'b0;
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    #5;
    test_en = 1'b0;
    thr_load = 1'b0;
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #5;
    count_unknowns("reset_unknown_settings: outputs known after release with the settings and hit unknown");

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
