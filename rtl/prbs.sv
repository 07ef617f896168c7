// PRBS7/15/31 pattern generator and self-synchronising checker.

module prbs #(
  parameter int WIDTH = 28  // bits per clk, most significant bit first in time
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [1:0]       pattern,        // 0 PRBS7, 1 PRBS15, 2 and 3 PRBS31

  // GENERATOR
  input  logic [30:0]      seed,
  input  logic             gen_restart,    // loads seed
  input  logic             gen_advance,
  output logic [WIDTH-1:0] gen_data,       // next WIDTH bits, taken when gen_advance

  // CHECKER
  input  logic             check_restart,  // clears the error count and relocks
  input  logic             check_valid,
  input  logic [WIDTH-1:0] check_data,
  output logic             check_locked,
  output logic [31:0]      error_count     // saturating, a lone wrong bit counts three times
);

  // PATTERN TAPS
  function automatic int order_of(input logic [1:0] select);
    case (select)
      2'd0:    order_of = 7;
      2'd1:    order_of = 15;
      default: order_of = 31;
    endcase
  endfunction

  // Bit k of history is the bit seen k+1 bits ago.
  function automatic logic feedback(input logic [30:0] history, input logic [1:0] select);
    case (select)
      2'd0:    feedback = ^(history & 31'h0000_0060);
      2'd1:    feedback = ^(history & 31'h0000_6000);
      default: feedback = ^(history & 31'h4800_0000);
    endcase
  endfunction

  function automatic logic [30:0] order_mask(input logic [1:0] select);
    case (select)
      2'd0:    order_mask = 31'h0000_007f;
      2'd1:    order_mask = 31'h0000_7fff;
      default: order_mask = 31'h7fff_ffff;
    endcase
  endfunction

  // GENERATOR
  logic [30:0] gen_state;
  logic [30:0] gen_next;

  always_comb begin
    gen_next = gen_state;
    for (int i = 0; i < WIDTH; i++) begin
      gen_data[WIDTH-1-i] = feedback(gen_next, pattern);
      gen_next = (gen_next << 1) | 31'(gen_data[WIDTH-1-i]);
    end
  end

  // A seed that is zero over the pattern order would lock the register at zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gen_state <= '1;
    else if (gen_restart)
      gen_state <= ((seed & order_mask(pattern)) == '0) ? '1 : seed;
    else if (gen_advance)
      gen_state <= gen_next;
  end

  // CHECKER
  logic [30:0]      check_history;
  logic [30:0]      check_history_next;
  logic [5:0]       check_fill;
  logic [WIDTH-1:0] check_miss;
  logic [$clog2(WIDTH+1)-1:0] miss_total;

  always_comb begin
    check_history_next = check_history;
    for (int i = 0; i < WIDTH; i++) begin
      check_miss[i] = (int'(check_fill) + i >= order_of(pattern))
                      && (feedback(check_history_next, pattern) != check_data[WIDTH-1-i]);
      check_history_next = (check_history_next << 1) | 31'(check_data[WIDTH-1-i]);
    end

    miss_total = $bits(miss_total)'($countones(check_miss));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_history <= '0;
      check_fill    <= '0;
      check_locked  <= 1'b0;
      error_count   <= '0;
    end else if (check_restart) begin
      check_history <= '0;
      check_fill    <= '0;
      check_locked  <= 1'b0;
      error_count   <= '0;
    end else if (check_valid) begin
      check_history <= check_history_next;
      if (int'(check_fill) + WIDTH >= order_of(pattern)) begin
        check_fill   <= 6'(order_of(pattern));
        check_locked <= 1'b1;
      end else begin
        check_fill <= check_fill + 6'(WIDTH);
      end
      if (error_count > ~32'(miss_total))
        error_count <= '1;
      else
        error_count <= error_count + 32'(miss_total);
    end
  end

endmodule
