// Reset test of ullscf_cal: no output unknown from power-up with en low, nor after en rises.
`timescale 1ns / 1ps
`default_nettype none

module cal_reset;

  localparam real TCLK = 40.0;
  localparam int W0 = 150;
  localparam int W = 96;

  logic clk = 1'b0;
  logic en;  // unknown until driven, as at power-up
  logic q;
  logic [5:0] trim;
  logic short_in, swap, comp_en, cal_done;

  bit unknown[5];  // trim, short_in, swap, comp_en, cal_done: seen unknown where they must not be
  string names[5] = '{"trim", "short_in", "swap", "comp_en", "cal_done"};
  int cycles = 0;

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

  // one output at a time: Icarus 13 gives $isunknown of a concatenation as 1
  task automatic look(input string when);
    bit now[5];
    now[0] = $isunknown(trim);
    now[1] = $isunknown(short_in);
    now[2] = $isunknown(swap);
    now[3] = $isunknown(comp_en);
    now[4] = $isunknown(cal_done);
    foreach (now[i])
      if (now[i] && !unknown[i]) begin
        $display("  unknown %s %s", names[i], when);
        unknown[i] = 1;
      end
  endtask

  initial begin
    int total;
    // POWER-UP WITH EN LOW
    // The comparator's output is unknown until its first strobe; the reset must not need it.
    q = 1'bx;
    en = 1'b0;
    @(posedge clk);
    #1 look("one clock after power-up with en low");
    repeat (200) begin
      @(posedge clk);
      #1 look("with en held low");
    end

    // EN RISES: a whole calibration, a decision alternating in sign, then the held code
    q = 1'b0;
    @(negedge clk) en = 1'b1;
    repeat (1600) begin
      @(posedge clk);
      cycles++;
      #1 look($sformatf("%0d cycles after en rose", cycles));
      if (comp_en) q = ~q;
    end
    if (cal_done !== 1'b1) $display("  cal_done is %b 1600 cycles after en rose", cal_done);

    total = 0;
    foreach (unknown[i]) total += unknown[i];
    $display("reset_unknown = %0d", total);
    $finish;
  end

endmodule

`default_nettype wire
