`timescale 1ns / 1ps

module cotar_seq_tb;

  // REQUIRED SEQUENCE
  localparam int SAMPLE_CYCLES   = 35;
  localparam int TOP_LEAD_CYCLES = 1;
  localparam int GAP_CYCLES      = 3;
  localparam int AMPLIFY_CYCLES  = 39;
  localparam int CONVERSION_CYCLES = SAMPLE_CYCLES + GAP_CYCLES + AMPLIFY_CYCLES + GAP_CYCLES;
  localparam real PERIOD_NS  = 5.0;
  localparam real MIN_GAP_NS = 10.0;
  localparam real MAX_ERROR_V = 1.0e-3;  // 0.1% of 1 V
  localparam real INPUT_SPAN_V = 0.5;    // differential input, centred on zero

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       start = 1'b0;
  logic [7:0] wake_count = '0;
  logic [7:0] burst_length = '0;
  logic       en, sample_top, sample_bottom, amplify, done, busy;

  real vin = 0.0;
  real vout, vcm, idd_ua;

  cotar_seq dut (.*);

  cotar_model model (
    .en(en),
    .sample(sample_top),
    .amplify(amplify),
    .vin(vin),
    .vout(vout),
    .vcm(vcm),
    .idd_ua(idd_ua)
  );

  edge_log log_en (.signal(en));
  edge_log log_busy (.signal(busy));
  edge_log log_top (.signal(sample_top));
  edge_log log_bottom (.signal(sample_bottom));
  edge_log log_amplify (.signal(amplify));
  edge_log log_done (.signal(done));

  always #(PERIOD_NS / 2) clk = ~clk;

  // INPUT
  // A new input every cycle, so a sample taken on the wrong edge is caught.
  always @(negedge clk) vin = INPUT_SPAN_V * ($urandom_range(100000) / 100000.0 - 0.5);

  // STAGE RECORD
  real taken_vin[$];   // at each fall of sample_top
  real done_vout[$];   // at each rise of done

  always @(negedge sample_top) taken_vin.push_back(vin);
  always @(posedge done) done_vout.push_back(vout);

  // CHECK BOOKKEEPING
  int failures = 0;
  int case_checks;
  int case_failures;
  string case_name;

  function automatic void check(bit ok, string what);
    case_checks++;
    if (!ok) begin
      case_failures++;
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  function automatic int cycles(real from_ns, real to_ns);
    real span = (to_ns - from_ns) / PERIOD_NS;
    return (span >= 0.0) ? $rtoi(span + 0.5) : -$rtoi(0.5 - span);
  endfunction

  // CYCLE INVARIANTS
  // Sampled mid-cycle, where every registered output is settled. The reduction stands in for
  // $isunknown, which Icarus 13 answers with 1 for any concatenation.
  int overlap_cycles;
  int idle_activity_cycles;
  int busy_mismatch_cycles;
  int unknown_cycles;
  int sleep_current_cycles;

  always @(negedge clk) if (!rst) begin
    if ((sample_top || sample_bottom) && amplify) overlap_cycles++;
    if (!en && (sample_top || sample_bottom || amplify || done)) idle_activity_cycles++;
    if (busy !== en) busy_mismatch_cycles++;
    if ((^{en, sample_top, sample_bottom, amplify, done, busy}) === 1'bx) unknown_cycles++;
    if (!en && idd_ua != model.sleep_ua) sleep_current_cycles++;
  end

  // BURST CASES
  int  pokes[$];  // cycles after start at which start is pulsed again, with new settings
  real start_ns;

  function automatic bit poked(int offset);
    foreach (pokes[i]) if (pokes[i] == offset) return 1'b1;
    return 1'b0;
  endfunction

  task automatic clear_logs();
    log_en.clear();
    log_busy.clear();
    log_top.clear();
    log_bottom.clear();
    log_amplify.clear();
    log_done.clear();
    overlap_cycles = 0;
    idle_activity_cycles = 0;
    busy_mismatch_cycles = 0;
    unknown_cycles = 0;
    sleep_current_cycles = 0;
    taken_vin.delete();
    done_vout.delete();
  endtask

  task automatic run_burst(input string name, input int wake, input int burst,
                           input bit hold_start = 1'b0, input int idle_cycles = 5);
    int conversions = (burst == 0) ? 1 : burst;
    int wait_cycles = (wake == 0) ? 1 : wake;
    int length = wait_cycles + conversions * CONVERSION_CYCLES;
    int judged;

    case_name = name;
    case_checks = 0;
    case_failures = 0;
    clear_logs();

    wake_count = 8'(wake);
    burst_length = 8'(burst);
    start = 1'b1;
    @(posedge clk);
    start_ns = $realtime;

    for (int offset = 1; offset <= length + idle_cycles; offset++) begin
      @(negedge clk);
      start = hold_start && offset <= length;
      // New settings with each poke, which the running burst must not take
      if (poked(offset)) begin
        start = 1'b1;
        wake_count = 8'($urandom);
        burst_length = 8'($urandom);
      end
    end
    start = 1'b0;
    @(negedge clk);

    check_burst(conversions, wait_cycles);
    check_stage(judged);
    $display("case %-28s wake %3d burst %3d: %4d checks, %0d failed, %0d outputs judged",
             name, wake, burst, case_checks, case_failures, judged);
  endtask

  task automatic check_burst(input int conversions, input int wait_cycles);
    int count;
    real sample_end_ns;

    check(log_en.rise.size() == 1 && log_en.fall.size() == 1, "en rises and falls once");
    check(log_en.rise.size() > 0 && log_en.rise[0] == start_ns, "en rises on the edge that takes start");
    check(log_busy.rise.size() == 1 && log_busy.fall.size() == 1, "busy rises and falls once");
    check(log_top.rise.size() == conversions && log_top.fall.size() == conversions,
          $sformatf("%0d sample_top pulses for %0d conversions", log_top.rise.size(), conversions));
    check(log_bottom.rise.size() == conversions && log_bottom.fall.size() == conversions,
          $sformatf("%0d sample_bottom pulses for %0d conversions", log_bottom.rise.size(), conversions));
    check(log_amplify.rise.size() == conversions && log_amplify.fall.size() == conversions,
          $sformatf("%0d amplify pulses for %0d conversions", log_amplify.rise.size(), conversions));
    check(log_done.rise.size() == conversions,
          $sformatf("%0d done pulses for %0d conversions", log_done.rise.size(), conversions));
    check(overlap_cycles == 0, $sformatf("sample and amplify together in %0d cycles", overlap_cycles));
    check(idle_activity_cycles == 0, $sformatf("phase outputs with en low in %0d cycles", idle_activity_cycles));
    check(busy_mismatch_cycles == 0, $sformatf("busy differs from en in %0d cycles", busy_mismatch_cycles));
    check(unknown_cycles == 0, $sformatf("unknown outputs in %0d cycles", unknown_cycles));

    count = conversions;
    if (log_top.rise.size() < count) count = log_top.rise.size();
    if (log_top.fall.size() < count) count = log_top.fall.size();
    if (log_bottom.rise.size() < count) count = log_bottom.rise.size();
    if (log_bottom.fall.size() < count) count = log_bottom.fall.size();
    if (log_amplify.rise.size() < count) count = log_amplify.rise.size();
    if (log_amplify.fall.size() < count) count = log_amplify.fall.size();
    if (log_done.rise.size() < count) count = log_done.rise.size();
    if (log_done.fall.size() < count) count = log_done.fall.size();
    if (log_en.rise.size() == 0 || log_en.fall.size() == 0) count = 0;

    if (count > 0)
      check(cycles(log_en.rise[0], log_bottom.rise[0]) == wait_cycles,
            $sformatf("first phase 1 %0d cycles after en, not %0d",
                      cycles(log_en.rise[0], log_bottom.rise[0]), wait_cycles));

    for (int k = 0; k < count; k++) begin
      string at = $sformatf("conversion %0d", k);

      check(cycles(log_bottom.rise[k], log_bottom.fall[k]) == SAMPLE_CYCLES,
            $sformatf("%s: phase 1 lasts %0d cycles", at, cycles(log_bottom.rise[k], log_bottom.fall[k])));
      check(log_top.rise[k] == log_bottom.rise[k], $sformatf("%s: sample_top rises with sample_bottom", at));
      check(log_top.fall[k] < log_bottom.fall[k]
            && cycles(log_top.fall[k], log_bottom.fall[k]) == TOP_LEAD_CYCLES,
            $sformatf("%s: sample_top falls %0d cycles before sample_bottom", at,
                      cycles(log_top.fall[k], log_bottom.fall[k])));

      sample_end_ns = (log_top.fall[k] > log_bottom.fall[k]) ? log_top.fall[k] : log_bottom.fall[k];
      check(cycles(log_bottom.fall[k], log_amplify.rise[k]) == GAP_CYCLES,
            $sformatf("%s: %0d cycles from phase 1 to phase 2", at,
                      cycles(log_bottom.fall[k], log_amplify.rise[k])));
      check(log_amplify.rise[k] - sample_end_ns >= MIN_GAP_NS,
            $sformatf("%s: %.2f ns from phase 1 to phase 2", at, log_amplify.rise[k] - sample_end_ns));

      check(cycles(log_amplify.rise[k], log_amplify.fall[k]) == AMPLIFY_CYCLES,
            $sformatf("%s: phase 2 lasts %0d cycles", at, cycles(log_amplify.rise[k], log_amplify.fall[k])));
      check(cycles(log_amplify.fall[k], log_done.rise[k]) == 0
            && cycles(log_done.rise[k], log_done.fall[k]) == 1,
            $sformatf("%s: done is one cycle at the end of phase 2", at));

      if (k + 1 < conversions && k + 1 < log_bottom.rise.size()) begin
        real next_ns = (log_top.rise[k + 1] < log_bottom.rise[k + 1]) ? log_top.rise[k + 1] : log_bottom.rise[k + 1];
        check(cycles(log_amplify.fall[k], log_bottom.rise[k + 1]) == GAP_CYCLES,
              $sformatf("%s: %0d cycles from phase 2 to the next phase 1", at,
                        cycles(log_amplify.fall[k], log_bottom.rise[k + 1])));
        check(next_ns - log_amplify.fall[k] >= MIN_GAP_NS,
              $sformatf("%s: %.2f ns from phase 2 to the next phase 1", at, next_ns - log_amplify.fall[k]));
      end
    end

    if (count == conversions)
      check(cycles(log_amplify.fall[count - 1], log_en.fall[0]) == GAP_CYCLES,
            $sformatf("en falls %0d cycles after the last phase 2",
                      cycles(log_amplify.fall[count - 1], log_en.fall[0])));
  endtask

  // STAGE OUTPUT
  // A conversion whose phase 2 starts before the model's wake time is left out, because the
  // amplifier is still parked then and a short wake count is the user's choice.
  task automatic check_stage(output int judged);
    judged = 0;
    check(sleep_current_cycles == 0,
          $sformatf("supply current differs from the sleep current in %0d cycles with en low", sleep_current_cycles));
    check(taken_vin.size() == log_top.fall.size() && done_vout.size() == log_done.rise.size(),
          "one input sample and one output for each conversion");
    if (log_en.rise.size() == 0) return;

    for (int k = 0; k < taken_vin.size() && k < done_vout.size() && k < log_amplify.rise.size(); k++) begin
      real error = done_vout[k] - 2.0 * taken_vin[k];
      if (log_amplify.rise[k] - log_en.rise[0] < model.wake_ns) continue;
      judged++;
      check(error <= MAX_ERROR_V && error >= -MAX_ERROR_V,
            $sformatf("conversion %0d: output %.6f V for an input of %.6f V", k, done_vout[k], taken_vin[k]));
    end
  endtask

  // RESET DURING A BURST
  task automatic reset_in_burst();
    case_name = "reset in phase 2";
    case_checks = 0;
    case_failures = 0;
    clear_logs();

    wake_count = 8'd2;
    burst_length = 8'd3;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (2 + SAMPLE_CYCLES + GAP_CYCLES + 10) @(negedge clk);
    check(amplify === 1'b1, "in phase 2 before reset");

    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    check({en, sample_top, sample_bottom, amplify, done, busy} === '0, "every output low one cycle into reset");
    clear_logs();
    repeat (CONVERSION_CYCLES) @(negedge clk);
    check(log_en.rise.size() == 0 && en === 1'b0 && busy === 1'b0, "stays idle after reset");
    $display("case %-28s wake %3d burst %3d: %4d checks, %0d failed", case_name, 2, 3, case_checks, case_failures);
  endtask

  // SEQUENCE
  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("cotar_seq_tb.vcd");
      $dumpvars(0, cotar_seq_tb);
    end

    repeat (4) @(negedge clk);
    rst = 1'b0;
    repeat (2) @(negedge clk);

    pokes.delete();
    run_burst("single", 1, 1);
    run_burst("wake zero", 0, 1);
    run_burst("burst zero", 2, 0);
    run_burst("wake 255", 255, 2);
    run_burst("short burst", 5, 3);
    run_burst("long wake", 100, 6);
    run_burst("back to back", 1, 1, 1'b0, 0);
    run_burst("restart at once", 3, 2, 1'b0, 0);
    run_burst("full burst", 1, 255);

    // wake, phase 1, top lead, gap, phase 2, done, last gap, last edge
    pokes = '{1, 17, 17 + SAMPLE_CYCLES - 1, 17 + SAMPLE_CYCLES + 1, 17 + SAMPLE_CYCLES + 20,
              17 + SAMPLE_CYCLES + GAP_CYCLES + AMPLIFY_CYCLES, 17 + 4 * CONVERSION_CYCLES - 1,
              17 + 4 * CONVERSION_CYCLES};
    run_burst("start pulses while busy", 17, 4);
    pokes.delete();
    run_burst("start held while busy", 3, 2, 1'b1);

    reset_in_burst();
    run_burst("after reset", 4, 2);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("error: the bench did not finish");
    $fatal(1);
  end

endmodule
