// Start-up sequencer, ZQ calibration then read and write training, and periodic retraining, with a time-out on every step.

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        clear,
  input  logic [31:0] retrain_interval,    // clk cycles from one training to the next retraining, 0 stops them
  input  logic        bus_idle,            // no burst is running or waiting

  // ZQ
  output logic        zq_start,
  input  logic        zq_done,
  input  logic        zq_error,
  input  logic        zq_busy,
  output logic        zq_apply,            // held codes of a periodic search go to the driver

  // TRAINING
  output logic        train_start,
  output logic        train_abort,
  input  logic        train_done,
  input  logic [2:0]  train_step,
  input  logic        no_window,
  input  logic        framing_error,
  input  logic        fifo_overflow,
  input  logic        fifo_underflow,
  output logic        fifo_clear,

  output logic        busy,                // start-up
  output logic        retraining,          // a periodic retraining holds the bus
  output logic [15:0] retrains,            // periodic retrainings since the last start
  output logic        trained,             // the last training ended without an error
  output logic [5:0]  errors,              // zq, no window, framing, overflow, underflow, time-out
  output logic [2:0]  timeout_step,        // 0 is ZQ
  output logic [31:0] cycles               // from start to the end of training
);

  // Limits are two to three times each step's planned length.
  function automatic logic [11:0] limit_of(input logic [2:0] step);
    case (step)
      3'd0:    limit_of = 12'd600;
      3'd1:    limit_of = 12'd1700;
      3'd2:    limit_of = 12'd1900;
      3'd3:    limit_of = 12'd300;
      3'd4:    limit_of = 12'd2000;
      default: limit_of = 12'd1800;
    endcase
  endfunction

  typedef enum logic [1:0] {IDLE, ZQ, TRAIN, APPLY} state_t;

  state_t      state;
  logic [2:0]  step_seen;
  logic [11:0] step_cycles;
  logic        periodic;                   // the training now running is a periodic retraining
  logic [31:0] retrain_count;
  logic        retrain_due;

  assign busy        = state != IDLE && !periodic;
  assign retraining  = state != IDLE && periodic;
  assign retrain_due = trained && retrain_interval != '0 && retrain_count >= retrain_interval;

  // RETRAINING TIMER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      retrain_count <= '0;
    else if (state != IDLE || !trained)
      retrain_count <= '0;
    else if (retrain_count < retrain_interval)
      retrain_count <= retrain_count + 32'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      zq_start     <= 1'b0;
      train_start  <= 1'b0;
      train_abort  <= 1'b0;
      fifo_clear   <= 1'b0;
      trained      <= 1'b0;
      errors       <= '0;
      timeout_step <= '0;
      cycles       <= '0;
      step_seen    <= '0;
      step_cycles  <= '0;
      periodic     <= 1'b0;
      zq_apply     <= 1'b0;
      retrains     <= '0;
    end else begin
      zq_apply    <= 1'b0;
      zq_start    <= 1'b0;
      train_start <= 1'b0;
      train_abort <= 1'b0;
      fifo_clear  <= 1'b0;

      if (clear && state == IDLE) begin
        errors       <= '0;
        timeout_step <= '0;
      end

      case (state)
        IDLE: begin
          if (start) begin
            zq_start     <= 1'b1;
            fifo_clear   <= 1'b1;
            trained      <= 1'b0;
            errors       <= '0;
            timeout_step <= '0;
            cycles       <= '0;
            step_cycles  <= '0;
            periodic     <= 1'b0;
            retrains     <= '0;
            state        <= ZQ;
          end else if (retrain_due && bus_idle && !zq_busy) begin
            zq_apply   <= 1'b1;
            fifo_clear <= 1'b1;
            periodic   <= 1'b1;
            state      <= APPLY;
          end
        end

        // The driver and ODT take their new codes a cycle before the retraining starts.
        APPLY: begin
          train_start <= 1'b1;
          step_seen   <= '0;
          step_cycles <= '0;
          retrains    <= retrains + 16'd1;
          state       <= TRAIN;
        end

        ZQ: begin
          cycles      <= cycles + 32'd1;
          step_cycles <= step_cycles + 12'd1;
          if (zq_done) begin
            if (zq_error) begin
              errors[0] <= 1'b1;
              state     <= IDLE;
            end else begin
              train_start <= 1'b1;
              step_seen   <= '0;
              step_cycles <= '0;
              state       <= TRAIN;
            end
          end else if (step_cycles >= limit_of(3'd0)) begin
            errors[5]    <= 1'b1;
            timeout_step <= 3'd0;
            state        <= IDLE;
          end
        end

        TRAIN: begin
          if (!periodic) cycles <= cycles + 32'd1;
          if (train_step != step_seen) begin
            step_seen   <= train_step;
            step_cycles <= '0;
          end else begin
            step_cycles <= step_cycles + 12'd1;
          end

          if (train_done) begin
            errors[1] <= no_window;
            errors[2] <= framing_error;
            trained   <= !no_window && !framing_error && !fifo_overflow && !fifo_underflow;
            errors[3] <= fifo_overflow;
            errors[4] <= fifo_underflow;
            state     <= IDLE;
          end else if (fifo_overflow || fifo_underflow) begin
            errors[3]   <= fifo_overflow;
            errors[4]   <= fifo_underflow;
            train_abort <= 1'b1;
            state       <= IDLE;
          end else if (step_cycles >= limit_of(step_seen) && !train_start) begin
            errors[5]    <= 1'b1;
            timeout_step <= step_seen;
            train_abort  <= 1'b1;
            state        <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
