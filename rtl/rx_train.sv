// Read and write training on the MTA-coded PRBS7 training pattern.

module rx_train #(
  parameter int COUNT_DELAY    = 11,       // cycles from a code change to its decisions at the counters, 10 to 11 in simulation
  parameter int LATENCY_SPREAD = 3,        // uncertainty of that delay over rclk phase
  parameter int WRITE_WORDS    = 8,        // words a write-Vref burst sends and reads back
  parameter int READ_EXTRA     = 8,        // cycles of ren beyond the words of a read-back
  parameter int STRESS         = 2,        // codes past each trained Vref edge in the re-centring scan
  parameter logic [30:0] READ_SEED  = 31'h7f,  // PRBS7 state of the DRAM's training pattern
  parameter logic [30:0] WRITE_SEED = 31'd99   // and of the write-Vref bursts
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [4:0]  steps,               // strobe, Vref, framing, re-centring, write Vref
  input  logic [7:0]  settle_cycles,       // DAC settling ahead of each count window

  // CODES FOR SKIPPED STEPS
  input  logic [35:0] initial_vref,
  input  logic [5:0]  initial_dly,
  input  logic [3:0]  initial_offset,
  input  logic [17:0] initial_write_vref,

  // RECEIVED WORDS
  input  logic        rx_valid,
  input  logic        rx_first,
  input  logic [95:0] rx_pair,
  input  logic        burst_over,

  // BURSTS
  output logic        ren,
  output logic        read_pattern,        // the DRAM sends its training pattern, not stored data
  output logic        tx_start,            // write WRITE_WORDS words of the training pattern
  input  logic        tx_busy,

  // CODES
  output logic [35:0] vref,                // slicer s in bits 6s+5:6s
  output logic [5:0]  dly,
  output logic [3:0]  offset,
  output logic [17:0] write_vref,          // high, middle, low threshold in bits 5:0, 11:6, 17:12

  output logic        busy,
  output logic        done,
  output logic        no_window,
  output logic        framing_error,
  output logic [2:0]  step,
  output logic        trace_valid,
  output logic [5:0]  trace_code,
  output logic [15:0] trace_count
);

  localparam int CODE_CYCLES     = 24;
  localparam int COARSE_WORDS    = 5;      // words a coarse Vref window counts, pass or fail only
  localparam int PERIOD_WORDS    = 32;     // words holding one 508-symbol period of the pattern
  localparam int SCAN_CYCLES     = 31;     // a re-centring window, nearly one period of the 508-symbol pattern
  localparam int STROBE_CYCLES   = 18;     // a strobe-step window, whose Vrefs stay at nominal
  localparam int STROBE_SETTLE   = 2;      // cycles of a new dly before its decisions count
  localparam int SCAN_CANDIDATES = 16;
  localparam int RESCAN_CODES    = 4;      // Vref codes tried at each edge after the dly moves
  localparam logic [35:0] NOMINAL_VREF = {6'd32, 6'd32, 6'd40, 6'd32, 6'd32, 6'd40};
  localparam int          NOMINAL_WRITE_VREF = 32;
  localparam int          WRITE_VREF_CODES   = 64;
  localparam int          WRITE_LADDER_GAP   = 42;     // codes between neighbouring DRAM write Vrefs, 0.2 VDDQ at 1.71 V

  localparam logic [1:0] WRITE_HUNT    = 2'd0;
  localparam logic [1:0] WRITE_UPPER   = 2'd1;
  localparam logic [1:0] WRITE_LOWER   = 2'd2;
  localparam logic [1:0] WRITE_SETTLED = 2'd3;

  localparam logic [2:0] STEP_STROBE   = 3'd1;
  localparam logic [2:0] STEP_VREF     = 3'd2;
  localparam logic [2:0] STEP_FRAMING  = 3'd3;
  localparam logic [2:0] STEP_RECENTRE = 3'd4;
  localparam logic [2:0] STEP_WRITE    = 3'd5;

  typedef enum logic [3:0] {
    IDLE, NEXT_STEP, OPEN_BURST, WAIT_FIRST, RESWEEP, SWEEP, PICK, FINISH, DRAIN,
    WRITE_SEND, WRITE_WAIT, WRITE_GAP, WRITE_READ, WRITE_DRAIN, WRITE_END
  } state_t;

  state_t state;

  // SWEEP SCHEDULE
  // Codes change at the end of each window on the apply side. The count side
  // runs the same schedule COUNT_DELAY cycles later, so each count window sees
  // only decisions taken after its code had settled.
  logic [5:0] apply_index;
  logic [8:0] apply_phase;
  logic [5:0] count_index;
  logic [8:0] count_phase;
  logic [4:0] lead;
  logic       count_running;
  logic [5:0] last_index;
  logic       rescan;                      // series of Vref edge windows, in step 2 or after dly moved
  logic       count_enable;
  logic       close;                       // last cycle of a count window
  logic       apply_end;
  logic       sweep_start;

  // In the re-centring scan only the first window moves the Vrefs, so the
  // windows after it skip the DAC settling and are half as long.
  function automatic logic short_window(input logic [2:0] current, input logic again, input logic [5:0] index);
    short_window = current == STEP_RECENTRE && !again && index != '0;
  endfunction

  // A window that places a Vref edge counts one whole period of the pattern,
  // so that every symbol history is seen at the code tried.
  function automatic logic whole_window(input logic [2:0] current, input logic again);
    whole_window = again && (current == STEP_VREF || current == STEP_RECENTRE);
  endfunction

  // The strobe step moves only dly, so its windows skip the DAC settling too.
  function automatic logic [8:0] window_length(input logic [2:0] current, input logic again, input logic [5:0] index,
                                               input logic [7:0] settle);
    if (current == STEP_STROBE)                   window_length = 9'(STROBE_CYCLES);
    else if (short_window(current, again, index)) window_length = 9'(SCAN_CYCLES);
    else if (whole_window(current, again))        window_length = 9'(settle) + 9'(PERIOD_WORDS + LATENCY_SPREAD);
    else if (current == STEP_VREF)                window_length = 9'(settle) + 9'(COARSE_WORDS + LATENCY_SPREAD);
    else                                          window_length = 9'(CODE_CYCLES);
  endfunction

  logic [8:0] count_length;
  logic [7:0] count_settle;
  logic       whole;
  logic [7:0] words_counted;
  logic       period_full;                 // the whole period is counted
  logic       period_last;                 // the word now counted ends the period inside it

  assign whole        = whole_window(step, rescan);
  assign period_full  = whole && words_counted == 8'(PERIOD_WORDS);
  assign period_last  = whole && words_counted == 8'(PERIOD_WORDS - 1);
  assign count_length = window_length(step, rescan, count_index, settle_cycles);
  assign count_settle = (step == STEP_STROBE) ? 8'(STROBE_SETTLE)
                        : short_window(step, rescan, count_index) ? 8'd0 : settle_cycles;
  assign count_enable = count_running && count_phase >= 9'(count_settle)
                        && count_phase < count_length - 9'(LATENCY_SPREAD) && !period_full;
  assign close = count_running && count_phase == count_length - 9'd1;
  assign apply_end = apply_phase == window_length(step, rescan, apply_index, settle_cycles) - 9'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      apply_index   <= '0;
      apply_phase   <= '0;
      count_index   <= '0;
      count_phase   <= '0;
      lead          <= '0;
      count_running <= 1'b0;
    end else if (sweep_start || state == NEXT_STEP) begin
      apply_index   <= '0;
      apply_phase   <= '0;
      count_index   <= '0;
      count_phase   <= '0;
      lead          <= 5'(COUNT_DELAY);
      count_running <= 1'b0;
    end else if (state == SWEEP) begin
      if (apply_end) begin
        apply_phase <= '0;
        if (apply_index != last_index) apply_index <= apply_index + 6'd1;
      end else begin
        apply_phase <= apply_phase + 9'd1;
      end

      if (!count_running) begin
        if (lead == '0) count_running <= 1'b1;
        else            lead <= lead - 5'd1;
      end else if (close) begin
        count_phase <= '0;
        count_index <= count_index + 6'd1;
      end else begin
        count_phase <= count_phase + 9'd1;
      end
    end
  end

  // COMPARE AND COUNT
  logic             burst_restart;
  logic             compared;
  logic             window;
  logic [15:0][7:0] offset_count;
  logic [5:0][7:0]  slicer_count;
  logic [5:0][7:0]  above_count;
  logic [5:0][7:0]  below_count;

  // The write bursts carry the 32 groups of the pattern that start at state
  // 99, because their write eyes match those of the whole pattern within half
  // a code on the tt and development parameter sets. The 32 groups from the
  // read pattern's own start miss the worst history of the middle eye's upper
  // edge and put the middle write Vref a code high.
  rx_compare compare (
    .clk, .rst_n, .restart(burst_restart), .seed((step == STEP_WRITE) ? WRITE_SEED : READ_SEED), .rx_valid, .rx_first, .rx_pair, .offset,
    .clear(sweep_start || close || state == WRITE_SEND), .window, .partial(period_last), .compared,
    .offset_count, .slicer_count, .above_count, .below_count, .words_counted
  );

  assign window = (state == SWEEP && count_enable)
                  || (state == WRITE_READ && words_counted < 8'(WRITE_WORDS));

  // PASSING RUNS
  // Each framing offset, slicer and write threshold keeps its longest run of
  // passing codes.
  logic [15:0][5:0] offset_run_start;
  logic [15:0][5:0] offset_run_length;
  logic [15:0][5:0] offset_best_start;
  logic [15:0][5:0] offset_best_length;

  logic [5:0][5:0] vref_run_start;
  logic [5:0][5:0] vref_run_length;
  logic [5:0][5:0] vref_best_start;        // in even codes, from the coarse sweep
  logic [5:0][5:0] vref_best_length;

  logic [1:0]      write_phase;
  logic [2:0]      write_found;            // a passing code is known
  logic            write_lost;             // the hunt ended without one for some threshold
  logic [3:0]      hunt_index;
  logic [2:0][5:0] pass_low;               // lowest and highest passing code known
  logic [2:0][5:0] pass_high;
  logic [2:0][6:0] fail_above;             // lowest failing code above, 64 for none
  logic [2:0][6:0] fail_below;             // highest failing code below plus one, 0 for none

  logic [5:0]      trained_dly;
  logic [5:0]      scan_first;             // dly of the first re-centring candidate, even
  logic [4:0]      scan_count;
  logic [5:0]      scan_step;              // 2, or 3 or 4 across a strobe window too wide for 16 candidates
  logic [5:0]      recentre_dly;           // dly the scan kept
  logic signed [5:0][9:0] trained_low;     // Vref window edges in quarter codes, from step 2
  logic signed [5:0][9:0] trained_high;
  logic signed [5:0][9:0] rescan_low;      // the same edges from the series of edge windows
  logic signed [5:0][9:0] rescan_high;
  logic [5:0]      rescan_low_found;
  logic [5:0]      rescan_high_found;
  logic signed [5:0][7:0] rescan_low_start;    // code of each slicer's first window in the series
  logic signed [5:0][7:0] rescan_high_start;
  logic [5:0]      rescan_low_inward;      // the series walks toward the middle of the window
  logic [5:0]      rescan_high_inward;
  logic [5:0]      rescan_low_turn;        // the old edge's code failed throughout, so walk inward next
  logic [5:0]      rescan_high_turn;
  localparam int  RESCAN_SERIES = 3;      // series at most, so an edge is found up to 9 codes in or 10 out
  // Step 2's first series starts this far inside the coarse sweep's first
  // failing codes, because a short window can pass codes past an edge.
  localparam int  EDGE_INSET    = 3;
  logic [1:0]      rescan_series;
  logic            series_high;            // the series has windows on the upper edges

  // CODES ON THE APPLY SIDE
  logic [5:0]  sweep_dly;
  logic [35:0] sweep_vref;
  logic [35:0] trained_vref;

  // Code arithmetic stays 12 bits wide, because 32-bit integers here became
  // full-width adders and comparators that synthesis did not trim.
  typedef logic signed [11:0] code_t;

  function automatic logic [5:0] clamp_code(input code_t value);
    clamp_code = (value < code_t'(0)) ? 6'd0 : (value > code_t'(63)) ? 6'd63 : 6'(value);
  endfunction

  // first failing code above and below a trained window
  function automatic code_t code_above(input logic signed [9:0] high_edge);
    code_above = (code_t'(high_edge) + code_t'(3)) >>> 2;
  endfunction

  function automatic code_t code_below(input logic signed [9:0] low_edge);
    code_below = code_t'(low_edge) >>> 2;
  endfunction

  // A rescan series tries RESCAN_CODES codes at each upper edge still open
  // and then at each lower one. The first series walks outward from just
  // inside the old edges, and later ones go on outward, or walk inward where
  // the code just inside the old edge failed throughout.
  function automatic logic rescan_low_side(input logic high_windows, input logic [5:0] index);
    rescan_low_side = !high_windows || index >= 6'(RESCAN_CODES);
  endfunction

  function automatic code_t rescan_code(input logic signed [7:0] first, input logic upward, input logic high_windows,
                                        input logic [5:0] index);
    code_t distance;
    distance = (high_windows && index >= 6'(RESCAN_CODES)) ? code_t'(index) - code_t'(RESCAN_CODES) : code_t'(index);
    rescan_code = upward ? code_t'(first) + distance : code_t'(first) - distance;
  endfunction

  always_comb begin
    sweep_dly  = trained_dly;
    sweep_vref = trained_vref;

    case (step)
      STEP_STROBE: begin
        sweep_dly  = {apply_index[4:0], 1'b0};
        sweep_vref = NOMINAL_VREF;
      end

      STEP_VREF: begin
        for (int s = 0; s < 6; s++)
          sweep_vref[6*s +: 6] = {apply_index[4:0], 1'b0};
      end

      // The scan holds the ckr Vrefs STRESS codes above their trained window
      // and the ckf Vrefs as far below it, and steps dly across the strobe
      // window. Window 0 lets the DACs settle and is not scored.
      STEP_RECENTRE: begin
        sweep_dly = 6'(scan_first + scan_step * ((apply_index == '0) ? 6'd0 : apply_index - 6'd1));
        for (int s = 0; s < 6; s++)
          sweep_vref[6*s +: 6] = (s < 3) ? clamp_code(code_above(trained_high[s]) + STRESS)
                                         : clamp_code(code_below(trained_low[s]) - STRESS);
      end

      default: ;
    endcase

    // edge windows of step 2 and of re-centring
    if (rescan) begin
      sweep_dly = recentre_dly;
      for (int s = 0; s < 6; s++)
        sweep_vref[6*s +: 6] = rescan_low_side(series_high, apply_index)
                               ? clamp_code(rescan_code(rescan_low_start[s], rescan_low_inward[s], series_high, apply_index))
                               : clamp_code(rescan_code(rescan_high_start[s], !rescan_high_inward[s], series_high, apply_index));
    end
  end

  // EDGE ESTIMATE
  // A window edge lies inside its first failing code by twice the fraction
  // of the neighbouring level's symbols that failed there, up to one code,
  // in quarter codes. Twice, because 4 mV of noise spreads a level over about
  // two codes. The fraction is taken against that level's own count, since
  // the levels on either side of a threshold are not equally common in MTA code.
  function automatic logic [2:0] quarters_of(input logic [7:0] misses, input logic [7:0] population);
    quarters_of = 3'd0;
    for (int t = 1; t <= 4; t++)
      if ({misses, 4'd0} >= 12'(2 * t - 1) * 12'(population)) quarters_of = 3'(t);
    if (population == '0) quarters_of = 3'd2;
  endfunction

  // STROBE RESULT
  // The widest framing window is searched one offset a cycle in PICK, and its
  // edges and centre take a cycle each after that, because the search and
  // the centre in one cycle made a path of several core cycles.
  localparam logic [4:0] PICK_EDGES  = 5'd16;
  localparam logic [4:0] PICK_CENTRE = 5'd17;

  logic [4:0]        pick_index;
  logic [3:0]        widest_offset;
  logic [5:0]        widest_start;
  logic [5:0]        widest_length;
  logic [6:0]        window_first;         // dly codes of the window's edges
  logic signed [7:0] window_last;
  logic [5:0]        strobe_centre;

  // A window cut by an end of the trim range is centred halfway between its
  // visible centre and that end, because the eye goes on past the end.
  function automatic logic [5:0] window_centre(input logic [6:0] first, input logic signed [7:0] last);
    code_t centre;
    centre = (code_t'(first) + code_t'(last)) / code_t'(2);
    if (last >= 8'sd62 && first > 7'd0)
      centre = (centre + code_t'(63)) / code_t'(2);
    else if (first == 7'd0 && last < 8'sd62)
      centre = centre / code_t'(2);
    window_centre = clamp_code(centre);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pick_index    <= '0;
      widest_offset <= '0;
      widest_start  <= '0;
      widest_length <= '0;
      window_first  <= '0;
      window_last   <= '0;
      strobe_centre <= '0;
    end else if (state != PICK) begin
      pick_index <= '0;
    end else if (step != STEP_STROBE) begin
      pick_index <= pick_index + 5'd1;
    end else begin
      pick_index <= pick_index + 5'd1;
      if (pick_index < PICK_EDGES) begin
        if (pick_index == '0 || offset_best_length[pick_index[3:0]] > widest_length) begin
          widest_offset <= pick_index[3:0];
          widest_start  <= offset_best_start[pick_index[3:0]];
          widest_length <= offset_best_length[pick_index[3:0]];
        end
      end else if (pick_index == PICK_EDGES) begin
        window_first <= 7'(2 * int'(widest_start));
        window_last  <= 8'(2 * int'(widest_start) + 2 * int'(widest_length) - 2);
      end else begin
        strobe_centre <= window_centre(window_first, window_last);
      end
    end
  end

  // CHOICES
  logic [3:0] clean_offset;
  logic [3:0] framing_pick;
  logic       framing_ok;
  logic [17:0] write_choice;

  always_comb begin
    code_t centre;

    // keep the offset from the strobe sweep while it is clean
    clean_offset = offset;
    for (int o = 15; o >= 0; o--)
      if (offset_count[offset] != '0 && offset_count[o] == '0) clean_offset = 4'(o);

    // WRITE CENTRES
    // A half code is rounded toward the middle of the range.
    for (int j = 0; j < 3; j++) begin
      centre = code_t'(pass_low[j]) + code_t'(pass_high[j]);
      if (!write_found[j])
        write_choice[6*j +: 6] = 6'(NOMINAL_WRITE_VREF);
      else
        write_choice[6*j +: 6] = 6'((centre + ((centre < code_t'(2 * NOMINAL_WRITE_VREF)) ? code_t'(1) : code_t'(0)))
                                    >>> 1);
    end
  end

  // WRITE-VREF SEARCH
  // The thresholds hunt together for a passing code, outward from the middle
  // of the range on codes 8 apart and then on the codes halfway between. Then
  // each halves its way to the upper edge of its window, and then to the
  // lower one, all in the same bursts.
  //
  // The DRAM stores how many of its thresholds a sample clears, so a burst
  // whose thresholds cross can store a right symbol from two wrong decisions.
  // The thresholds therefore never move toward each other at once, and each
  // search stops short of its neighbour's passing code. A gap of 42 codes
  // keeps them apart down to 1.71 V of VDDQ.
  function automatic logic [5:0] hunt_code(input logic [3:0] index);
    int distance;
    logic below;
    if (!index[3]) begin
      distance = 8 * ((int'(index[2:0]) + 1) >> 1);
      below    = index[0];
    end else begin
      distance = 4 + 8 * (int'(index[2:0]) >> 1);
      below    = !index[0];
    end
    hunt_code = 6'(below ? NOMINAL_WRITE_VREF - distance : NOMINAL_WRITE_VREF + distance);
  endfunction

  logic [2:0]      write_upper;            // the upper edge is not found yet
  logic [2:0]      write_lower;
  logic            write_advance;          // the phase is over
  logic            write_settled;
  logic [2:0][5:0] write_try;
  logic [2:0]      write_pass;
  logic [2:0][6:0] upper_limit;            // fail_above after the neighbour's limit
  logic [2:0][6:0] lower_limit;

  always_comb begin
    for (int j = 0; j < 3; j++) begin
      write_upper[j] = code_t'(fail_above[j]) - code_t'(pass_high[j]) > code_t'(1);
      write_lower[j] = pass_low[j] > 6'(fail_below[j]);
      case (write_phase)
        WRITE_HUNT:  write_try[j] = hunt_code(hunt_index);
        WRITE_UPPER: write_try[j] = write_upper[j] ? 6'((int'(pass_high[j]) + int'(fail_above[j])) >> 1)
                                                   : pass_high[j];
        WRITE_LOWER: write_try[j] = write_lower[j] ? 6'((int'(fail_below[j]) + int'(pass_low[j]) - 1) >> 1)
                                                   : pass_low[j];
        default:     write_try[j] = write_choice[6*j +: 6];
      endcase
      write_pass[j] = slicer_count[j] == '0 && slicer_count[j + 3] == '0 && words_counted == 8'(WRITE_WORDS);

      upper_limit[j] = fail_above[j];
      lower_limit[j] = fail_below[j];
      if (j > 0 && 7'(pass_low[j - 1]) + 7'(WRITE_LADDER_GAP) < fail_above[j])
        upper_limit[j] = 7'(pass_low[j - 1]) + 7'(WRITE_LADDER_GAP);
      if (j < 2 && 7'(pass_high[j + 1]) + 7'd1 > 7'(WRITE_LADDER_GAP)
          && 7'(pass_high[j + 1]) + 7'd1 - 7'(WRITE_LADDER_GAP) > fail_below[j])
        lower_limit[j] = 7'(pass_high[j + 1]) + 7'd1 - 7'(WRITE_LADDER_GAP);
    end

    case (write_phase)
      WRITE_HUNT:  write_advance = &write_found;
      WRITE_UPPER: write_advance = !(|write_upper);
      WRITE_LOWER: write_advance = !(|write_lower);
      default:     write_advance = 1'b0;
    endcase
    write_settled = write_phase == WRITE_SETTLED || write_lost;
  end

  // RE-CENTRING SCORE
  // A candidate scores the mismatches of all six slicers at their stressed
  // Vrefs, and is judged on its own score twice plus each neighbour's, so
  // that a dly just before the steep side of the eye loses to one with
  // margin for strobe drift. A missing neighbour at either end of the scan
  // counts as closed, because the strobe window ends there or the trim range
  // does, and nothing is known of the eye beyond. The middle of the longest
  // run of equal best scores is kept.
  //
  // The score, its sum and the judgement take a cycle each. Candidate m is
  // summed the cycle after the window of m + 1 closes and judged the cycle
  // after that. The last candidates are summed and judged in PICK, and the
  // pick is registered there for FINISH.
  localparam logic [10:0] SCAN_CLOSED = 11'd1530;    // six slicers' counts all at full scale
  localparam logic [4:0]  JUDGE_LAST  = 5'd1;        // PICK cycle that sums the last candidate
  localparam logic [4:0]  JUDGE_PICK  = 5'd3;        // and that registers the pick

  logic [10:0] scan_raw;                   // score of the window now closing
  logic [10:0] scan_held;                  // scan_raw a cycle late, final at each close
  logic [10:0] scan_last;                  // candidate before it
  logic [10:0] scan_before;                // and the one before that
  logic [10:0] scan_oldest;                // and the one before that
  logic [12:0] scan_best;
  logic [3:0]  scan_best_start;
  logic [4:0]  scan_best_length;
  logic [3:0]  scan_run_start;
  logic [4:0]  scan_run_length;
  logic        scan_run_open;              // the last candidate judged equals the best
  logic        sum_due;                    // a window has closed with a candidate to sum
  logic        sum_first;                  // that candidate is the first
  logic        judge;
  logic [3:0]  judge_index;
  logic [12:0] judge_score;
  logic [12:0] next_best;
  logic [3:0]  next_best_start;
  logic [4:0]  next_best_length;
  logic [3:0]  next_run_start;
  logic [4:0]  next_run_length;
  logic        next_run_open;
  logic [5:0]  scan_pick;
  logic        scan_sweep;                 // the re-centring scan runs, not an edge series
  logic        sum_last;

  assign scan_sweep = step == STEP_RECENTRE && !rescan;
  assign sum_last   = scan_sweep && state == PICK && pick_index == JUDGE_LAST;

  always_comb begin
    scan_raw = '0;
    for (int s = 0; s < 6; s++)
      scan_raw = scan_raw + 11'(slicer_count[s]);
  end

  // The counts stop LATENCY_SPREAD cycles before a window closes, so the
  // sum held from the cycle before is already the window's own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_held        <= '0;
      sum_due          <= 1'b0;
      sum_first        <= 1'b0;
      judge            <= 1'b0;
      judge_index      <= '0;
      judge_score      <= '0;
      scan_best        <= '0;
      scan_best_start  <= '0;
      scan_best_length <= '0;
      scan_run_start   <= '0;
      scan_run_length  <= '0;
      scan_run_open    <= 1'b0;
      scan_pick        <= '0;
    end else begin
      scan_held <= scan_raw;

      sum_due   <= scan_sweep && state == SWEEP && close && count_index >= 6'd2;
      sum_first <= count_index == 6'd2;
      judge     <= sum_due || sum_last;
      if (sum_due) begin
        judge_index <= 4'(count_index - 6'd3);
        judge_score <= 13'(sum_first ? SCAN_CLOSED : scan_oldest) + 13'(2 * scan_before) + 13'(scan_last);
      end else if (sum_last) begin
        judge_index <= 4'(scan_count - 5'd1);
        judge_score <= 13'((scan_count == 5'd1) ? SCAN_CLOSED : scan_before) + 13'(2 * scan_last) + 13'(SCAN_CLOSED);
      end

      if (judge) begin
        scan_best        <= next_best;
        scan_best_start  <= next_best_start;
        scan_best_length <= next_best_length;
        scan_run_start   <= next_run_start;
        scan_run_length  <= next_run_length;
        scan_run_open    <= next_run_open;
      end

      if (scan_sweep && state == PICK && pick_index == JUDGE_PICK)
        scan_pick <= 6'(scan_first + scan_step * 6'(scan_best_start + 4'((scan_best_length - 5'd1) >> 1)));
    end
  end

  always_comb begin
    next_best        = scan_best;
    next_best_start  = scan_best_start;
    next_best_length = scan_best_length;
    next_run_start   = scan_run_start;
    next_run_length  = scan_run_length;
    next_run_open    = 1'b0;
    if (judge_index == '0 || judge_score < scan_best) begin
      next_best        = judge_score;
      next_best_start  = judge_index;
      next_best_length = 5'd1;
      next_run_start   = judge_index;
      next_run_length  = 5'd1;
      next_run_open    = 1'b1;
    end else if (judge_score == scan_best) begin
      next_run_open = 1'b1;
      if (scan_run_open) begin
        next_run_length = scan_run_length + 5'd1;
      end else begin
        next_run_start  = judge_index;
        next_run_length = 5'd1;
      end
      if (next_run_length > scan_best_length) begin
        next_best_start  = next_run_start;
        next_best_length = next_run_length;
      end
    end
  end

  // RESCAN EDGES
  // An edge lies at the first failing code from inside, less the fraction
  // that failed there as in step 2. Where no code tried fails, the edge is
  // taken one code past the last, or at the end of the DAC span.
  logic                   rescan_low_now;  // the window now closing is on a lower edge
  logic                   rescan_first;    // and is the first of its side in the first series
  logic [5:0]             rescan_failing;
  logic [5:0]             rescan_full;     // failing throughout, beyond the reach of the estimate
  logic [5:0]             rescan_end;      // the walk has reached an end of the DAC span
  logic signed [5:0][9:0] rescan_edge;
  logic signed [5:0][9:0] rescan_beyond;
  logic [35:0]            rescan_centre;

  assign rescan_low_now = rescan_low_side(series_high, count_index);

  // A series ends early once the windows left in it have no open edge.
  logic rescan_settled;

  assign rescan_settled = state == SWEEP && rescan && count_running
                          && count_phase == '0 && count_index != '0
                          && (&rescan_high_found || !series_high || count_index >= 6'(RESCAN_CODES))
                          && &rescan_low_found;
  assign rescan_first   = rescan_series == '0 && (count_index == '0 || count_index == 6'(RESCAN_CODES));

  always_comb begin
    code_t code;
    logic [2:0] quarters;
    for (int s = 0; s < 6; s++) begin
      rescan_failing[s] = !(slicer_count[s] == '0 && words_counted != '0);
      if (!rescan_low_now) begin
        code = rescan_code(rescan_high_start[s], !rescan_high_inward[s], series_high, count_index);
        quarters = quarters_of(slicer_count[s], above_count[s]);
        rescan_edge[s]   = 10'(4 * int'(clamp_code(code)) - int'(quarters));
        rescan_beyond[s] = (code >= code_t'(63)) ? 10'(4 * 63 + 2) : 10'(4 * (code + code_t'(1)));
        rescan_end[s]    = rescan_high_inward[s] ? code <= code_t'(0) : code >= code_t'(63);
      end else begin
        code = rescan_code(rescan_low_start[s], rescan_low_inward[s], series_high, count_index);
        quarters = quarters_of(slicer_count[s], below_count[s]);
        rescan_edge[s]   = 10'(4 * int'(clamp_code(code)) + int'(quarters));
        rescan_beyond[s] = (code <= code_t'(0)) ? -10'sd2 : 10'(4 * (code - code_t'(1)));
        rescan_end[s]    = rescan_low_inward[s] ? code >= code_t'(63) : code <= code_t'(0);
      end
      rescan_full[s] = rescan_failing[s] && quarters == 3'd4;
      rescan_centre[6*s +: 6] = clamp_code((code_t'($signed(rescan_low[s])) + code_t'($signed(rescan_high[s]))
                                            + code_t'(4)) / code_t'(8));
    end
  end

  // CONTROL
  logic       rescan_more;                 // another series for the edges still open
  logic [5:0] rescan_last;
  logic [5:0] vref_none;                   // no code of the coarse sweep passed

  assign rescan_more = rescan_series != 2'(RESCAN_SERIES - 1) && !(&rescan_high_found && &rescan_low_found);
  assign rescan_last = (&rescan_high_found || &rescan_low_found) ? 6'(RESCAN_CODES - 1) : 6'(2 * RESCAN_CODES - 1);

  always_comb
    for (int s = 0; s < 6; s++)
      vref_none[s] = vref_best_length[s] == '0;

  logic [2:0] wait_count;
  logic [4:0] read_cycles;
  logic [3:0] drain_cycles;
  logic       fail;

  assign sweep_start = (state == WAIT_FIRST && rx_first) || state == RESWEEP;
  assign busy = state != IDLE;

  function automatic logic [2:0] next_step_after(input logic [2:0] current, input logic [4:0] enabled);
    next_step_after = 3'd0;
    for (int k = 5; k >= 1; k--)
      if (k > int'(current) && enabled[k - 1]) next_step_after = 3'(k);
  endfunction

  // Framing and re-centring go on in the burst of the step before them.
  logic chain;
  logic last_step;

  assign last_step = fail || next_step_after(step, steps) == '0;

  assign chain = next_step_after(step, steps) == STEP_FRAMING || next_step_after(step, steps) == STEP_RECENTRE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      step          <= '0;
      ren           <= 1'b0;
      read_pattern  <= 1'b0;
      tx_start      <= 1'b0;
      burst_restart <= 1'b0;
      vref          <= NOMINAL_VREF;
      dly           <= 6'd32;
      offset        <= '0;
      write_vref    <= {3{6'(NOMINAL_WRITE_VREF)}};
      trained_vref  <= NOMINAL_VREF;
      trained_dly   <= 6'd32;
      scan_first    <= 6'd24;
      scan_count    <= 5'd9;
      scan_step     <= 6'd2;
      recentre_dly  <= 6'd32;
      rescan_series <= '0;
      series_high   <= 1'b1;
      trained_low   <= '0;
      trained_high  <= '0;
      last_index    <= '0;
      rescan        <= 1'b0;
      done          <= 1'b0;
      no_window     <= 1'b0;
      framing_error <= 1'b0;
      fail          <= 1'b0;
      wait_count    <= '0;
      read_cycles   <= '0;
      drain_cycles  <= '0;
    end else begin
      done          <= 1'b0;
      tx_start      <= 1'b0;
      burst_restart <= 1'b0;

      if (abort) begin
        state        <= IDLE;
        ren          <= 1'b0;
        read_pattern <= 1'b0;
        step         <= '0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              vref          <= initial_vref;
              dly           <= initial_dly;
              offset        <= initial_offset;
              write_vref    <= initial_write_vref;
              trained_vref  <= initial_vref;
              trained_dly   <= initial_dly;
              // Without steps 1 and 2, re-centring scans 8 codes either side
              // of the given dly and assumes Vref windows of 10 codes a side.
              scan_first    <= (initial_dly < 6'd8) ? 6'd0 : (initial_dly > 6'd55) ? 6'd46
                               : {initial_dly[5:1] - 5'd4, 1'b0};
              scan_count    <= 5'd9;
              scan_step     <= 6'd2;
              for (int s = 0; s < 6; s++) begin
                trained_low[s]  <= 10'(4 * (int'(initial_vref[6*s +: 6]) - 10));
                trained_high[s] <= 10'(4 * (int'(initial_vref[6*s +: 6]) + 10));
              end
              no_window     <= 1'b0;
              framing_error <= 1'b0;
              fail          <= 1'b0;
              step          <= '0;
              state         <= NEXT_STEP;
            end
          end

          NEXT_STEP: begin
            rescan         <= 1'b0;
            if (last_step && ren) begin
              ren   <= 1'b0;
              state <= DRAIN;
            end else if (last_step) begin
              step         <= '0;
              read_pattern <= 1'b0;
              done         <= 1'b1;
              state        <= IDLE;
            end else begin
              step <= next_step_after(step, steps);
              case (next_step_after(step, steps))
                STEP_STROBE:   last_index <= 6'd31;
                STEP_VREF:     last_index <= 6'd31;
                STEP_FRAMING:  last_index <= 6'd0;
                STEP_RECENTRE: last_index <= 6'(scan_count);
                default:       last_index <= '0;
              endcase
              if (next_step_after(step, steps) == STEP_WRITE) state <= WRITE_SEND;
              else if (ren)                                    state <= RESWEEP;
              else                                             state <= OPEN_BURST;
            end
          end

          // READ SWEEPS
          OPEN_BURST: begin
            dly           <= sweep_dly;
            vref          <= sweep_vref;
            ren           <= 1'b1;
            read_pattern  <= 1'b1;
            burst_restart <= 1'b1;
            state         <= WAIT_FIRST;
          end

          WAIT_FIRST: begin
            if (rx_first) state <= SWEEP;
          end

          RESWEEP: state <= SWEEP;

          SWEEP: begin
            dly  <= sweep_dly;
            vref <= sweep_vref;
            if ((close && count_index == last_index) || rescan_settled) begin
              if (step == STEP_STROBE || scan_sweep) state <= PICK;
              else                                   state <= FINISH;
            end
          end

          // The strobe step's burst ends here already, as it would in FINISH.
          // The re-centring scan's goes on, since an edge series may follow.
          PICK: begin
            if (step == STEP_STROBE) ren <= 1'b0;
            if ((step == STEP_STROBE && pick_index == PICK_CENTRE) || (scan_sweep && pick_index == JUDGE_PICK))
              state <= FINISH;
          end

          FINISH: begin
            ren   <= 1'b0;
            state <= DRAIN;
            case (step)
              STEP_STROBE: begin
                offset      <= widest_offset;
                dly         <= strobe_centre;
                trained_dly <= strobe_centre;
                vref        <= trained_vref;
                scan_first  <= 6'(window_first);
                if (widest_length > 6'(3 * SCAN_CANDIDATES / 2 - 1)) begin
                  scan_count <= 5'((widest_length + 6'd1) >> 1);
                  scan_step  <= 6'd4;
                end else if (widest_length > 6'(SCAN_CANDIDATES)) begin
                  scan_count <= 5'((7'(2 * widest_length) - 7'd2) / 7'd3 + 7'd1);
                  scan_step  <= 6'd3;
                end else begin
                  scan_count <= 5'(widest_length);
                  scan_step  <= 6'd2;
                end
                if (widest_length == '0) begin
                  no_window <= 1'b1;
                  fail      <= 1'b1;
                end
              end

              // The edge windows go on in the same burst as the coarse sweep.
              STEP_VREF: begin
                if (!rescan) begin
                  if (|vref_none) begin
                    no_window <= 1'b1;
                    fail      <= 1'b1;
                  end else begin
                    rescan        <= 1'b1;
                    recentre_dly  <= trained_dly;
                    rescan_series <= '0;
                    series_high   <= 1'b1;
                    last_index    <= 6'(2 * RESCAN_CODES - 1);
                    ren           <= 1'b1;
                    state         <= RESWEEP;
                  end
                end else if (rescan_more) begin
                  rescan_series <= rescan_series + 2'd1;
                  series_high   <= !(&rescan_high_found);
                  last_index    <= rescan_last;
                  ren           <= 1'b1;
                  state         <= RESWEEP;
                end else begin
                  vref         <= rescan_centre;
                  trained_vref <= rescan_centre;
                  trained_low  <= rescan_low;
                  trained_high <= rescan_high;
                  if (chain) begin
                    ren   <= 1'b1;
                    state <= NEXT_STEP;
                  end
                end
              end

              STEP_FRAMING: begin
                offset <= framing_pick;
                if (!framing_ok) begin
                  framing_error <= 1'b1;
                  fail          <= 1'b1;
                end
                if (chain) begin
                  ren   <= 1'b1;
                  state <= NEXT_STEP;
                end
              end

              // A moved dly sees its eye a little higher or lower, so the
              // Vref edges are found again there before the dly is kept.
              STEP_RECENTRE: begin
                if (!rescan && scan_pick != trained_dly) begin
                  rescan        <= 1'b1;
                  recentre_dly  <= scan_pick;
                  rescan_series <= '0;
                  series_high   <= 1'b1;
                  last_index    <= 6'(2 * RESCAN_CODES - 1);
                  ren           <= 1'b1;
                  state         <= RESWEEP;
                end else if (rescan && rescan_more) begin
                  rescan_series <= rescan_series + 2'd1;
                  series_high   <= !(&rescan_high_found);
                  last_index    <= rescan_last;
                  ren           <= 1'b1;
                  state         <= RESWEEP;
                end else if (rescan) begin
                  dly          <= recentre_dly;
                  trained_dly  <= recentre_dly;
                  vref         <= rescan_centre;
                  trained_vref <= rescan_centre;
                end else begin
                  dly  <= trained_dly;
                  vref <= trained_vref;
                end
              end

              default: ;
            endcase
          end

          DRAIN: begin
            if (burst_over) state <= NEXT_STEP;
          end

          // WRITE VREF
          WRITE_SEND: begin
            write_vref <= write_try;
            if (write_settled) begin
              state <= WRITE_END;
            end else if (!write_advance) begin
              tx_start <= 1'b1;
              state    <= WRITE_WAIT;
            end
          end

          WRITE_WAIT: begin
            if (!tx_start && !tx_busy) begin
              wait_count <= '1;
              state      <= WRITE_GAP;
            end
          end

          // The DACs were off for the write and need 60 ns back on.
          WRITE_GAP: begin
            if (wait_count == '0) begin
              ren           <= 1'b1;
              read_pattern  <= 1'b0;
              burst_restart <= 1'b1;
              read_cycles   <= 5'(WRITE_WORDS + READ_EXTRA);
              state         <= WRITE_READ;
            end else begin
              wait_count <= wait_count - 3'd1;
            end
          end

          // The read-back is counted until all its words are in or the FIFO has drained.
          WRITE_READ: begin
            if (read_cycles != '0) read_cycles <= read_cycles - 5'd1;
            else                   ren <= 1'b0;
            if (burst_over) drain_cycles <= drain_cycles + 4'd1;
            else            drain_cycles <= '0;
            if (words_counted == 8'(WRITE_WORDS) || drain_cycles == 4'd15) begin
              ren   <= 1'b0;
              state <= WRITE_DRAIN;
            end
          end

          WRITE_DRAIN: begin
            if (burst_over) state <= WRITE_SEND;
          end

          WRITE_END: begin
            if (write_lost) begin
              no_window <= 1'b1;
              fail      <= 1'b1;
            end
            write_vref <= write_choice;
            state      <= NEXT_STEP;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // RUN TRACKING
  logic write_close;

  assign write_close = state == WRITE_DRAIN && burst_over;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_run_start   <= '0;
      offset_run_length  <= '0;
      offset_best_start  <= '0;
      offset_best_length <= '0;
      vref_run_start     <= '0;
      vref_run_length    <= '0;
      vref_best_start    <= '0;
      vref_best_length   <= '0;
      write_phase        <= WRITE_HUNT;
      write_found        <= '0;
      write_lost         <= 1'b0;
      hunt_index         <= '0;
      pass_low           <= '0;
      pass_high          <= '0;
      fail_above         <= '0;
      fail_below         <= '0;
      scan_last          <= '0;
      scan_before        <= '0;
      scan_oldest        <= '0;
      rescan_low         <= '0;
      rescan_high        <= '0;
      rescan_low_found   <= '0;
      rescan_high_found  <= '0;
      rescan_low_start   <= '0;
      rescan_high_start  <= '0;
      rescan_low_inward  <= '0;
      rescan_high_inward <= '0;
      rescan_low_turn    <= '0;
      rescan_high_turn   <= '0;
      framing_pick       <= '0;
      framing_ok         <= 1'b0;
    end else if (state == NEXT_STEP) begin
      offset_run_length  <= '0;
      offset_best_length <= '0;
      vref_run_length    <= '0;
      vref_best_length   <= '0;
      write_phase        <= WRITE_HUNT;
      write_found        <= '0;
      write_lost         <= 1'b0;
      hunt_index         <= '0;
      rescan_low_found   <= '0;
      rescan_high_found  <= '0;
    end else if (state == SWEEP && close && rescan) begin
      // Walking outward the first failing code gives the edge. Walking
      // inward each failing code gives it until a code passes.
      for (int s = 0; s < 6; s++) begin
        if (!rescan_low_now && !rescan_high_found[s] && !rescan_high_turn[s]) begin
          if (rescan_high_inward[s]) begin
            if (rescan_failing[s]) rescan_high[s] <= rescan_edge[s];
            if (!rescan_failing[s] || rescan_end[s]) rescan_high_found[s] <= 1'b1;
          end else if (rescan_failing[s]) begin
            rescan_high[s] <= rescan_edge[s];
            if (rescan_first && rescan_full[s]) rescan_high_turn[s]  <= 1'b1;
            else                                rescan_high_found[s] <= 1'b1;
          end else if (rescan_end[s] || count_index == 6'(RESCAN_CODES - 1)) begin
            rescan_high[s] <= rescan_beyond[s];
            if (rescan_end[s]) rescan_high_found[s] <= 1'b1;
          end
        end
        if (rescan_low_now && !rescan_low_found[s] && !rescan_low_turn[s]) begin
          if (rescan_low_inward[s]) begin
            if (rescan_failing[s]) rescan_low[s] <= rescan_edge[s];
            if (!rescan_failing[s] || rescan_end[s]) rescan_low_found[s] <= 1'b1;
          end else if (rescan_failing[s]) begin
            rescan_low[s] <= rescan_edge[s];
            if (rescan_first && rescan_full[s]) rescan_low_turn[s]  <= 1'b1;
            else                                rescan_low_found[s] <= 1'b1;
          end else if (rescan_end[s] || count_index == last_index) begin
            rescan_low[s] <= rescan_beyond[s];
            if (rescan_end[s]) rescan_low_found[s] <= 1'b1;
          end
        end
      end
    end else if (state == SWEEP && close) begin
      case (step)
        STEP_STROBE: begin
          for (int o = 0; o < 16; o++) begin
            if (offset_count[o] == '0 && words_counted != '0) begin
              if (offset_run_length[o] == '0) offset_run_start[o] <= count_index;
              offset_run_length[o] <= offset_run_length[o] + 6'd1;
              if (count_index == last_index && offset_run_length[o] + 6'd1 > offset_best_length[o]) begin
                offset_best_start[o]  <= (offset_run_length[o] == '0) ? count_index : offset_run_start[o];
                offset_best_length[o] <= offset_run_length[o] + 6'd1;
              end
            end else begin
              offset_run_length[o] <= '0;
              if (offset_run_length[o] > offset_best_length[o]) begin
                offset_best_start[o]  <= offset_run_start[o];
                offset_best_length[o] <= offset_run_length[o];
              end
            end
          end
        end

        STEP_VREF: begin
          for (int s = 0; s < 6; s++) begin
            if (slicer_count[s] == '0 && words_counted != '0) begin
              if (vref_run_length[s] == '0) vref_run_start[s] <= count_index;
              vref_run_length[s] <= vref_run_length[s] + 6'd1;
              if (count_index == last_index && vref_run_length[s] + 6'd1 > vref_best_length[s]) begin
                vref_best_start[s]  <= (vref_run_length[s] == '0) ? count_index : vref_run_start[s];
                vref_best_length[s] <= vref_run_length[s] + 6'd1;
              end
            end else begin
              vref_run_length[s] <= '0;
              if (vref_run_length[s] > vref_best_length[s]) begin
                vref_best_start[s]  <= vref_run_start[s];
                vref_best_length[s] <= vref_run_length[s];
              end
            end
          end
        end

        STEP_FRAMING: begin
          if (count_index == last_index) begin
            framing_pick <= clean_offset;
            framing_ok   <= offset_count[clean_offset] == '0 && words_counted != '0;
          end
        end

        STEP_RECENTRE: begin
          if (count_index != '0) begin
            scan_oldest <= scan_before;
            scan_before <= scan_last;
            scan_last   <= scan_held;
          end
        end

        default: ;
      endcase
    end else if (state == FINISH && (step == STEP_VREF || step == STEP_RECENTRE)) begin
      // Each open edge's next series starts where this one stopped.
      for (int s = 0; s < 6; s++) begin
        if (!rescan && step == STEP_VREF) begin
          rescan_high_start[s]  <= 8'(2 * (int'(vref_best_start[s]) + int'(vref_best_length[s])) - EDGE_INSET);
          rescan_low_start[s]   <= 8'(2 * int'(vref_best_start[s]) - 2 + EDGE_INSET);
          rescan_high_inward[s] <= 1'b0;
          rescan_low_inward[s]  <= 1'b0;
          rescan_high_turn[s]   <= 1'b0;
          rescan_low_turn[s]    <= 1'b0;
        end else if (!rescan) begin
          rescan_high_start[s]  <= 8'(code_above(trained_high[s]) - 1);
          rescan_low_start[s]   <= 8'(code_below(trained_low[s]) + 1);
          rescan_high_inward[s] <= 1'b0;
          rescan_low_inward[s]  <= 1'b0;
          rescan_high_turn[s]   <= 1'b0;
          rescan_low_turn[s]    <= 1'b0;
        end else begin
          if (rescan_high_turn[s]) begin
            rescan_high_start[s]  <= rescan_high_start[s] - 8'sd1;
            rescan_high_inward[s] <= 1'b1;
            rescan_high_turn[s]   <= 1'b0;
          end else if (!rescan_high_found[s]) begin
            rescan_high_start[s] <= rescan_high_inward[s] ? rescan_high_start[s] - 8'(RESCAN_CODES)
                                                          : rescan_high_start[s] + 8'(RESCAN_CODES);
          end
          if (rescan_low_turn[s]) begin
            rescan_low_start[s]  <= rescan_low_start[s] + 8'sd1;
            rescan_low_inward[s] <= 1'b1;
            rescan_low_turn[s]   <= 1'b0;
          end else if (!rescan_low_found[s]) begin
            rescan_low_start[s] <= rescan_low_inward[s] ? rescan_low_start[s] + 8'(RESCAN_CODES)
                                                        : rescan_low_start[s] - 8'(RESCAN_CODES);
          end
        end
      end
    end else if (state == WRITE_SEND && write_advance) begin
      write_phase <= write_phase + 2'd1;
      if (write_phase == WRITE_HUNT) fail_above <= upper_limit;
      if (write_phase == WRITE_UPPER) fail_below <= lower_limit;
    end else if (write_close) begin
      if (write_phase == WRITE_HUNT) begin
        if (hunt_index == 4'd15 && !(&(write_found | write_pass))) write_lost <= 1'b1;
        hunt_index <= hunt_index + 4'd1;
      end
      for (int j = 0; j < 3; j++) begin
        case (write_phase)
          // The hunt's codes before this one lie nearer the middle, so the one beside it toward the middle failed.
          WRITE_HUNT: begin
            if (!write_found[j] && write_pass[j]) begin
              write_found[j] <= 1'b1;
              pass_low[j]    <= write_try[j];
              pass_high[j]   <= write_try[j];
              fail_above[j]  <= 7'(WRITE_VREF_CODES);
              fail_below[j]  <= '0;
              if (hunt_index >= 4'd8) begin
                fail_above[j] <= 7'(write_try[j]) + 7'd4;
                fail_below[j] <= 7'(write_try[j]) - 7'd3;
              end else if (write_try[j] > 6'(NOMINAL_WRITE_VREF)) begin
                fail_below[j] <= 7'(write_try[j]) - 7'd7;
              end else if (write_try[j] < 6'(NOMINAL_WRITE_VREF)) begin
                fail_above[j] <= 7'(write_try[j]) + 7'd8;
              end
            end
          end

          WRITE_UPPER: begin
            if (write_upper[j]) begin
              if (write_pass[j]) pass_high[j] <= write_try[j];
              else               fail_above[j] <= 7'(write_try[j]);
            end
          end

          WRITE_LOWER: begin
            if (write_lower[j]) begin
              if (write_pass[j]) pass_low[j] <= write_try[j];
              else               fail_below[j] <= 7'(write_try[j]) + 7'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // TRACE
  // The strobe and framing steps report the cleanest framing offset.
  logic [7:0] fewest_misses;

  always_comb begin
    fewest_misses = 8'd255;
    for (int o = 0; o < 16; o++)
      if (offset_count[o] < fewest_misses) fewest_misses = offset_count[o];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trace_valid <= 1'b0;
      trace_code  <= '0;
      trace_count <= '0;
    end else begin
      trace_valid <= (state == SWEEP && close) || write_close;
      if (state == SWEEP && close) begin
        trace_code <= (step == STEP_STROBE || (step == STEP_VREF && !rescan))
                      ? {count_index[4:0], 1'b0} : count_index;
        if (step == STEP_RECENTRE && !rescan)
          trace_code <= 6'(scan_first + scan_step * ((count_index == '0) ? 6'd0 : count_index - 6'd1));
        trace_count <= 16'(slicer_count[0]) + 16'(slicer_count[1]) + 16'(slicer_count[2])
                     + 16'(slicer_count[3]) + 16'(slicer_count[4]) + 16'(slicer_count[5]);
        if (step == STEP_STROBE || step == STEP_FRAMING) trace_count <= 16'(fewest_misses);
      end else if (write_close) begin
        trace_code  <= write_vref[11:6];
        trace_count <= 16'(slicer_count[0]) + 16'(slicer_count[1]) + 16'(slicer_count[2])
                     + 16'(slicer_count[3]) + 16'(slicer_count[4]) + 16'(slicer_count[5]);
      end
    end
  end

endmodule
