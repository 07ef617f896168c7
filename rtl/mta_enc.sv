// MTA encoder, four 7-bit groups to sixteen PAM4 symbols per clk.

module mta_enc (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             valid,          // low sends an idle word (all L0)
  input  logic             burst_start,    // first group of this word goes plain
  input  logic [27:0]      data,           // group 0 in bits 27:21, first bit in time is the MSB
  output logic [15:0][1:0] symbols,        // symbol 0 first in time
  output logic             symbols_valid
);

`include "mta_table.svh"

  // INVERSION CHAIN
  // Inverting a group also inverts its last symbol, so the next group's
  // inversion flips exactly when this group's code word ends on L2 or L3.
  logic            ended_high;             // last symbol sent was L2 or L3
  logic [3:0]      invert;
  logic            flip;
  logic [31:0]     code;                   // code word g in bits 8g+7:8g
  logic [15:0][1:0] symbols_next;

  always_comb begin
    for (int g = 0; g < 4; g++)
      code[8*g +: 8] = mta_code(data[27-7*g -: 7]);

    flip = ended_high && !burst_start;
    for (int g = 0; g < 4; g++) begin
      invert[g] = flip;
      flip = flip ^ code[8*g+1];
    end

    for (int g = 0; g < 4; g++)
      for (int i = 0; i < 4; i++)
        symbols_next[4*g+i] = code[8*g+6-2*i +: 2] ^ {2{invert[g]}};
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      symbols       <= '0;
      symbols_valid <= 1'b0;
      ended_high    <= 1'b0;
    end else if (valid) begin
      symbols       <= symbols_next;
      symbols_valid <= 1'b1;
      ended_high    <= symbols_next[15][1];
    end else begin
      symbols       <= '0;
      symbols_valid <= 1'b0;
      ended_high    <= 1'b0;
    end
  end

endmodule
