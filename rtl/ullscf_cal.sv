// Offset calibration sequencer: a trim search in each comparator polarity, then their mean.
`timescale 1ns / 1ps
`default_nettype none

module ullscf_cal #(
    parameter int W0 = 150,  // settling cycles after the input short
    parameter int W = 96     // settling cycles before each decision
) (
    input  logic       clk,
    input  logic       en,
    input  logic       q,
    output logic [5:0] trim,
    output logic       short_in,
    output logic       swap,
    output logic       comp_en,
    output logic       cal_done
);

  localparam logic [5:0] MID = 6'd32;
  localparam int CW = $clog2((W0 > W ? W0 : W) + 1);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  state_t state;
  logic [1:0] sync;  // en synchroniser: reset asserts at once and releases on clk
  logic [CW-1:0] count;
  logic [2:0] bit_index;
  logic [5:0] code_a;
  logic       positive;

  // q is the strongarm's raw decision; while swap is set its inputs are crossed
  assign positive = q ^ swap;

  // round((a + b) / 2), halves up
  function automatic logic [5:0] mean(input logic [5:0] a, input logic [5:0] b);
    logic [6:0] total;
    total = {1'b0, a} + {1'b0, b} + 7'd1;
    return total[6:1];
  endfunction

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd5;
      code_a    <= MID;
      trim      <= MID;
      short_in  <= 1'b0;
      swap      <= 1'b0;
      comp_en   <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (sync[1]) begin
            state    <= SETTLE;
            short_in <= 1'b1;
            count    <= '0;
          end
        end

        SETTLE: begin
          if (count == CW'(W0 - 1)) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= MID;
          end else begin
            count <= count + 1'b1;
          end
        end

        SEARCH: begin
          if (!comp_en) begin
            if (count == CW'(W - 1)) comp_en <= 1'b1;
            else count <= count + 1'b1;
          end else begin
            comp_en <= 1'b0;
            count   <= '0;
            if (bit_index != 3'd0) begin
              // output positive: the trial code is too high, so drop its bit
              trim      <= (positive ? trim & ~(6'd1 << bit_index) : trim) | (6'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (!swap) begin
              code_a    <= positive ? trim & ~6'd1 : trim;
              swap      <= 1'b1;
              bit_index <= 3'd5;
              trim      <= MID;
            end else begin
              trim     <= mean(code_a, positive ? trim & ~6'd1 : trim);
              short_in <= 1'b0;
              swap     <= 1'b0;
              cal_done <= 1'b1;
              state    <= DONE;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule

`default_nettype wire
