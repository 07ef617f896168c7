// Burst start on the MTA encoder and decoder right after a word that ends high.
`timescale 1ps/1ps

module burst_start_tb;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             enc_valid = 1'b0;
  logic             enc_start = 1'b0;
  logic [27:0]      data = '0;
  logic [15:0][1:0] symbols;
  logic             symbols_valid;
  logic             dec_valid = 1'b0;
  logic             dec_start = 1'b0;
  logic [15:0][1:0] received = '0;
  logic [27:0]      decoded;
  logic             decoded_valid;
  logic [3:0]       step_error;

  always #5000 clk = ~clk;

  mta_enc encoder (
    .clk, .rst_n, .valid(enc_valid), .burst_start(enc_start), .data, .symbols, .symbols_valid
  );

  mta_dec decoder (
    .clk, .rst_n, .valid(dec_valid), .burst_start(dec_start), .symbols(received),
    .data(decoded), .data_valid(decoded_valid), .step_error
  );

  task automatic fail(input string message);
    $display("burst_start_tb: %s", message);
    $fatal(1);
  endtask

  // Values 5 5 5 0 go out as 0002 3331 0002 3333, so the word ends on L3.
  localparam logic [27:0] HIGH_ENDING = {7'd5, 7'd5, 7'd5, 7'd0};
  localparam logic [31:0] HIGH_SYMBOLS = 32'hff80_7f80;  // symbol 0 in bits 1:0

  initial begin
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    // ENCODER
    @(posedge clk);
    enc_valid <= 1'b1;
    data <= HIGH_ENDING;
    @(posedge clk);
    #1;
    if (symbols !== HIGH_SYMBOLS) fail($sformatf("high-ending word sent as %h", symbols));
    data <= '0;
    enc_start <= 1'b1;
    @(posedge clk);
    #1;
    if (symbols !== '0) fail($sformatf("burst start word sent as %h", symbols));
    enc_start <= 1'b0;
    @(posedge clk);
    #1;
    if (symbols !== '0) fail($sformatf("word after an all-L0 word sent as %h", symbols));
    data <= HIGH_ENDING;
    @(posedge clk);
    data <= '0;
    @(posedge clk);
    #1;
    if (symbols !== '1) fail($sformatf("word after an L3 ending sent as %h", symbols));
    enc_valid <= 1'b0;

    // DECODER
    dec_valid <= 1'b1;
    received <= HIGH_SYMBOLS;
    @(posedge clk);
    #1;
    if (decoded !== HIGH_ENDING || step_error !== 4'b0000)
      fail($sformatf("high-ending word decoded as %h flags %b", decoded, step_error));
    received <= '0;
    dec_start <= 1'b1;
    @(posedge clk);
    #1;
    if (decoded !== '0 || step_error !== 4'b0000)
      fail($sformatf("burst start word decoded as %h flags %b", decoded, step_error));
    received <= HIGH_SYMBOLS;
    dec_start <= 1'b0;
    @(posedge clk);
    #1;
    if (decoded !== HIGH_ENDING || step_error !== 4'b0000)
      fail($sformatf("second high-ending word decoded as %h flags %b", decoded, step_error));
    received <= '1;
    @(posedge clk);
    #1;
    if (decoded !== '0 || step_error !== 4'b0000)
      fail($sformatf("inverted word decoded as %h flags %b", decoded, step_error));
    received <= '0;
    @(posedge clk);
    #1;
    if (step_error !== 4'b0001)
      fail($sformatf("seam from L3 to L0 gave flags %b", step_error));

    $display("burst_start_tb: pass");
    $finish;
  end

endmodule
