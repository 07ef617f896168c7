// Controller of the lovpod DQ slice, from the register bus to the analog codes and the serialiser lines.

module lovpod_ctrl (
  input  logic        clk,
  input  logic        ck200,               // twice clk, rising with every clk rising edge
  input  logic        rst_n,

  // REGISTER BUS
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,

  // ZQ
  output logic [4:0]  zq_pu,
  output logic [4:0]  zq_pd,
  output logic [4:0]  replica_pu,
  output logic [4:0]  replica_pd,
  output logic        zq_en,
  output logic        zq_clk,
  output logic        zq_pd_step,
  input  logic        zq_q,

  // RECEIVE
  output logic [35:0] vref,                // slicer s in bits 6s+5:6s
  output logic        vref_en,
  output logic [5:0]  dly,
  output logic        ren,
  output logic        odt_en,
  input  logic        rclk,
  input  logic [23:0] rdata,

  // TRANSMIT
  output logic        wen,                 // the word now entering the serialiser lines is data
  output logic [7:0]  t0,
  output logic [7:0]  t1,
  output logic [7:0]  t2,

  // DRAM BENCH
  output logic [17:0] write_vref,          // high, middle, low in bits 5:0, 11:6, 17:12
  output logic        read_pattern,

  output logic        busy,
  output logic        trained,
  output logic        error
);

  localparam logic [30:0] READ_SEED     = 31'h7f;
  localparam logic [30:0] WRITE_SEED    = 31'd99;
  localparam int          WRITE_WORDS   = 8;
  localparam int          READ_EXTRA    = 8;       // read latency, preamble and postamble, in cycles
  localparam int          REFRESH_ON    = 8;       // cycles a held DAC is turned on, 80 ns

  // REGISTERS
  logic        start, zq_now, clear, write_burst, read_burst;
  logic [4:0]  steps;
  logic [4:0]  override_enable;
  logic [9:0]  override_zq;
  logic [35:0] override_vref;
  logic [5:0]  override_dly;
  logic [3:0]  override_offset;
  logic [17:0] override_write_vref;
  logic [31:0] recal_interval;
  logic [31:0] retrain_interval;
  logic [7:0]  zq_settle, vref_settle, burst_words;
  logic [1:0]  prbs_pattern;
  logic [15:0] vref_refresh;

  logic        sequencer_busy;
  logic        retraining;
  logic [15:0] retrains;
  logic        zq_apply, zq_pending;
  logic [5:0]  errors;
  logic [5:0]  status_errors;
  logic [3:0]  framing;
  logic [2:0]  timeout_step;
  logic [31:0] train_cycles;
  logic [2:0]  train_step;
  logic        zq_busy, zq_done, zq_error;
  logic [7:0]  zq_updates;
  logic [4:0]  loop_pu, loop_pd;
  logic [35:0] train_vref;
  logic [5:0]  train_dly;
  logic [3:0]  train_offset;
  logic [17:0] train_write_vref;
  logic [31:0] prbs_errors;
  logic [31:0] prbs_words;

  lovpod_regs registers (
    .clk, .rst_n, .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start, .zq_now, .clear, .write_burst, .read_burst,
    .steps, .override_enable, .override_zq, .override_vref, .override_dly, .override_offset,
    .override_write_vref, .recal_interval, .retrain_interval, .zq_settle, .vref_settle, .burst_words, .prbs_pattern,
    .vref_refresh,
    .busy(sequencer_busy), .retraining, .retrains, .trained, .errors(status_errors), .timeout_step, .train_step,
    .zq_busy, .zq_error, .zq_updates, .zq_pu, .zq_pd, .replica_pu, .replica_pd,
    .vref, .dly, .offset(framing), .write_vref, .prbs_errors, .prbs_words, .train_cycles
  );

  // CODES TO THE ANALOG SIDE
  assign zq_pu      = override_enable[0] ? override_zq[4:0] : loop_pu;
  assign zq_pd      = override_enable[0] ? override_zq[9:5] : loop_pd;
  assign vref       = override_enable[1] ? override_vref : train_vref;
  assign dly        = override_enable[2] ? override_dly : train_dly;
  assign write_vref = override_enable[4] ? override_write_vref : train_write_vref;

  assign framing = override_enable[3] ? override_offset : train_offset;

  assign busy    = sequencer_busy;
  assign error   = |errors;

  // BUS ACTIVITY
  // A burst asked for while training runs waits for its end, so reads and
  // writes are held off during a retraining instead of being lost.
  logic tx_busy;
  logic train_ren, traffic_ren;
  logic train_busy;
  logic bus_idle;
  logic reading;
  logic [7:0] read_left;
  logic write_wanted, read_wanted;         // a burst asked for and not started yet
  logic traffic_hold;
  logic write_go, read_go;
  logic fifo_drained;

  assign ren          = train_ren | traffic_ren;
  assign odt_en       = ren;
  assign traffic_hold = train_busy || retraining;
  assign bus_idle     = !ren && !reading && !tx_busy && !train_busy && !write_burst && !read_burst
                        && !write_wanted && !read_wanted && fifo_drained;
  assign write_go     = (write_burst || write_wanted) && !traffic_hold && !ren && !tx_busy;
  assign read_go      = (read_burst || read_wanted) && !traffic_hold && !tx_busy && !reading && burst_words != '0
                        && !write_go && !write_wanted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_wanted <= 1'b0;
      read_wanted  <= 1'b0;
    end else begin
      write_wanted <= (write_wanted || write_burst) && !write_go;
      read_wanted  <= (read_wanted || (read_burst && burst_words != '0)) && !read_go;
    end
  end

  // ZQ
  logic zq_start_sequence;
  logic zq_start_any;

  assign zq_start_any = zq_start_sequence | zq_now;

  zq_loop zq (
    .clk, .rst_n, .start(zq_start_any), .settle_cycles(zq_settle), .recal_interval, .bus_idle, .apply(zq_apply),
    .comp_q(zq_q), .comp_en(zq_en), .comp_clk(zq_clk), .pd_step(zq_pd_step),
    .replica_pu, .replica_pd, .zq_pu(loop_pu), .zq_pd(loop_pd),
    .busy(zq_busy), .done(zq_done), .error(zq_error), .pending(zq_pending), .update_count(zq_updates)
  );

  // RECEIVE PATH
  logic        rx_valid, rx_first, burst_over;
  logic [95:0] rx_pair;
  logic [47:0] rx_word;
  logic        fifo_overflow, fifo_underflow, fifo_clear;

  // The FIFO flags also show for traffic, where the sequencer does not watch them.
  assign status_errors = errors | {1'b0, fifo_underflow, fifo_overflow, 3'b0};

  rx_fifo fifo (
    .rst_n, .rclk, .rdata, .ren, .clk, .offset(framing), .clear_flags(fifo_clear | clear),
    .expect_more((train_ren && read_pattern) || (traffic_ren && read_left > (rx_valid ? 8'd1 : 8'd0))),
    .rx_valid, .rx_first, .rx_pair, .rx_word, .overflow(fifo_overflow), .underflow(fifo_underflow),
    .burst_over, .drained(fifo_drained)
  );

  // TRAINING
  // A retraining runs the Vref, re-centring and write-Vref steps from the codes in use.
  localparam logic [4:0] RETRAIN_STEPS = 5'b11010;

  logic train_start, train_abort, train_done, no_window, framing_error, train_tx_start;
  logic [4:0] train_steps;

  assign train_steps = retraining ? (steps & RETRAIN_STEPS) : steps;

  rx_train #(.WRITE_WORDS(WRITE_WORDS), .READ_EXTRA(READ_EXTRA), .READ_SEED(READ_SEED), .WRITE_SEED(WRITE_SEED)) training (
    .clk, .rst_n, .start(train_start), .abort(train_abort), .steps(train_steps), .settle_cycles(vref_settle),
    .initial_vref(retraining ? train_vref : override_vref), .initial_dly(retraining ? train_dly : override_dly),
    .initial_offset(retraining ? train_offset : override_offset),
    .initial_write_vref(retraining ? train_write_vref : override_write_vref),
    .rx_valid, .rx_first, .rx_pair, .burst_over,
    .ren(train_ren), .read_pattern, .tx_start(train_tx_start), .tx_busy,
    .vref(train_vref), .dly(train_dly), .offset(train_offset), .write_vref(train_write_vref),
    .busy(train_busy), .done(train_done), .no_window, .framing_error, .step(train_step),
    .trace_valid(), .trace_code(), .trace_count()
  );

  // No retraining while a trained code is overridden, since its sweeps would not reach the slice.
  sequencer start_up (
    .clk, .rst_n, .start, .clear, .retrain_interval((|override_enable[4:1]) ? '0 : retrain_interval), .bus_idle,
    .zq_start(zq_start_sequence), .zq_done, .zq_error, .zq_busy, .zq_apply,
    .train_start, .train_abort, .train_done, .train_step, .no_window, .framing_error,
    .fifo_overflow, .fifo_underflow, .fifo_clear,
    .busy(sequencer_busy), .retraining, .retrains, .trained, .errors, .timeout_step, .cycles(train_cycles)
  );

  // TRANSMIT BURSTS
  // Training writes send a part of the PRBS7 training pattern, traffic writes the selected PRBS.
  logic       tx_training;
  logic       tx_load;
  logic       tx_sending;
  logic       tx_begin;
  logic [7:0] tx_left;
  logic [1:0] tx_tail;
  logic [27:0] tx_bits;
  logic [15:0][1:0] tx_symbols;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_training <= 1'b0;
      tx_load     <= 1'b0;
      tx_sending  <= 1'b0;
      tx_begin    <= 1'b0;
      tx_left     <= '0;
      tx_tail     <= '0;
    end else begin
      tx_load  <= 1'b0;
      tx_begin <= 1'b0;
      if (!tx_busy && (train_tx_start || write_go)) begin
        tx_training <= train_tx_start;
        tx_left     <= train_tx_start ? 8'(WRITE_WORDS) : burst_words;
        tx_load     <= 1'b1;
      end else if (tx_load) begin
        tx_sending <= tx_left != '0;
        tx_begin   <= 1'b1;
      end else if (tx_sending) begin
        if (tx_left == 8'd1) begin
          tx_sending <= 1'b0;
          tx_tail    <= 2'd3;
        end
        tx_left <= tx_left - 8'd1;
      end else if (tx_tail != '0) begin
        tx_tail <= tx_tail - 2'd1;
      end
    end
  end

  assign tx_busy = tx_load || tx_sending || tx_tail != '0;

  // VREF DAC REFRESH
  // A DAC held on its capacitor drifts, so a write never holds the DACs for
  // more than vref_refresh cycles: they are turned on for REFRESH_ON cycles
  // and held again. Gaps between bursts shorter than REFRESH_ON do not count
  // as a refresh, because the DAC needs about 22 ns to settle.
  logic [15:0] vref_held;                  // cycles since the DACs were last on for REFRESH_ON in a row
  logic [3:0]  vref_on_run;
  logic [3:0]  refresh_left;

  assign vref_en = !tx_busy || refresh_left != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vref_held    <= '0;
      vref_on_run  <= 4'(REFRESH_ON);
      refresh_left <= '0;
    end else begin
      if (!vref_en)                            vref_on_run <= '0;
      else if (vref_on_run != 4'(REFRESH_ON)) vref_on_run <= vref_on_run + 4'd1;

      if (vref_en && vref_on_run >= 4'(REFRESH_ON - 1)) vref_held <= '0;
      else if (vref_held != '1)                      vref_held <= vref_held + 16'd1;

      if (refresh_left != '0)
        refresh_left <= refresh_left - 4'd1;
      else if (17'(vref_held) + 17'd1 >= 17'(vref_refresh))
        refresh_left <= 4'(REFRESH_ON);
    end
  end

  prbs #(.WIDTH(28)) tx_pattern (
    .clk, .rst_n, .pattern(tx_training ? 2'd0 : prbs_pattern),
    .seed(tx_training ? WRITE_SEED : '1), .gen_restart(tx_load), .gen_advance(tx_sending),
    .gen_data(tx_bits),
    .check_restart(1'b1), .check_valid(1'b0), .check_data('0), .check_locked(), .error_count()
  );

  mta_enc encoder (
    .clk, .rst_n, .valid(tx_sending), .burst_start(tx_begin),
    .data(tx_bits), .symbols(tx_symbols), .symbols_valid(wen)
  );

  tx_gear gear (.clk, .ck200, .rst_n, .symbols(tx_symbols), .t0, .t1, .t2);

  // TRAFFIC READS
  // ren covers the burst with its preamble and postamble, READ_EXTRA cycles
  // in all. The words go on arriving after ren falls, because a short burst
  // only leaves the FIFO when it drains.
  logic [8:0]  ren_left;
  logic [3:0]  drain_wait;
  logic        read_first;
  logic [15:0][1:0] rx_symbols;
  logic [27:0] rx_data;
  logic        rx_data_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      traffic_ren <= 1'b0;
      ren_left    <= '0;
      read_left   <= '0;
      reading     <= 1'b0;
      drain_wait  <= '0;
      read_first  <= 1'b0;
    end else begin
      read_first <= 1'b0;
      if (read_go) begin
        traffic_ren <= 1'b1;
        ren_left    <= {1'b0, burst_words} + 9'(READ_EXTRA);
        read_left   <= burst_words;
        reading     <= 1'b1;
        drain_wait  <= '0;
        read_first  <= 1'b1;
      end else if (reading) begin
        if (ren_left != '0) ren_left <= ren_left - 9'd1;
        else                traffic_ren <= 1'b0;
        if (rx_valid && read_left != '0) read_left <= read_left - 8'd1;
        if (burst_over) drain_wait <= drain_wait + 4'd1;
        if (read_left == '0 || drain_wait == 4'd15) begin
          traffic_ren <= 1'b0;
          reading     <= 1'b0;
        end
      end
    end
  end

  always_comb begin
    for (int i = 0; i < 16; i++)
      rx_symbols[i] = 2'd3 - 2'(rx_word[3*i]) - 2'(rx_word[3*i + 1]) - 2'(rx_word[3*i + 2]);
  end

  mta_dec decoder (
    .clk, .rst_n, .valid(rx_valid && reading && read_left != '0), .burst_start(rx_first),
    .symbols(rx_symbols), .data(rx_data), .data_valid(rx_data_valid), .step_error()
  );

  prbs #(.WIDTH(28)) rx_check (
    .clk, .rst_n, .pattern(prbs_pattern),
    .seed('1), .gen_restart(1'b0), .gen_advance(1'b0), .gen_data(),
    .check_restart(read_first || clear), .check_valid(rx_data_valid), .check_data(rx_data),
    .check_locked(), .error_count(prbs_errors)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      prbs_words <= '0;
    else if (read_first || clear)
      prbs_words <= '0;
    else if (rx_data_valid)
      prbs_words <= prbs_words + 32'd1;
  end

endmodule
