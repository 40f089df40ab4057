// Wrapper of ullscf_cal for ngspice d_cosim with Icarus: one input and one output vector.
`timescale 1ps / 1ps
`default_nettype none

module ullscf_cal_cosim (
    input  wire [2:0] din,  // {q, en, clk}
    output wire [9:0] dout  // {cal_done, comp_en, swap, short_in, trim[5:0]}
);

  ullscf_cal cal (
      .clk(din[0]),
      .en(din[1]),
      .q(din[2]),
      .trim(dout[5:0]),
      .short_in(dout[6]),
      .swap(dout[7]),
      .comp_en(dout[8]),
      .cal_done(dout[9])
  );

endmodule

`default_nettype wire
