// Runs the model with the real ullscf_cal: the calibration from en rising, or tones with trim 32.
`timescale 1ns / 1ps
`default_nettype none

// +mode=cal      en rises at cycle 4 with the input at common mode; prints the output at the
//                first decision, the cycles to cal_done and the output 400 cycles after it,
//                and writes one line a cycle to +trace (cycle, trim, output in V, swap, q)
// +mode=tones    en low (trim 32), +count cycles of the input sum of +tones (f1 a1 f2 a2 ...,
//                Hz and V differential peak, at most four); writes the output at the end of
//                each p1 to +trace (cycle, output in V)
// The model's parameters come from model_params.svh in the include path, written by
// tools/model_bench.py.
module ullscf_model_tb;

  localparam real TCLK = 40.0;  // ns
  localparam real THIGH = 19.2;  // 48 % duty
  localparam int SETTLE_AFTER_DONE = 400;
  localparam int CAL_TIMEOUT = 4000;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic q;
  logic [5:0] trim;
  logic short_in, swap, comp_en, cal_done;
  real vin = 0.0;
  real vout;

  string mode, trace_path;
  int trace;
  int cycle = 0;
  int count;
  real freq[4], amp[4];
  int tones = 0;

  ullscf_cal cal (
      .clk(clk),
      .en(en),
      .q(q),
      .trim(trim),
      .short_in(short_in),
      .swap(swap),
      .comp_en(comp_en),
      .cal_done(cal_done)
  );

  ullscf_model #(
`include "model_params.svh"
  ) model (
      .clk(clk),
      .vin(vin),
      .short_in(short_in),
      .trim(trim),
      .swap(swap),
      .comp_en(comp_en),
      .q(q),
      .vout(vout)
  );

  // CLOCK: p1 (high) from 10 ns, as in the transistor benches
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #THIGH clk = 1'b0;
      #(TCLK - THIGH);
    end
  end

  always @(posedge clk) cycle++;

  // INPUT: updated just before each end of p1, where the model samples it
  always @(posedge clk) begin
    real t, sum;
    #(THIGH - 0.01);
    t = $realtime * 1e-9 + 0.01e-9;
    sum = 0.0;
    for (int i = 0; i < tones; i++) sum += amp[i] * $sin(2.0 * 3.14159265358979 * freq[i] * t);
    vin = sum;
  end

  task automatic read_tones();
    string spec;
    int n;
    if (!$value$plusargs("tones=%s", spec)) $fatal(1, "tones mode needs +tones=f1,a1,...");
    n = $sscanf(spec, "%g,%g,%g,%g,%g,%g,%g,%g", freq[0], amp[0], freq[1], amp[1], freq[2],
                amp[2], freq[3], amp[3]);
    if (n < 2 || n % 2) $fatal(1, "+tones=%s: give frequency and amplitude pairs", spec);
    tones = n / 2;
  endtask

  initial begin
    int start, done_cycle;
    real before_mv;
    bit seen_decision;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "give +mode=cal or +mode=tones");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "give +trace=FILE");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_path);

    if (mode == "cal") begin
      repeat (4) @(posedge clk);
      #1 en = 1'b1;
      start = cycle;
      seen_decision = 1'b0;
      while (!cal_done) begin
        @(negedge clk);
        #0.1;
        if (comp_en && !seen_decision) begin
          before_mv = 1e3 * vout;
          seen_decision = 1'b1;
        end
        $fwrite(trace, "%0d %0d %.9e %0d %0d %0d\n", cycle, trim, vout, swap, comp_en, q);
        if (cycle - start > CAL_TIMEOUT) $fatal(1, "cal_done did not rise in %0d cycles", CAL_TIMEOUT);
      end
      done_cycle = cycle;
      repeat (SETTLE_AFTER_DONE) begin
        @(negedge clk);
        #0.1;
        $fwrite(trace, "%0d %0d %.9e %0d %0d %0d\n", cycle, trim, vout, swap, comp_en, q);
      end
      if (!seen_decision) $fatal(1, "no decision was taken");
      $display("offset_before_mv = %.4f", before_mv);
      $display("offset_after_signed_mv = %.4f", 1e3 * vout);
      $display("offset_after_mv = %.4f", 1e3 * (vout < 0.0 ? -vout : vout));
      $display("cal_cycles = %0d", done_cycle - start);
      $display("final_code = %0d", trim);
    end else if (mode == "tones") begin
      read_tones();
      if (!$value$plusargs("count=%d", count) || count < 1) $fatal(1, "tones mode needs +count=N");
      repeat (count) begin
        @(negedge clk);
        #0.1;
        $fwrite(trace, "%0d %.12e\n", cycle, vout);
      end
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
    $fclose(trace);
    $finish;
  end

endmodule

`default_nettype wire
