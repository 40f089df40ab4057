// Self-checking testbench of ullscf_cal with a behavioural filter output and comparator.
`timescale 1ns / 1ps
`default_nettype none

module cal_bench;

  localparam real TCLK = 40.0;
  localparam real LSB_MV = 1.25;
  localparam int W0 = 150;
  localparam int W = 96;
  localparam int DONE_LIMIT = 1600;  // cycles from en rising, the specification's cal_cycles

  logic clk = 1'b0;
  logic en = 1'b0;
  logic q;
  logic [5:0] trim;
  logic short_in, swap, comp_en, cal_done;

  real out_offset_mv = 0.0;  // filter output offset at code 32
  real comp_offset_mv = 0.0;  // comparator offset at its own inputs, which the swap does not cross
  real out_mv, at_comp_mv;

  int failures = 0;  // every failed check
  int cases = 0;
  int case_failures;  // failed checks of the case being run
  string listed_misses[$];  // cases that fail through a known limit; still counted

  ullscf_cal #(.W0(W0), .W(W)) dut (
      .clk(clk),
      .en(en),
      .q(q),
      .trim(trim),
      .short_in(short_in),
      .swap(swap),
      .comp_en(comp_en),
      .cal_done(cal_done)
  );

  always #(TCLK / 2) clk = ~clk;

  // BEHAVIOURAL FILTER AND COMPARATOR
  always @* begin
    out_mv = (real'(trim) - 32.0) * LSB_MV + out_offset_mv;
    at_comp_mv = swap ? -out_mv : out_mv;
    q = (at_comp_mv + comp_offset_mv) > 0.0;
  end

  // CHECKS
  task automatic fail(input string what);
    $display("  FAIL %s", what);
    failures++;
    case_failures++;
  endtask

  function automatic bit unknown_outputs();
    logic [9:0] outputs;
    outputs = {trim, short_in, swap, comp_en, cal_done};
    return $isunknown(outputs);
  endfunction

  function automatic bit at_reset();
    return !unknown_outputs() && trim == 6'd32 && !short_in && !swap && !comp_en && !cal_done;
  endfunction

  task automatic expect_reset(input string when);
    if (!at_reset())
      fail($sformatf("%s: trim %0d short_in %b swap %b comp_en %b cal_done %b, not the reset values",
                     when, trim, short_in, swap, comp_en, cal_done));
  endtask

  // EXPECTED CODES
  // Each search is a plain successive approximation on the behavioural filter and comparator:
  // from code 0, each bit from the top is tried and kept unless the output, as the decision
  // sees it, is positive. A tie (the comparator's input exactly zero) reads as not positive at
  // the comparator, so search A keeps the bit and search B, whose decision is inverted, drops it.
  function automatic int plain_search(input real offset_mv, input real comparator_mv, input bit swapped);
    int code, trial;
    real out, seen;
    bit q;
    code = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = code | (1 << b);
      out = (real'(trial) - 32.0) * LSB_MV + offset_mv;
      seen = swapped ? -out : out;
      q = (seen + comparator_mv) > 0.0;
      if (!(q ^ swapped)) code = trial;
    end
    return code;
  endfunction

  // round((A + B) / 2), a half rounded up
  function automatic int expected_code(input real offset_mv, input real comparator_mv);
    return (plain_search(offset_mv, comparator_mv, 0) + plain_search(offset_mv, comparator_mv, 1) + 1) / 2;
  endfunction

  // ONE CALIBRATION
  // Runs from en rising. stop_after = 0 to 11 drops en 40 cycles after that strobe (0: in the
  // settling wait), 12 once the code is held, and checks the reset; FULL runs to the end.
  localparam int FULL = -1;

  task automatic drop_en(input string when);
    @(negedge clk) en = 1'b0;
    #1 expect_reset($sformatf("at once when en fell %s", when));
    repeat (3) @(posedge clk);
    #1 expect_reset($sformatf("with en held low after it fell %s", when));
  endtask

  task automatic calibrate(input real offset_mv, input real comparator_mv, input int stop_after);
    int edges = 0, first = -1, strobes = 0, done_edge = -1, decisions = 0;
    bit was_strobe = 0, warned_unknown = 0, checked_a = 0, warned_swap = 0, warned_short = 0;
    logic [5:0] held;
    int expected;
    out_offset_mv = offset_mv;
    comp_offset_mv = comparator_mv;
    @(negedge clk) en = 1'b1;
    while (edges < DONE_LIMIT + 200 && done_edge < 0) begin
      @(posedge clk);
      edges++;
      if (was_strobe) decisions++;
      #1;
      if (unknown_outputs()) begin
        if (!warned_unknown) fail($sformatf("unknown output at cycle %0d after en rose", edges));
        warned_unknown = 1;
        continue;
      end
      if (short_in && first < 0) first = edges;

      // swap high exactly from the sixth decision up to the twelfth; the first miss is counted
      if (swap != (decisions >= 6 && decisions < 12) && !warned_swap) begin
        fail($sformatf("swap %b after %0d decisions, at cycle %0d", swap, decisions, edges));
        warned_swap = 1;
      end

      // one strobe a decision, after W idle cycles
      if (comp_en) begin
        if (was_strobe) fail($sformatf("comp_en high for two cycles at cycle %0d", edges));
        else if (first < 0 || edges != first + W0 + strobes * (W + 1) + W)
          fail($sformatf("strobe %0d at cycle %0d, expected %0d", strobes + 1, edges, first + W0 + strobes * (W + 1) + W));
        strobes++;
      end
      was_strobe = comp_en;

      // search A's code, kept while search B runs
      if (decisions == 6 && !checked_a) begin
        checked_a = 1;
        if (dut.code_a != 6'(plain_search(offset_mv, comparator_mv, 0)))
          fail($sformatf("search A ended at code %0d, expected %0d", dut.code_a, plain_search(offset_mv, comparator_mv, 0)));
      end

      if (cal_done) done_edge = edges;
      if (short_in != (first > 0 && done_edge < 0) && !warned_short) begin
        fail($sformatf("short_in %b at cycle %0d", short_in, edges));
        warned_short = 1;
      end

      if (stop_after == 0 && first > 0 && edges == first + 40) begin
        drop_en("in the settling wait");
        return;
      end
      if (stop_after > 0 && stop_after < 12 && strobes == stop_after
          && edges == first + W0 + (stop_after - 1) * (W + 1) + W + 40) begin
        drop_en($sformatf("after strobe %0d", stop_after));
        return;
      end
    end

    if (first != 3) fail($sformatf("short_in rose at cycle %0d, not 3 (two-stage en synchroniser)", first));
    if (done_edge < 0) begin
      fail($sformatf("cal_done did not rise within %0d cycles", edges));
      return;
    end
    if (done_edge > DONE_LIMIT) fail($sformatf("cal_done rose at cycle %0d, after %0d", done_edge, DONE_LIMIT));
    if (strobes != 12) fail($sformatf("%0d strobes, not 12", strobes));

    // the final code is the mean of the two searches' codes, exactly
    expected = expected_code(offset_mv, comparator_mv);
    if (trim != 6'(expected))
      fail($sformatf("final code %0d, expected %0d (searches %0d and %0d)", trim, expected,
                     plain_search(offset_mv, comparator_mv, 0), plain_search(offset_mv, comparator_mv, 1)));
    else $display("  code %0d (searches %0d and %0d) after %0d cycles", trim,
                  plain_search(offset_mv, comparator_mv, 0), plain_search(offset_mv, comparator_mv, 1), done_edge);

    // held after done, comparator idle and unswapped
    held = trim;
    repeat (20) begin
      @(posedge clk);
      #1;
      if (!cal_done || short_in || comp_en || swap || trim !== held) begin
        fail($sformatf("not held after done: trim %0d cal_done %b short_in %b comp_en %b swap %b", trim, cal_done, short_in, comp_en, swap));
        break;
      end
    end
    if (stop_after == 12) drop_en("after cal_done");
  endtask

  // CASES
  task automatic begin_case(input string name);
    cases++;
    case_failures = 0;
    $display("case %s", name);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1 expect_reset("with en low before the case");
  endtask

  task automatic end_case(input string name, input bit known_limit = 0);
    if (case_failures == 0) $display("PASS %s", name);
    else if (known_limit) begin
      $display("MISS %s (known limit, counted)", name);
      listed_misses.push_back(name);
    end else $display("FAIL %s", name);
  endtask

  task automatic full_case(input string name, input real offset_mv, input real comparator_mv);
    begin_case(name);
    calibrate(offset_mv, comparator_mv, FULL);
    end_case(name);
  endtask

  task automatic restart_case(input string name, input int stop_after, input real first_offset_mv,
                              input real offset_mv, input real comparator_mv);
    begin_case(name);
    calibrate(first_offset_mv, -comparator_mv, stop_after);
    calibrate(offset_mv, comparator_mv, FULL);
    end_case(name);
  endtask

  initial begin
    // output offsets of both signs within the DAC's span (-38.75 to +40 mV at the output)
    full_case("offset_zero", 0.0, 0.0);
    full_case("offset_pos_7.1mV", 7.1, 0.0);
    full_case("offset_neg_7.1mV", -7.1, 0.0);
    full_case("offset_pos_33.3mV", 33.3, 0.0);
    full_case("offset_neg_30.4mV", -30.4, 0.0);
    full_case("offset_pos_39.4mV_span_edge", 39.4, 0.0);
    full_case("offset_neg_38.1mV_span_edge", -38.1, 0.0);

    // beyond the span: the code saturates and cal_done still rises
    full_case("offset_pos_60mV_saturates_at_0", 60.0, 0.0);
    full_case("offset_neg_60mV_saturates_at_63", -60.0, 0.0);
    full_case("offset_pos_35mV_comp_9mV_one_search_saturates", 35.2, 9.0);
    full_case("offset_neg_34mV_comp_neg_9mV_one_search_saturates", -34.3, -9.0);

    // exact ties at a decision (search A keeps the bit, search B drops it), and codes whose sum
    // is odd, so that the mean's half is rounded up
    full_case("tie_in_both_searches_odd_sum", 5.0, 0.0);
    full_case("tie_in_search_a_only_odd_sum", -9.5, -5.5);
    full_case("tie_in_search_b_only_odd_sum", -9.0, -4.0);
    full_case("tie_in_search_b_only_even_sum", -9.5, -4.5);
    full_case("odd_sum_no_tie", -10.0, -6.0);

    // comparator offsets of both signs, so each search's code is in turn the larger
    full_case("comp_pos_9mV", 0.3, 9.0);
    full_case("comp_neg_9mV", 0.3, -9.0);
    full_case("comp_pos_2.6mV_offset_neg", -12.2, 2.6);
    full_case("comp_neg_3.1mV_offset_pos", 5.3, -3.1);
    full_case("comp_pos_9mV_offset_pos", 5.3, 9.0);
    full_case("comp_neg_9mV_offset_neg", -12.2, -9.0);

    // en dropped and raised again: a clean restart with other offsets
    restart_case("restart_in_settling", 0, 20.6, -7.1, 4.4);
    restart_case("restart_in_search_a", 3, 20.6, -7.1, 4.4);
    restart_case("restart_in_search_b", 9, -20.6, 7.1, -4.4);
    restart_case("restart_after_done", 12, 20.6, -13.7, 6.3);

    // en held low: nothing moves
    begin_case("en_held_low");
    repeat (2000) begin
      @(posedge clk);
      #1;
      if (!at_reset()) begin
        expect_reset("with en held low");
        break;
      end
    end
    end_case("en_held_low");

    $display("cases run %0d, listed misses %0d", cases, listed_misses.size());
    foreach (listed_misses[i]) $display("listed miss %s", listed_misses[i]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
