// Comparison of received words with the expected training pattern, and the mismatch counts of a window.

module rx_compare (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,        // a burst starts, so the pattern starts again
  input  logic [30:0]      seed,           // of the pattern the burst carries
  input  logic             rx_valid,
  input  logic             rx_first,
  input  logic [95:0]      rx_pair,
  input  logic [3:0]       offset,
  input  logic             clear,          // opens a new window
  input  logic             window,         // count the word now at the counters
  input  logic             partial,        // count only its first PARTIAL_SYMBOLS symbols
  output logic             compared,       // a compared word is at the counters
  output logic [15:0][7:0] offset_count,   // symbols wrong at each framing offset
  output logic [5:0][7:0]  slicer_count,   // decisions wrong at the trained offset
  output logic [5:0][7:0]  above_count,    // symbols of the level just above each threshold
  output logic [5:0][7:0]  below_count,    // and just below
  output logic [7:0]       words_counted
);

  // EXPECTED PATTERN
  logic [27:0]      pattern_bits;
  logic [15:0][1:0] expected;
  logic             expected_valid;

  prbs #(.WIDTH(28)) expected_pattern (
    .clk, .rst_n, .pattern(2'd0),
    .seed, .gen_restart(restart), .gen_advance(rx_valid), .gen_data(pattern_bits),
    .check_restart(1'b1), .check_valid(1'b0), .check_data('0), .check_locked(), .error_count()
  );

  mta_enc expected_encoder (
    .clk, .rst_n, .valid(rx_valid), .burst_start(rx_first), .data(pattern_bits),
    .symbols(expected), .symbols_valid(expected_valid)
  );

  logic [95:0] pair;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      pair <= '0;
    else if (rx_valid)
      pair <= rx_pair;
  end

  // COMPARE
  // Slicer j of a symbol should decide 1 when the symbol lies above its
  // threshold, that is when the symbol is at most j.
  localparam logic [47:0] FIRST_BITS = 48'h249249249249;   // bit 0 of every symbol
  localparam logic [47:0] EVEN_BITS  = 48'h041041041041;   // bit 0 of even symbols
  localparam logic [47:0] ODD_BITS   = 48'h208208208208;
  localparam int          PARTIAL_SYMBOLS = 12;   // 31 words and 12 symbols make the 508-symbol period
  localparam logic [47:0] PARTIAL_BITS    = {{(48 - 3 * PARTIAL_SYMBOLS){1'b0}}, {(3 * PARTIAL_SYMBOLS){1'b1}}};

  logic [47:0]      wanted;                // expected decisions, 3 bits a symbol
  logic [15:0][4:0] offset_misses;         // symbols wrong at each framing offset
  logic [5:0][3:0]  slicer_misses;         // decisions wrong at the trained offset
  logic [5:0][3:0]  slicer_part_misses;    // the same in the first PARTIAL_SYMBOLS symbols
  logic [15:0][4:0] offset_misses_reg;
  logic [5:0][3:0]  slicer_misses_reg;
  logic [5:0][3:0]  slicer_part_misses_reg;
  logic [47:0]      trained_miss;

  always_comb begin
    for (int i = 0; i < 16; i++)
      wanted[3*i +: 3] = {expected[i] <= 2'd2, expected[i] <= 2'd1, expected[i] == 2'd0};
  end

  for (genvar o = 0; o < 16; o++) begin : framing_compare
    logic [47:0] miss;
    assign miss = wanted ^ pair[3*o +: 48];
    assign offset_misses[o] = 5'($countones((miss | (miss >> 1) | (miss >> 2)) & FIRST_BITS));
  end

  assign trained_miss = wanted ^ pair[3*offset +: 48];

  // Symbols of each level on each strobe phase, for the edge fractions.
  // Symbol i falls on phase (i + offset) mod 2.
  localparam logic [15:0] EVEN_SYMBOLS  = 16'h5555;
  localparam logic [15:0] ODD_SYMBOLS   = 16'haaaa;
  localparam logic [15:0] PART_SYMBOLS  = {{(16 - PARTIAL_SYMBOLS){1'b0}}, {PARTIAL_SYMBOLS{1'b1}}};

  logic [7:0][3:0]  level_counts;          // phase p, level l at 4p + l
  logic [7:0][3:0]  level_part_counts;
  logic [7:0][3:0]  level_counts_reg;
  logic [7:0][3:0]  level_part_counts_reg;
  logic [63:0]      level_hits;            // symbol i is at level l in bit 16l + i
  logic [1:0][15:0] phase_symbols;

  always_comb begin
    for (int l = 0; l < 4; l++)
      for (int i = 0; i < 16; i++)
        level_hits[16 * l + i] = expected[i] == l[1:0];
    phase_symbols[0] = offset[0] ? ODD_SYMBOLS : EVEN_SYMBOLS;
    phase_symbols[1] = offset[0] ? EVEN_SYMBOLS : ODD_SYMBOLS;
    for (int p = 0; p < 2; p++)
      for (int l = 0; l < 4; l++) begin
        level_counts[4 * p + l]      = 4'($countones(level_hits[16 * l +: 16] & phase_symbols[p]));
        level_part_counts[4 * p + l] = 4'($countones(level_hits[16 * l +: 16] & phase_symbols[p] & PART_SYMBOLS));
      end
  end

  for (genvar j = 0; j < 3; j++) begin : slicer_compare
    logic [47:0] even;
    logic [47:0] odd;
    assign even = trained_miss & (EVEN_BITS << j);
    assign odd  = trained_miss & (ODD_BITS << j);
    assign slicer_misses[j]     = 4'($countones(offset[0] ? odd : even));
    assign slicer_misses[j + 3] = 4'($countones(offset[0] ? even : odd));
    assign slicer_part_misses[j]     = 4'($countones((offset[0] ? odd : even) & PARTIAL_BITS));
    assign slicer_part_misses[j + 3] = 4'($countones((offset[0] ? even : odd) & PARTIAL_BITS));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_misses_reg      <= '0;
      slicer_misses_reg      <= '0;
      slicer_part_misses_reg <= '0;
      level_counts_reg       <= '0;
      level_part_counts_reg  <= '0;
      compared               <= 1'b0;
    end else begin
      offset_misses_reg      <= offset_misses;
      slicer_misses_reg      <= slicer_misses;
      slicer_part_misses_reg <= slicer_part_misses;
      level_counts_reg       <= level_counts;
      level_part_counts_reg  <= level_part_counts;
      compared               <= expected_valid;
    end
  end

  // WINDOW COUNTERS
  function automatic logic [7:0] saturated(input logic [7:0] total, input logic [3:0] more);
    saturated = (total > 8'd239) ? 8'd255 : total + 8'(more);
  endfunction

  logic            counting;
  logic [5:0][3:0] slicer_adds;
  logic [7:0][3:0] level_adds;

  assign counting    = window && compared;
  assign slicer_adds = partial ? slicer_part_misses_reg : slicer_misses_reg;
  assign level_adds  = partial ? level_part_counts_reg : level_counts_reg;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_count  <= '0;
      slicer_count  <= '0;
      above_count   <= '0;
      below_count   <= '0;
      words_counted <= '0;
    end else if (clear) begin
      offset_count  <= '0;
      slicer_count  <= '0;
      above_count   <= '0;
      below_count   <= '0;
      words_counted <= '0;
    end else if (counting) begin
      for (int s = 0; s < 6; s++) begin
        above_count[s] <= saturated(above_count[s], level_adds[4 * (s / 3) + s % 3]);
        below_count[s] <= saturated(below_count[s], level_adds[4 * (s / 3) + s % 3 + 1]);
      end
      for (int o = 0; o < 16; o++)
        offset_count[o] <= (offset_count[o] > 8'd223) ? 8'd255 : offset_count[o] + 8'(offset_misses_reg[o]);
      for (int s = 0; s < 6; s++)
        slicer_count[s] <= (slicer_count[s] > 8'd239) ? 8'd255 : slicer_count[s] + 8'(slicer_adds[s]);
      words_counted <= words_counted + 8'd1;
    end
  end

endmodule
