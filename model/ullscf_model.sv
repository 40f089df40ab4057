// Real-number model of the ullscf analog core: five integrators, the trim DAC and the comparator.
`timescale 1ns / 1ps
`default_nettype none

// Every voltage is differential (p less n) and every capacitor the mean of its two sides. An
// integrator is taken as its single-ended equivalent: summing node x, output vo, feedback cap
// cf between them. Its amplifier holds x = g(vo), the summing-node voltage it needs to hold
// vo: g(vo) = g0 + g1 vo + ... + g5 vo^5, fitted from the OTA's DC sweep, so g0 is its input
// offset and g1 is 1/A at zero swing. A branch samples its source against the output common
// mode in its source's phase and moves both plates to the input common mode in its own, so in
// its transfer it brings charge -c s u (source u, sign s) and leaves with c x. A bridge joins
// the summing node to another output all the time and carries c (x + s v). Charge on each
// summing node is conserved across every half-step.
module ullscf_model #(
    // feedback capacitors (F)
    parameter real CF1 = 1.77546e-12,
    parameter real CF2 = 6.4308e-13,
    parameter real CF3 = 1.6776e-12,
    parameter real CF4 = 4.7532e-13,
    parameter real CF5 = 5.592e-13,
    // INT1: input, damping, from INT2, bridge from INT3
    parameter real CIN1 = 4.0542e-13,
    parameter real CD1 = 3.6348e-13,
    parameter real C21 = 5.1726e-13,
    parameter real CB31 = 1.6776e-13,
    // INT2: from INT1 and INT3
    parameter real C12 = 1.1184e-13,
    parameter real C32 = 1.1184e-13,
    // INT3: from INT2 and INT4, bridges from INT1 and INT5
    parameter real C23 = 3.3552e-13,
    parameter real C43 = 2.9358e-13,
    parameter real CB13 = 1.1184e-13,
    parameter real CB53 = 3.2154e-13,
    // INT4: from INT3 and INT5
    parameter real C34 = 1.1184e-13,
    parameter real C54 = 1.2582e-13,
    // INT5: from INT4, damping, bridge from INT3
    parameter real C45 = 1.2582e-13,
    parameter real CD5 = 1.1184e-13,
    parameter real CB35 = 1.1184e-13,
    // amplifier curves g(vo) (V), one row an integrator; default: 80 dB, no offset
    parameter real G1_0 = 0.0, G1_1 = 1e-4, G1_2 = 0.0, G1_3 = 0.0, G1_4 = 0.0, G1_5 = 0.0,
    parameter real G2_0 = 0.0, G2_1 = 1e-4, G2_2 = 0.0, G2_3 = 0.0, G2_4 = 0.0, G2_5 = 0.0,
    parameter real G3_0 = 0.0, G3_1 = 1e-4, G3_2 = 0.0, G3_3 = 0.0, G3_4 = 0.0, G3_5 = 0.0,
    parameter real G4_0 = 0.0, G4_1 = 1e-4, G4_2 = 0.0, G4_3 = 0.0, G4_4 = 0.0, G4_5 = 0.0,
    parameter real G5_0 = 0.0, G5_1 = 1e-4, G5_2 = 0.0, G5_3 = 0.0, G5_4 = 0.0, G5_5 = 0.0,
    // trim DAC: charge into INT1's summing node a clock at code 32, and each bit's weight (C)
    parameter real QDAC32 = 0.0,
    parameter real WDAC0 = -1.0e-17,
    parameter real WDAC1 = -2.0e-17,
    parameter real WDAC2 = -4.0e-17,
    parameter real WDAC3 = -8.0e-17,
    parameter real WDAC4 = -1.6e-16,
    parameter real WDAC5 = -3.2e-16,
    // comparator: threshold on the output (V) and the sign of q for an output above it,
    // in swap states 0 and 1
    parameter real TH0 = 0.0,
    parameter real TH1 = 0.0,
    parameter int SIGN0 = 1,
    parameter int SIGN1 = -1
) (
    input  logic       clk,       // high in p1
    input  real        vin,       // differential input, sampled at the end of p1
    input  logic       short_in,
    input  logic [5:0] trim,
    input  logic       swap,
    input  logic       comp_en,
    output logic       q,
    output real        vout       // INT5, held through p1
);

  localparam int ITERATIONS = 200;
  localparam real TOLERANCE = 1e-12;

  real v1 = 0.0, v2 = 0.0, v3 = 0.0, v4 = 0.0, v5 = 0.0;  // outputs
  real x1, x2, x3, x4, x5;  // summing nodes
  real u_in = 0.0;  // input sampled at the end of p1

  // AMPLIFIERS
  function automatic real poly(input real vo, input real c0, input real c1, input real c2,
                               input real c3, input real c4, input real c5);
    return c0 + vo * (c1 + vo * (c2 + vo * (c3 + vo * (c4 + vo * c5))));
  endfunction

  function automatic real g1(input real vo); return poly(vo, G1_0, G1_1, G1_2, G1_3, G1_4, G1_5); endfunction
  function automatic real g2(input real vo); return poly(vo, G2_0, G2_1, G2_2, G2_3, G2_4, G2_5); endfunction
  function automatic real g3(input real vo); return poly(vo, G3_0, G3_1, G3_2, G3_3, G3_4, G3_5); endfunction
  function automatic real g4(input real vo); return poly(vo, G4_0, G4_1, G4_2, G4_3, G4_4, G4_5); endfunction
  function automatic real g5(input real vo); return poly(vo, G5_0, G5_1, G5_2, G5_3, G5_4, G5_5); endfunction

  function automatic bit close(input real a, input real b);
    return (a > b ? a - b : b - a) < TOLERANCE;
  endfunction

  // TRIM DAC
  function automatic real dac_charge(input logic [5:0] code);
    real q_total;
    q_total = QDAC32;
    q_total += (real'(code[0]) - 0.0) * WDAC0;
    q_total += (real'(code[1]) - 0.0) * WDAC1;
    q_total += (real'(code[2]) - 0.0) * WDAC2;
    q_total += (real'(code[3]) - 0.0) * WDAC3;
    q_total += (real'(code[4]) - 0.0) * WDAC4;
    q_total += (real'(code[5]) - 1.0) * WDAC5;
    return q_total;
  endfunction

  initial begin
    x1 = g1(0.0);
    x2 = g2(0.0);
    x3 = g3(0.0);
    x4 = g4(0.0);
    x5 = g5(0.0);
    q = 1'b0;
    vout = 0.0;
  end

  // END OF P1: INT2 AND INT4 TRANSFER, THE COMPARATOR DECIDES
  // Neither has a bridge, so each stands alone: its new output solves
  // cf (g(vo') - vo') + (sum c) g(vo') = cf (x - vo) - sum c s u.
  always @(negedge clk) begin
    real charge2, charge4, vo2, vo4, next2, next4;
    bit settled;
    settled = 1'b0;
    charge2 = CF2 * (x2 - v2) - (C12 * v1 - C32 * v3);
    charge4 = CF4 * (x4 - v4) - (C34 * v3 - C54 * v5);
    vo2 = v2;
    vo4 = v4;
    for (int i = 0; i < ITERATIONS && !settled; i++) begin
      next2 = g2(vo2) + ((C12 + C32) * g2(vo2) - charge2) / CF2;
      next4 = g4(vo4) + ((C34 + C54) * g4(vo4) - charge4) / CF4;
      settled = close(next2, vo2) && close(next4, vo4);
      vo2 = next2;
      vo4 = next4;
    end
    if (!settled) $fatal(1, "INT2 and INT4 did not settle in %0d iterations", ITERATIONS);
    v2 = vo2;
    v4 = vo4;
    x2 = g2(v2);
    x4 = g4(v4);

    if (comp_en) q = (swap ? SIGN1 : SIGN0) * (v5 - (swap ? TH1 : TH0)) > 0.0;
    u_in = short_in ? 0.0 : vin;
  end

  // END OF P2: INT1, INT3 AND INT5 TRANSFER TOGETHER, JOINED BY THEIR BRIDGES
  // Their outputs are solved in turn (Gauss-Seidel) until none moves by TOLERANCE.
  always @(posedge clk) begin
    real charge1, charge3, charge5, vo1, vo3, vo5, next1, next3, next5;
    bit settled;
    settled = 1'b0;
    charge1 = CF1 * (x1 - v1) + CB31 * (x1 + v3) - (CIN1 * u_in - CD1 * v1 - C21 * v2)
              + dac_charge(trim);
    charge3 = CF3 * (x3 - v3) + CB13 * (x3 + v1) + CB53 * (x3 + v5) - (C23 * v2 - C43 * v4);
    charge5 = CF5 * (x5 - v5) + CB35 * (x5 + v3) - (C45 * v4 - CD5 * v5);
    vo1 = v1;
    vo3 = v3;
    vo5 = v5;
    for (int i = 0; i < ITERATIONS && !settled; i++) begin
      next1 = g1(vo1) + (CB31 * (g1(vo1) + vo3) + (CIN1 + CD1 + C21) * g1(vo1) - charge1) / CF1;
      next3 = g3(vo3) + (CB13 * (g3(vo3) + next1) + CB53 * (g3(vo3) + vo5)
                         + (C23 + C43) * g3(vo3) - charge3) / CF3;
      next5 = g5(vo5) + (CB35 * (g5(vo5) + next3) + (C45 + CD5) * g5(vo5) - charge5) / CF5;
      settled = close(next1, vo1) && close(next3, vo3) && close(next5, vo5);
      vo1 = next1;
      vo3 = next3;
      vo5 = next5;
    end
    if (!settled) $fatal(1, "INT1, INT3 and INT5 did not settle in %0d iterations", ITERATIONS);
    v1 = vo1;
    v3 = vo3;
    v5 = vo5;
    x1 = g1(v1);
    x3 = g3(v3);
    x5 = g5(v5);
    vout = v5;
  end

endmodule

`default_nettype wire
