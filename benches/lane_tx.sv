// Lane transmit harness, idle words then an MTA-coded PRBS burst then idle words.
`timescale 1ps/1ps

module lane_tx;

  localparam int CLK_PERIOD = 10000;

  // SETTINGS
  int    burst_words;
  int    idle_before;
  int    idle_after;
  int    seed_value;
  int    pattern_select;
  string lines_path;
  string symbols_path;
  string bits_path;

  initial begin
    if (!$value$plusargs("words=%d", burst_words)) burst_words = 4;
    if (!$value$plusargs("idle_before=%d", idle_before)) idle_before = 2;
    if (!$value$plusargs("idle_after=%d", idle_after)) idle_after = 2;
    if (!$value$plusargs("seed=%h", seed_value)) seed_value = 'h3a5c;
    if (!$value$plusargs("pattern=%d", pattern_select)) pattern_select = 1;
    if (!$value$plusargs("lines=%s", lines_path)) lines_path = "lines.txt";
    if (!$value$plusargs("symbols=%s", symbols_path)) symbols_path = "symbols.txt";
    if (!$value$plusargs("bits=%s", bits_path)) bits_path = "bits.txt";
  end

  // CLOCKS
  logic clk = 1'b0;
  logic ck200 = 1'b0;

  always begin
    #(CLK_PERIOD / 4);
    ck200 = ~ck200;
    if (ck200) clk = ~clk;
  end

  // DESIGN
  logic             rst_n = 1'b0;
  logic             restart = 1'b0;
  logic             valid = 1'b0;
  logic             burst_start = 1'b0;
  logic [27:0]      data;
  logic [15:0][1:0] symbols;
  logic             symbols_valid;
  logic [7:0]       t0, t1, t2;
  logic [31:0]      error_count;
  logic             check_locked;

  prbs #(.WIDTH(28)) pattern_generator (
    .clk, .rst_n, .pattern(2'(pattern_select)),
    .seed(31'(seed_value)), .gen_restart(restart), .gen_advance(valid), .gen_data(data),
    .check_restart(1'b1), .check_valid(1'b0), .check_data('0),
    .check_locked, .error_count
  );

  mta_enc encoder (
    .clk, .rst_n, .valid, .burst_start, .data, .symbols, .symbols_valid
  );

  tx_gear gear (
    .clk, .ck200, .rst_n, .symbols, .t0, .t1, .t2
  );

  // WORD SEQUENCE
  int slot = -1;       // word index at the encoder input, idle words included
  int sent_slot = -1;  // word index at the encoder output
  int lines_written = 0;

  initial begin
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    restart <= 1'b1;
    @(posedge clk);
    restart <= 1'b0;

    for (int w = 0; w < idle_before + burst_words + idle_after + 2; w++) begin
      slot <= w;
      valid <= (w >= idle_before) && (w < idle_before + burst_words);
      burst_start <= (w == idle_before);
      @(posedge clk);
    end
    valid <= 1'b0;
    burst_start <= 1'b0;

    repeat (4) @(posedge clk);
    $display("lane_tx: only %0d ck200 lines were written", lines_written);
    $fatal(1);
  end

  always @(posedge clk) sent_slot <= slot;

  // UNKNOWN OUTPUTS
  // Each signal is tested alone, because Icarus misreports $isunknown on a
  // concatenation wider than 64 bits.
  always @(negedge ck200)
    if (rst_n && ($isunknown(data) || $isunknown(symbols) || $isunknown(symbols_valid)
                  || $isunknown(t0) || $isunknown(t1) || $isunknown(t2))) begin
      $display("lane_tx: unknown output at %0t", $time);
      $fatal(1);
    end

  // BURST RECORDS
  int symbols_file;
  int bits_file;
  int lines_file;

  initial begin
    symbols_file = $fopen(symbols_path, "w");
    bits_file = $fopen(bits_path, "w");
    lines_file = $fopen(lines_path, "w");
    if (symbols_file == 0 || bits_file == 0 || lines_file == 0) begin
      $display("lane_tx: cannot open an output file");
      $fatal(1);
    end
  end

  always @(posedge clk) begin
    if (rst_n && valid)
      for (int b = 27; b >= 0; b--)
        $fwrite(bits_file, "%0d\n", data[b]);
    if (rst_n && symbols_valid)
      for (int k = 0; k < 16; k++)
        $fwrite(symbols_file, "%0d\n", symbols[k]);
  end

  // CK200 LINES
  // Sampled mid ck200 cycle. The gear shows the first half of the word at the
  // encoder output while clk is low and the second half of the word before it
  // while clk is high.
  int line_slot;

  always @(negedge ck200) begin
    line_slot = clk ? sent_slot - 1 : sent_slot;
    if (rst_n && line_slot >= 0 && line_slot < idle_before + burst_words + idle_after) begin
      $fwrite(lines_file, "%02h %02h %02h\n", t0, t1, t2);
      lines_written++;
      if (lines_written == 2 * (idle_before + burst_words + idle_after)) begin
        $fclose(lines_file);
        $fclose(symbols_file);
        $fclose(bits_file);
        $finish;
      end
    end
  end

endmodule
