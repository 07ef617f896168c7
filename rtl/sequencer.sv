// Start-up sequencer, ZQ calibration then read and write training, with a time-out on every step.

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        clear,

  // ZQ
  output logic        zq_start,
  input  logic        zq_done,
  input  logic        zq_error,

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

  output logic        busy,
  output logic        trained,             // the last start ended without an error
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

  typedef enum logic [1:0] {IDLE, ZQ, TRAIN} state_t;

  state_t     state;
  logic [2:0] step_seen;
  logic [11:0] step_cycles;

  assign busy = state != IDLE;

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
    end else begin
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
            state        <= ZQ;
          end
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
          cycles <= cycles + 32'd1;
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
