// Transmit gearbox from one 16-symbol word per clk to thermometer lines at ck200.

module tx_gear (
  input  logic             clk,
  input  logic             ck200,          // twice the clk rate, rising with every clk rising edge
  input  logic             rst_n,
  input  logic [15:0][1:0] symbols,        // from a clk register, symbol 0 first in time
  output logic [7:0]       t0,             // bit k is symbol k of the half, L1 and above
  output logic [7:0]       t1,             // L2 and above
  output logic [7:0]       t2              // L3
);

  // CLK PHASE MARKER
  logic clk_toggle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      clk_toggle <= 1'b0;
    else
      clk_toggle <= ~clk_toggle;
  end

  // The marker has moved since the last ck200 edge only at the ck200 edge
  // half a clk cycle after a clk edge, which is where the word is taken.
  // clk and ck200 must come from one source with a balanced tree, because
  // toggle_seen samples clk_toggle on the edge where it changes.
  logic toggle_seen;
  logic mid_cycle;

  always_ff @(posedge ck200 or negedge rst_n) begin
    if (!rst_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= clk_toggle;
  end

  assign mid_cycle = clk_toggle ^ toggle_seen;

  // THERMOMETER LINES
  // The first half leaves on the ck200 edge half a clk cycle after the word
  // arrives and the second half one ck200 cycle later.
  logic [15:0] second_half;
  logic [15:0] half;                       // symbol k in bits 2k+1:2k

  assign half = mid_cycle ? symbols[7:0] : second_half;

  always_ff @(posedge ck200 or negedge rst_n) begin
    if (!rst_n) begin
      second_half <= '0;
      t0          <= '0;
      t1          <= '0;
      t2          <= '0;
    end else begin
      if (mid_cycle)
        second_half <= symbols[15:8];
      for (int k = 0; k < 8; k++) begin
        t0[k] <= half[2*k+1] | half[2*k];
        t1[k] <= half[2*k+1];
        t2[k] <= half[2*k+1] & half[2*k];
      end
    end
  end

endmodule
