// Polarity and timing check of ullscf_cal against a behavioural filter output and comparator.
`timescale 1ns / 1ps

module cal_check;

  localparam real TCLK = 40.0;
  localparam real LSB_MV = 1.25;
  localparam int W0 = 150;
  localparam int W = 96;

  logic clk = 1'b0;
  logic en;  // unknown until the first reset, as at power-up
  logic q;
  logic [5:0] trim;
  logic short_in, swap, comp_en, cal_done;

  real out_offset_mv;  // filter output offset at code 32
  real comp_offset_mv;  // comparator offset, referred to its own inputs
  real out_mv, at_comp_mv;
  int failures = 0;
  int cases = 0;

  ullscf_cal #(.W0(W0), .W(W)) dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // BEHAVIOURAL FILTER AND COMPARATOR
  always @* begin
    out_mv = (real'(trim) - 32.0) * LSB_MV + out_offset_mv;
    at_comp_mv = swap ? -out_mv : out_mv;
    q = (at_comp_mv + comp_offset_mv) > 0.0;
  end

  // RESET
  // Icarus 13 gives $isunknown of a concatenation as 1, so it looks at one vector
  task automatic check_reset();
    logic [9:0] outputs;
    outputs = {trim, short_in, swap, comp_en, cal_done};
    if ($isunknown(outputs)) begin
      $display("FAIL reset: unknown output %b", outputs);
      failures++;
    end else if (trim != 6'd32 || short_in || swap || comp_en || cal_done) begin
      $display("FAIL reset: trim %0d short_in %b swap %b comp_en %b cal_done %b", trim, short_in, swap, comp_en, cal_done);
      failures++;
    end
  endtask

  // REFERENCE SEARCH
  function automatic int search(input real offset_mv, input real comparator_mv, input bit swapped);
    int code = 0;
    for (int b = 5; b >= 0; b--) begin
      int trial = code | (1 << b);
      real out = (real'(trial) - 32.0) * LSB_MV + offset_mv;
      bit raw = ((swapped ? -out : out) + comparator_mv) > 0.0;
      if (!(raw ^ swapped)) code = trial;
    end
    return code;
  endfunction

  // ONE CALIBRATION
  task automatic run_case(input real offset_mv, input real comparator_mv);
    int edges, first, strobes, ideal, expected;
    int strobe_edge[12];
    bit swap_seen;
    out_offset_mv = offset_mv;
    comp_offset_mv = comparator_mv;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1 check_reset();
    @(negedge clk) en = 1'b1;
    edges = 0;
    strobes = 0;
    first = -1;
    swap_seen = 0;
    while (!cal_done && edges < 2000) begin
      @(posedge clk);
      edges++;
      #1;
      if (short_in && first < 0) first = edges;
      if (comp_en) begin
        if (strobes < 12) strobe_edge[strobes] = edges;
        strobes++;
        if (swap != (strobes > 6)) begin
          $display("FAIL swap %b at strobe %0d", swap, strobes);
          failures++;
        end
      end
    end
    cases++;
    // the code that zeroes the output, rounded, clipped to the DAC's range
    ideal = $rtoi(32.0 - offset_mv / LSB_MV + 32.5) - 32;
    if (ideal < 0) ideal = 0;
    if (ideal > 63) ideal = 63;
    expected = (search(offset_mv, comparator_mv, 0) + search(offset_mv, comparator_mv, 1) + 1) / 2;
    if (!cal_done || strobes != 12 || int'(trim) != expected || edges > 1600 || (int'(trim) - ideal) > 1 || (ideal - int'(trim)) > 1) begin
      $display("FAIL offset %6.2f mV comparator %6.2f mV: code %0d, expected %0d, ideal %0d, %0d strobes, done after %0d cycles",
               offset_mv, comparator_mv, trim, expected, ideal, strobes, edges);
      failures++;
    end
    // strobe n is in the cycle that starts W0 + (n-1)*(W+1) + W edges after short_in rose,
    // and short_in rises at the third edge with en high (two-stage synchroniser)
    if (first != 3) begin
      $display("FAIL short_in rose at edge %0d, not 3", first);
      failures++;
    end
    for (int n = 0; n < 12 && n < strobes; n++) begin
      if (strobe_edge[n] != first + W0 + n * (W + 1) + W) begin
        $display("FAIL strobe %0d at edge %0d, expected %0d", n + 1, strobe_edge[n], first + W0 + n * (W + 1) + W);
        failures++;
      end
    end
    repeat (5) @(posedge clk);
    #1;
    if (!cal_done || short_in || comp_en || trim != dut.trim) begin
      $display("FAIL not held after done");
      failures++;
    end
  endtask

  initial begin
    static real offsets[7] = '{-30.4, -7.1, -0.6, 0.0, 0.7, 12.9, 33.3};
    static real comparators[5] = '{-9.0, -2.6, 0.0, 3.1, 9.0};
    // en low resets at once, with no clock edge
    #1 en = 1'b0;
    #2 check_reset();
    foreach (offsets[i]) foreach (comparators[j]) run_case(offsets[i], comparators[j]);
    // en dropped in the middle of a search must reset at once
    @(negedge clk) en = 1'b0;
    #1 check_reset();
    $display("cal_check_cases = %0d", cases);
    $display("cal_check_failures = %0d", failures);
    if (failures != 0) $fatal(1, "cal_check: %0d failures", failures);
    $finish;
  end

endmodule
