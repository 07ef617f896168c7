// MTA decoder, sixteen received PAM4 symbols to four 7-bit groups per clk.

module mta_dec (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             valid,
  input  logic             burst_start,    // decode this word as if L0 came before it
  input  logic [15:0][1:0] symbols,        // symbol 0 first in time
  output logic [27:0]      data,           // group 0 in bits 27:21, first bit in time is the MSB
  output logic             data_valid,
  output logic [3:0]       step_error      // group g holds or follows a step between L0 and L3
);

`include "mta_table.svh"

  // PREVIOUS SYMBOL
  logic [1:0]  last_symbol;                // last symbol of the previous valid word
  logic [33:0] stream;                     // symbol k in bits 2k+3:2k+2, the one before in 1:0

  assign stream = {symbols, (burst_start ? 2'd0 : last_symbol)};

  // GROUP DECODE
  logic [31:0] code;                       // code word g in bits 8g+7:8g
  logic [27:0] data_next;
  logic [3:0]  step_next;
  logic [1:0]  earlier;
  logic [1:0]  later;

  always_comb begin
    for (int g = 0; g < 4; g++) begin
      // L2 or L3 earlier the group means it was sent inverted.
      for (int i = 0; i < 4; i++)
        code[8*g+6-2*i +: 2] = stream[8*g+2*i+2 +: 2] ^ {2{stream[8*g+1]}};
      data_next[27-7*g -: 7] = mta_value(code[8*g +: 8]);

      step_next[g] = 1'b0;
      for (int i = 0; i < 4; i++) begin
        earlier = stream[8*g+2*i +: 2];
        later  = stream[8*g+2*i+2 +: 2];
        if ((earlier == 2'd0 && later == 2'd3) || (earlier == 2'd3 && later == 2'd0))
          step_next[g] = 1'b1;
      end
    end
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data        <= '0;
      data_valid  <= 1'b0;
      step_error  <= '0;
      last_symbol <= 2'd0;
    end else if (valid) begin
      data        <= data_next;
      data_valid  <= 1'b1;
      step_error  <= step_next;
      last_symbol <= symbols[15];
    end else begin
      data_valid  <= 1'b0;
      step_error  <= '0;
    end
  end

endmodule
