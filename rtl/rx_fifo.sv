// Receive FIFO from the strobe domain to clk, with 2:1 packing and the framing barrel shift.

module rx_fifo (
  input  logic        rst_n,

  // STROBE DOMAIN
  input  logic        rclk,
  input  logic [23:0] rdata,               // bit 4s+k is slicer s, decision k
  input  logic        ren,                 // from the clk domain, also restarts the packing

  // CLK DOMAIN
  input  logic        clk,
  input  logic [3:0]  offset,              // framing, in symbols
  input  logic        clear_flags,
  input  logic        expect_more,         // the reader still waits for words of this burst
  output logic        rx_valid,
  output logic        rx_first,            // first word of a burst
  output logic [95:0] rx_pair,             // symbols 0 to 31 of the stream from this word, 3 bits each
  output logic [47:0] rx_word,             // 16 symbols from the framing offset
  output logic        overflow,
  output logic        underflow,
  output logic        burst_over,          // ren has been low long enough for the last entry to arrive
  output logic        drained              // and every entry of the last burst has left
);

  localparam int DEPTH = 8;

  // Symbol i of a word holds its three decisions in bits 3i+2:3i (high, middle, low slicer).
  function automatic logic [23:0] symbols_of(input logic [23:0] data);
    for (int k = 0; k < 4; k++) begin
      for (int j = 0; j < 3; j++) begin
        symbols_of[6*k + j]     = data[4*j + k];
        symbols_of[6*k + 3 + j] = data[4*(j + 3) + k];
      end
    end
  endfunction

  function automatic logic [3:0] gray(input logic [3:0] binary);
    gray = binary ^ (binary >> 1);
  endfunction

  function automatic logic [3:0] binary_of(input logic [3:0] code);
    binary_of[3] = code[3];
    for (int i = 2; i >= 0; i--)
      binary_of[i] = binary_of[i + 1] ^ code[i];
  endfunction

  // STORAGE AND POINTERS
  logic [47:0] memory [DEPTH];
  logic [3:0]  read_pointer;
  logic [3:0]  read_gray;

  // PACKING (rclk falling edge, where the demultiplexer's word is stable)
  // The first word of a burst is taken before the divider has a full word, so it is dropped.
  logic        pack_rst_n;
  logic [1:0]  pack_phase;                 // 0 drop, 1 first half, 2 second half
  logic [23:0] first_half;
  logic [3:0]  write_pointer;
  logic [3:0]  write_gray;
  logic [3:0]  read_gray_meta;
  logic [3:0]  read_gray_sync;
  logic        full;
  logic        overflow_toggle;

  // ren clears the packing asynchronously. Its release is safe because rclk
  // only starts after ren has risen and the strobe preamble has passed.
  assign pack_rst_n = rst_n & ren;
  assign full = (write_pointer - binary_of(read_gray_sync)) == 4'(DEPTH);

  always_ff @(negedge rclk or negedge pack_rst_n) begin
    if (!pack_rst_n) begin
      pack_phase <= '0;
      first_half <= '0;
    end else begin
      case (pack_phase)
        2'd0:    pack_phase <= 2'd1;
        2'd1:    begin first_half <= symbols_of(rdata); pack_phase <= 2'd2; end
        default: pack_phase <= 2'd1;
      endcase
    end
  end

  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      write_pointer   <= '0;
      write_gray      <= '0;
      overflow_toggle <= 1'b0;
    end else if (pack_phase == 2'd2) begin
      if (full) begin
        overflow_toggle <= ~overflow_toggle;
      end else begin
        memory[write_pointer[2:0]] <= {symbols_of(rdata), first_half};
        write_pointer <= write_pointer + 4'd1;
        write_gray    <= gray(write_pointer + 4'd1);
      end
    end
  end

  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      read_gray_meta <= '0;
      read_gray_sync <= '0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
    end
  end

  // CLK DOMAIN SYNCHRONISERS
  logic [3:0] write_gray_meta;
  logic [3:0] write_gray_sync;
  logic [2:0] overflow_sync;
  logic [3:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      overflow_sync   <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      overflow_sync   <= {overflow_sync[1:0], overflow_toggle};
    end
  end

  assign count = binary_of(write_gray_sync) - read_pointer;

  // READ CONTROL
  // Reading starts at half full and then takes one entry a cycle. After the
  // burst the rest is drained, because a short burst never reaches half full.
  logic       reading;
  logic       take;
  logic [2:0] idle_cycles;

  assign burst_over = !ren && idle_cycles == 3'd7;
  assign take = count != '0 && (reading || count >= 4'(DEPTH / 2) || burst_over);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      idle_cycles <= 3'd7;
    else if (ren)
      idle_cycles <= '0;
    else if (idle_cycles != 3'd7)
      idle_cycles <= idle_cycles + 3'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer <= '0;
      read_gray    <= '0;
      reading      <= 1'b0;
      overflow     <= 1'b0;
      underflow    <= 1'b0;
    end else begin
      if (take) begin
        read_pointer <= read_pointer + 4'd1;
        read_gray    <= gray(read_pointer + 4'd1);
        reading      <= 1'b1;
      end else if (burst_over) begin
        reading <= 1'b0;
      end

      if (clear_flags) begin
        overflow  <= 1'b0;
        underflow <= 1'b0;
      end else begin
        if (overflow_sync[2] != overflow_sync[1]) overflow <= 1'b1;
        if (reading && expect_more && count == '0) underflow <= 1'b1;
      end
    end
  end

  // OUTPUT WORDS
  // A word needs the entry after it, so the first entry of a burst only fills the pipe.
  logic [47:0] last_entry;
  logic        have_entry;                 // last_entry holds an entry of this burst
  logic        sent_first;

  assign drained = burst_over && count == '0 && !have_entry;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_entry <= '0;
      have_entry <= 1'b0;
      sent_first <= 1'b0;
      rx_valid   <= 1'b0;
      rx_first   <= 1'b0;
      rx_pair    <= '0;
    end else begin
      rx_valid <= take && have_entry;
      rx_first <= take && have_entry && !sent_first;
      if (take) begin
        last_entry <= memory[read_pointer[2:0]];
        have_entry <= 1'b1;
        if (have_entry) begin
          rx_pair    <= {memory[read_pointer[2:0]], last_entry};
          sent_first <= 1'b1;
        end
      end else if (burst_over && count == '0) begin
        have_entry <= 1'b0;
        sent_first <= 1'b0;
      end
    end
  end

  always_comb begin
    rx_word = '0;
    for (int i = 0; i < 16; i++)
      rx_word[3*i +: 3] = rx_pair[3*(i + 32'(offset)) +: 3];
  end

endmodule
