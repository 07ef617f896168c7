// ZQ calibration loop, a replica search of the pull-up then the pull-down trim with periodic recalibration.

module zq_loop (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,               // search now
  input  logic [7:0]  settle_cycles,       // replica settling after a code change
  input  logic [31:0] recal_interval,      // clk cycles between searches, 0 stops them
  input  logic        bus_idle,            // driver codes may change in this cycle
  input  logic        apply,               // a retraining starts, so held codes go to the driver now
  input  logic        comp_q,              // pull-up step: 1 while the replica is stronger than the reference
                                           // pull-down step: 1 while the replica pull-down is weaker
  output logic        comp_en,
  output logic        comp_clk,
  output logic        pd_step,
  output logic [4:0]  replica_pu,
  output logic [4:0]  replica_pd,
  output logic [4:0]  zq_pu,
  output logic [4:0]  zq_pd,
  output logic        busy,
  output logic        done,                // one cycle when a search has ended, after any copy
  output logic        error,               // the last search ran out of the trim range
  output logic        pending,             // a periodic search's codes wait for the next retraining
  output logic [7:0]  update_count         // searches copied to the driver
);

  localparam logic [4:0] MID_CODE = 5'd16;

  typedef enum logic [2:0] {IDLE, SETTLE, STROBE, COPY} state_t;

  state_t     state;
  logic [7:0] wait_count;
  logic [4:0] trial;
  logic [4:0] kept;
  logic [4:0] step_bit;
  logic       zero_check;                  // code 0 itself is on trial
  logic       hit;
  logic [4:0] trial_next;

  logic [31:0] recal_count;
  logic        calibrated;
  logic        recal_due;
  logic        periodic;                   // the search now running was started by the timer
  logic [4:0]  held_pu;
  logic [4:0]  held_pd;

  // A hit keeps the trial bit. The pull-up keeps codes that are still too
  // weak and the pull-down search lands one above the last weak code, so the
  // comparator's half-step offset rounds both searches to the nearest code.
  logic [4:0] kept_next;
  logic       try_zero;                    // every trial missed, so code 0 itself is tried
  logic       step_over;
  logic       in_range;
  logic [4:0] found;

  always_comb begin
    hit       = pd_step ? comp_q : !comp_q;
    kept_next = hit ? trial : kept;
    try_zero  = !zero_check && step_bit == 5'd1 && kept_next == '0;
    trial_next = try_zero ? '0 : kept_next | (step_bit >> 1);
    step_over = zero_check || (step_bit == 5'd1 && !try_zero);
    in_range  = zero_check ? hit : kept_next != 5'd31;
    found     = (zero_check ? 5'd0 : kept_next) + 5'(pd_step);
  end

  assign recal_due = calibrated && recal_interval != '0 && recal_count >= recal_interval;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      wait_count   <= '0;
      trial        <= MID_CODE;
      kept         <= '0;
      step_bit     <= MID_CODE;
      zero_check   <= 1'b0;
      pd_step      <= 1'b0;
      comp_en      <= 1'b0;
      comp_clk     <= 1'b0;
      replica_pu   <= MID_CODE;
      replica_pd   <= MID_CODE;
      zq_pu        <= MID_CODE;
      zq_pd        <= MID_CODE;
      done         <= 1'b0;
      error        <= 1'b0;
      calibrated   <= 1'b0;
      update_count <= '0;
      periodic     <= 1'b0;
      pending      <= 1'b0;
      held_pu      <= MID_CODE;
      held_pd      <= MID_CODE;
    end else begin
      done <= 1'b0;

      // A periodic search's codes reach the driver and ODT only as a
      // retraining starts, because one code moves a write or read eye by
      // about 8 mV until the Vrefs are trained again.
      if (apply && pending) begin
        zq_pu        <= held_pu;
        zq_pd        <= held_pd;
        pending      <= 1'b0;
        update_count <= update_count + 8'd1;
      end

      // A search asked for while a periodic one runs takes over its result.
      if (start && state != IDLE) periodic <= 1'b0;

      case (state)
        IDLE: begin
          if (start || recal_due) begin
            periodic   <= !start;
            comp_en    <= 1'b1;
            pd_step    <= 1'b0;
            trial      <= MID_CODE;
            kept       <= '0;
            step_bit   <= MID_CODE;
            zero_check <= 1'b0;
            replica_pu <= MID_CODE;
            wait_count <= settle_cycles;
            state      <= SETTLE;
          end
        end

        SETTLE: begin
          if (wait_count == '0) begin
            comp_clk   <= 1'b1;
            wait_count <= 8'd1;
            state      <= STROBE;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        // comp_q is read two cycles after the comparator clock rises, as the clock falls
        STROBE: begin
          if (wait_count != '0) begin
            wait_count <= wait_count - 8'd1;
          end else if (!step_over) begin
            comp_clk   <= 1'b0;
            kept       <= kept_next;
            trial      <= trial_next;
            step_bit   <= step_bit >> 1;
            zero_check <= try_zero;
            if (pd_step) replica_pd <= trial_next;
            else         replica_pu <= trial_next;
            wait_count <= settle_cycles;
            state      <= SETTLE;
          end else if (!in_range) begin
            comp_clk <= 1'b0;
            error    <= 1'b1;
            comp_en  <= 1'b0;
            done     <= 1'b1;
            state    <= IDLE;
          end else if (!pd_step) begin
            comp_clk   <= 1'b0;
            replica_pu <= found;
            replica_pd <= MID_CODE;
            pd_step    <= 1'b1;
            trial      <= MID_CODE;
            kept       <= '0;
            step_bit   <= MID_CODE;
            zero_check <= 1'b0;
            wait_count <= settle_cycles;
            state      <= SETTLE;
          end else if (periodic) begin
            comp_clk   <= 1'b0;
            replica_pd <= found;
            comp_en    <= 1'b0;
            held_pu    <= replica_pu;
            held_pd    <= found;
            pending    <= 1'b1;
            error      <= 1'b0;
            done       <= 1'b1;
            state      <= IDLE;
          end else begin
            comp_clk   <= 1'b0;
            replica_pd <= found;
            comp_en    <= 1'b0;
            state      <= COPY;
          end
        end

        // Driver codes change only between bursts.
        COPY: begin
          if (bus_idle) begin
            zq_pu        <= replica_pu;
            zq_pd        <= replica_pd;
            error        <= 1'b0;
            calibrated   <= 1'b1;
            pending      <= 1'b0;
            update_count <= update_count + 8'd1;
            done         <= 1'b1;
            state        <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign busy = state != IDLE;

  // RECALIBRATION TIMER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      recal_count <= '0;
    else if (state != IDLE || !calibrated)
      recal_count <= '0;
    else if (recal_count < recal_interval)
      recal_count <= recal_count + 32'd1;
  end

endmodule
