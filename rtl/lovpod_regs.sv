// Register block on the synchronous control bus.

module lovpod_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  output logic [31:0] rdata,

  // CONTROL PULSES
  output logic        start,
  output logic        zq_now,
  output logic        clear,
  output logic        write_burst,
  output logic        read_burst,

  // SETTINGS
  output logic [4:0]  steps,
  output logic [4:0]  override_enable,     // zq, vref, dly, offset, write vref
  output logic [9:0]  override_zq,         // pd in 9:5, pu in 4:0
  output logic [35:0] override_vref,
  output logic [5:0]  override_dly,
  output logic [3:0]  override_offset,
  output logic [17:0] override_write_vref,
  output logic [31:0] recal_interval,      // cycles between periodic ZQ searches
  output logic [31:0] retrain_interval,    // cycles between periodic retrainings
  output logic [7:0]  zq_settle,
  output logic [7:0]  vref_settle,
  output logic [7:0]  burst_words,
  output logic [1:0]  prbs_pattern,
  output logic [15:0] vref_refresh,        // longest DAC hold in a write, in cycles

  // STATUS
  input  logic        busy,
  input  logic        retraining,
  input  logic [15:0] retrains,
  input  logic        trained,
  input  logic [5:0]  errors,
  input  logic [2:0]  timeout_step,
  input  logic [2:0]  train_step,
  input  logic        zq_busy,
  input  logic        zq_error,
  input  logic [7:0]  zq_updates,
  input  logic [4:0]  zq_pu,
  input  logic [4:0]  zq_pd,
  input  logic [4:0]  replica_pu,
  input  logic [4:0]  replica_pd,
  input  logic [35:0] vref,
  input  logic [5:0]  dly,
  input  logic [3:0]  offset,
  input  logic [17:0] write_vref,
  input  logic [31:0] prbs_errors,
  input  logic [31:0] prbs_words,
  input  logic [31:0] train_cycles
);

  // ADDRESS MAP
  localparam logic [5:0] CONTROL            = 6'h00;
  localparam logic [5:0] STATUS             = 6'h01;
  localparam logic [5:0] STEPS              = 6'h02;
  localparam logic [5:0] ZQ_CODES           = 6'h03;
  localparam logic [5:0] VREF_LOW           = 6'h04;
  localparam logic [5:0] VREF_HIGH          = 6'h05;
  localparam logic [5:0] TIMING             = 6'h06;
  localparam logic [5:0] OVERRIDE           = 6'h07;
  localparam logic [5:0] OVERRIDE_ZQ        = 6'h08;
  localparam logic [5:0] OVERRIDE_VREF_LOW  = 6'h09;
  localparam logic [5:0] OVERRIDE_VREF_HIGH = 6'h0a;
  localparam logic [5:0] OVERRIDE_TIMING    = 6'h0b;
  localparam logic [5:0] RECAL_INTERVAL     = 6'h0c;
  localparam logic [5:0] SETTLE             = 6'h0d;
  localparam logic [5:0] BURST              = 6'h0e;
  localparam logic [5:0] PRBS_ERRORS        = 6'h0f;
  localparam logic [5:0] PRBS_WORDS         = 6'h10;
  localparam logic [5:0] TRAIN_CYCLES       = 6'h11;
  localparam logic [5:0] VREF_REFRESH       = 6'h12;
  localparam logic [5:0] WRITE_VREF         = 6'h13;
  localparam logic [5:0] OVERRIDE_WRITE_VREF = 6'h14;
  localparam logic [5:0] RETRAIN_INTERVAL   = 6'h15;
  localparam logic [5:0] RETRAINS           = 6'h16;

  localparam logic [31:0] ZQ_PERIOD      = 32'd12_800_000;    // 128 ms at 100 MHz
  localparam logic [31:0] RETRAIN_PERIOD = 32'd102_400_000;   // 1.024 s

  function automatic logic [31:0] four_codes(input logic [23:0] codes);
    four_codes = {2'b0, codes[23:18], 2'b0, codes[17:12], 2'b0, codes[11:6], 2'b0, codes[5:0]};
  endfunction

  function automatic logic [23:0] codes_of(input logic [31:0] word);
    codes_of = {word[29:24], word[21:16], word[13:8], word[5:0]};
  endfunction

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start               <= 1'b0;
      zq_now              <= 1'b0;
      clear               <= 1'b0;
      write_burst         <= 1'b0;
      read_burst          <= 1'b0;
      steps               <= 5'h1f;
      override_enable     <= '0;
      override_zq         <= {5'd16, 5'd16};
      override_vref       <= {6'd32, 6'd32, 6'd40, 6'd32, 6'd32, 6'd40};
      override_dly        <= 6'd32;
      override_offset     <= '0;
      override_write_vref <= {6'd32, 6'd32, 6'd32};
      recal_interval      <= ZQ_PERIOD;
      retrain_interval    <= RETRAIN_PERIOD;
      zq_settle           <= 8'd16;
      vref_settle         <= 8'd8;
      burst_words         <= 8'd16;
      prbs_pattern        <= 2'd1;
      vref_refresh        <= 16'd200;
    end else begin
      start       <= we && addr == CONTROL && wdata[0];
      zq_now      <= we && addr == CONTROL && wdata[1];
      clear       <= we && addr == CONTROL && wdata[2];
      write_burst <= we && addr == CONTROL && wdata[3];
      read_burst  <= we && addr == CONTROL && wdata[4];

      if (we) begin
        case (addr)
          STEPS:              steps <= wdata[4:0];
          OVERRIDE:           override_enable <= wdata[4:0];
          OVERRIDE_ZQ:        override_zq <= {wdata[12:8], wdata[4:0]};
          OVERRIDE_VREF_LOW:  override_vref[23:0] <= codes_of(wdata);
          OVERRIDE_VREF_HIGH: override_vref[35:24] <= {wdata[13:8], wdata[5:0]};
          OVERRIDE_TIMING: begin
            override_dly    <= wdata[5:0];
            override_offset <= wdata[11:8];
          end
          OVERRIDE_WRITE_VREF: override_write_vref <= {wdata[21:16], wdata[13:8], wdata[5:0]};
          RECAL_INTERVAL:     recal_interval <= wdata;
          RETRAIN_INTERVAL:   retrain_interval <= wdata;
          SETTLE: begin
            zq_settle   <= wdata[7:0];
            vref_settle <= wdata[15:8];
          end
          BURST: begin
            burst_words  <= wdata[7:0];
            prbs_pattern <= wdata[9:8];
          end
          VREF_REFRESH:       vref_refresh <= wdata[15:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        STATUS:             rdata <= {7'd0, retraining, zq_updates, zq_error, zq_busy, train_step, timeout_step,
                                      errors, trained, busy};
        STEPS:              rdata <= {27'd0, steps};
        ZQ_CODES:           rdata <= {3'd0, replica_pd, 3'd0, replica_pu, 3'd0, zq_pd, 3'd0, zq_pu};
        VREF_LOW:           rdata <= four_codes(vref[23:0]);
        VREF_HIGH:          rdata <= four_codes({12'd0, vref[35:24]});
        TIMING:             rdata <= {20'd0, offset, 2'd0, dly};
        OVERRIDE:           rdata <= {27'd0, override_enable};
        OVERRIDE_ZQ:        rdata <= {19'd0, override_zq[9:5], 3'd0, override_zq[4:0]};
        OVERRIDE_VREF_LOW:  rdata <= four_codes(override_vref[23:0]);
        OVERRIDE_VREF_HIGH: rdata <= four_codes({12'd0, override_vref[35:24]});
        OVERRIDE_TIMING:    rdata <= {20'd0, override_offset, 2'd0, override_dly};
        RECAL_INTERVAL:     rdata <= recal_interval;
        RETRAIN_INTERVAL:   rdata <= retrain_interval;
        RETRAINS:           rdata <= {16'd0, retrains};
        SETTLE:             rdata <= {16'd0, vref_settle, zq_settle};
        BURST:              rdata <= {22'd0, prbs_pattern, burst_words};
        PRBS_ERRORS:        rdata <= prbs_errors;
        PRBS_WORDS:         rdata <= prbs_words;
        TRAIN_CYCLES:       rdata <= train_cycles;
        VREF_REFRESH:       rdata <= {16'd0, vref_refresh};
        WRITE_VREF:         rdata <= four_codes({6'd0, write_vref});
        OVERRIDE_WRITE_VREF: rdata <= four_codes({6'd0, override_write_vref});
        default:            rdata <= '0;
      endcase
    end
  end

endmodule
