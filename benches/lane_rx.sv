// Lane receive harness, one burst of received symbols through the MTA decoder.
`timescale 1ps/1ps

module lane_rx;

  localparam int CLK_PERIOD = 10000;

  // SETTINGS
  string symbols_path;
  string bits_path;
  string flags_path;
  string errors_path;
  int    pattern_select;

  initial begin
    if (!$value$plusargs("pattern=%d", pattern_select)) pattern_select = 1;
    if (!$value$plusargs("errors=%s", errors_path)) errors_path = "errors.txt";
    if (!$value$plusargs("symbols=%s", symbols_path)) symbols_path = "received.txt";
    if (!$value$plusargs("bits=%s", bits_path)) bits_path = "decoded.txt";
    if (!$value$plusargs("flags=%s", flags_path)) flags_path = "flags.txt";
  end

  // CLOCK
  logic clk = 1'b0;

  always #(CLK_PERIOD / 2) clk = ~clk;

  // DESIGN
  logic             rst_n = 1'b0;
  logic             valid = 1'b0;
  logic             burst_start = 1'b0;
  logic [15:0][1:0] symbols = '0;
  logic [27:0]      data;
  logic             data_valid;
  logic [3:0]       step_error;

  logic             check_valid;
  logic             check_locked;
  logic [31:0]      error_count;
  int               words_decoded = 0;

  mta_dec decoder (
    .clk, .rst_n, .valid, .burst_start, .symbols, .data, .data_valid, .step_error
  );

  prbs #(.WIDTH(28)) pattern_checker (
    .clk, .rst_n, .pattern(2'(pattern_select)),
    .seed('1), .gen_restart(1'b0), .gen_advance(1'b0), .gen_data(),
    .check_restart(1'b0), .check_valid, .check_data(data),
    .check_locked, .error_count
  );

  // RECEIVED SYMBOLS
  int received[$];
  int groups;

  initial begin
    int     file;
    int     status;
    integer value;                         // four-state, because %d accepts x and z

    file = $fopen(symbols_path, "r");
    if (file == 0) begin
      $display("lane_rx: cannot open %s", symbols_path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%d\n", value);
      if (status != 1 || $isunknown(value) || value < 0 || value > 3) begin
        $display("lane_rx: line %0d of %s is not a symbol 0 to 3", received.size() + 1, symbols_path);
        $fatal(1);
      end
      received.push_back(value);
    end
    $fclose(file);
    if (received.size() == 0 || received.size() % 4 != 0) begin
      $display("lane_rx: %0d symbols is not a whole number of groups", received.size());
      $fatal(1);
    end
    groups = received.size() / 4;
  end

  // PRBS CHECK
  // Only whole words go to the checker, so a padded last word is left out.
  assign check_valid = data_valid && 4 * (words_decoded + 1) <= groups;

  always @(posedge clk)
    if (data_valid) words_decoded <= words_decoded + 1;

  // BURST
  // The last word is padded with L0 and its padding groups are not written.
  int bits_file;
  int flags_file;
  int errors_file;
  int groups_written = 0;

  initial begin
    bits_file = $fopen(bits_path, "w");
    flags_file = $fopen(flags_path, "w");
    if (bits_file == 0 || flags_file == 0) begin
      $display("lane_rx: cannot open an output file");
      $fatal(1);
    end

    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);

    for (int start = 0; start < received.size(); start += 16) begin
      for (int k = 0; k < 16; k++)
        symbols[k] <= (start + k < received.size()) ? 2'(received[start + k]) : 2'd0;
      valid <= 1'b1;
      burst_start <= (start == 0);
      @(posedge clk);
    end
    valid <= 1'b0;
    burst_start <= 1'b0;
    repeat (3) @(posedge clk);

    errors_file = $fopen(errors_path, "w");
    $fwrite(errors_file, "%0d\n", error_count);
    $fclose(errors_file);
    $fclose(bits_file);
    $fclose(flags_file);
    $finish;
  end

  // UNKNOWN OUTPUTS
  // Each signal is tested alone, because Icarus misreports $isunknown on a
  // concatenation wider than 64 bits.
  always @(negedge clk)
    if (rst_n && ($isunknown(data) || $isunknown(data_valid) || $isunknown(step_error)
                  || $isunknown(check_locked) || $isunknown(error_count))) begin
      $display("lane_rx: unknown output at %0t", $time);
      $fatal(1);
    end

  always @(posedge clk) begin
    if (data_valid)
      for (int g = 0; g < 4; g++)
        if (groups_written < groups) begin
          for (int b = 27 - 7 * g; b > 20 - 7 * g; b--)
            $fwrite(bits_file, "%0d\n", data[b]);
          $fwrite(flags_file, "%0d\n", step_error[g]);
          groups_written++;
        end
  end

endmodule
