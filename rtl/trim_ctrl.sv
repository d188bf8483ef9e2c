// Sequencer for the heated slope-sign trim search of kelvin-crest.

module trim_ctrl (
  input  logic       clk,
  input  logic       por_n,
  input  logic       en,
  input  logic       trim_start,
  input  logic [1:0] wait_sel,
  input  logic       tm,
  input  logic [4:0] code_force,
  input  logic       step,
  input  logic       slope_in,

  output logic [4:0] code,
  output logic       slope,
  output logic       done,
  output logic [4:0] lad,
  output logic       heat_on,
  output logic       heat_alive,
  output logic       det_en,
  output logic       trk_top,
  output logic       trk_bot,
  output logic       az,
  output logic       cmp,
  output logic       sel_vref,
  output logic       sel_hold,
  output logic       sel_ptat
);

  // PHASES
  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] COOL    = 4'd1;
  localparam logic [3:0] TRACK   = 4'd2;
  localparam logic [3:0] HOLD    = 4'd3;
  localparam logic [3:0] HEAT    = 4'd4;
  localparam logic [3:0] SETTLE  = 4'd5;
  localparam logic [3:0] AZ      = 4'd6;
  localparam logic [3:0] COMPARE = 4'd7;
  localparam logic [3:0] DECIDE  = 4'd8;

  localparam logic [19:0] WAIT_BASE = 20'd80000;  // 80 ms at 1 MHz
  localparam logic [2:0]  ALIVE_MARK = 3'b111;     // heat_alive toggles every 8 cycles of HEAT
  localparam logic [4:0]  MID_CODE  = 5'd16;

  // VOTES
  // A code that first reads a negative slope is compared again until one sign
  // leads by VOTE_MARGIN, and so is the code below it once that is confirmed.
  // The cap is odd, so the lead is never zero when it is reached.
  localparam logic [1:0]  CLIMB       = 2'd0;   // one compare a code
  localparam logic [1:0]  CONFIRM     = 2'd1;   // voting at the first negative code
  localparam logic [1:0]  BELOW       = 2'd2;   // voting at the code below a confirmed one
  localparam int          VOTE_MARGIN = 3;
  localparam int          VOTE_CAP    = 15;

  // Phase length minus one, since the counter runs down to zero.
  function automatic logic [19:0] phase_last(input logic [3:0] phase_value,
                                             input logic [1:0] wait_value);
    case (phase_value)
      COOL, HEAT: phase_last = (WAIT_BASE << wait_value) - 20'd1;
      TRACK:      phase_last = 20'd255;
      HOLD:       phase_last = 20'd1;
      DECIDE:     phase_last = 20'd1;
      SETTLE:     phase_last = 20'd31;
      AZ:         phase_last = 20'd63;
      default:    phase_last = 20'd0;
    endcase
  endfunction

  // Analog controls of a phase, {heat_on, det_en, trk_top, trk_bot, az, cmp,
  // sel_vref, sel_hold, sel_ptat}. HOLD opens the bottom plate in its first
  // cycle and the top plate one cycle later.
  function automatic logic [8:0] phase_controls(input logic [3:0]  phase_value,
                                                input logic [19:0] count_value,
                                                input logic        test_value,
                                                input logic        tm_value,
                                                input logic        ptat_value);
    logic heat, detector, top, bottom, zero, compare;
    logic vref_sel, hold_sel, ptat_sel;

    heat     = (phase_value == HEAT);
    detector = (phase_value == TRACK) || (phase_value == HOLD) || (phase_value == SETTLE) ||
               (phase_value == AZ) || (phase_value == COMPARE);
    top      = (phase_value == COOL) || (phase_value == TRACK) ||
               ((phase_value == HOLD) && (count_value != 20'd0));
    bottom   = (phase_value == COOL) || (phase_value == TRACK);
    zero     = (phase_value == AZ);
    compare  = (phase_value == COMPARE);

    // The hold buffer takes TEST for the whole test step, so that the change of
    // its load kicks C_H while it still tracks, not after the sample.
    ptat_sel = tm_value && ptat_value;
    hold_sel = tm_value && !ptat_value && test_value && (phase_value != IDLE);
    vref_sel = tm_value && !ptat_sel && !hold_sel;

    phase_controls = {heat, detector, top, bottom, zero, compare, vref_sel, hold_sel, ptat_sel};
  endfunction

  // Ladder source: search code, forced code in test mode, else the latched code
  function automatic logic [4:0] ladder_code(input logic [3:0] phase_value,
                                             input logic       test_value,
                                             input logic       tm_value,
                                             input logic [4:0] search_value,
                                             input logic [4:0] force_value,
                                             input logic [4:0] code_value);
    if (phase_value != IDLE && !test_value)
      ladder_code = search_value;
    else if (tm_value || test_value)
      ladder_code = force_value;
    else
      ladder_code = code_value;
  endfunction

  // SYNCHRONISERS
  logic en_meta, en_sync;
  logic start_meta, start_sync, start_last;
  logic tm_meta, tm_sync;
  logic step_meta, step_sync, step_last;
  logic slope_meta, slope_sync;

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      {en_meta, en_sync}                   <= '0;
      {start_meta, start_sync, start_last} <= '0;
      {tm_meta, tm_sync}                   <= '0;
      {step_meta, step_sync, step_last}    <= '0;
      {slope_meta, slope_sync}             <= '0;
    end else begin
      {en_sync, en_meta}       <= {en_meta, en};
      {start_last, start_sync, start_meta} <= {start_sync, start_meta, trim_start};
      {tm_sync, tm_meta}       <= {tm_meta, tm};
      {step_last, step_sync, step_meta}    <= {step_sync, step_meta, step};
      {slope_sync, slope_meta} <= {slope_meta, slope_in};
    end
  end

  wire start_rise = start_sync && !start_last;
  wire step_rise  = step_sync && !step_last;

  // STATE
  logic [3:0]  phase;
  logic [19:0] count;
  logic [1:0]  wait_latched;   // wait_sel of the running step
  logic        test_step;      // running step was started by STEP
  logic [4:0]  search_code;
  logic [4:0]  force_code;
  logic [1:0]  vote;           // CLIMB, CONFIRM or BELOW
  logic signed [4:0] lead;     // positive minus negative readings of this vote
  logic [3:0]  tally;          // compares in this vote

  logic [3:0]  phase_next;
  logic [19:0] count_next;
  logic [1:0]  wait_next;
  logic        test_next;
  logic [4:0]  search_next;
  logic [4:0]  force_next;
  logic [4:0]  code_next;
  logic        slope_next;
  logic        done_next;
  logic [1:0]  vote_next;
  logic signed [4:0] lead_next;
  logic [3:0]  tally_next;

  // vote after this compare
  logic signed [4:0] lead_now;
  logic [3:0]        tally_now;
  logic              vote_over;

  assign lead_now  = lead + (slope_sync ? 5'sd1 : -5'sd1);
  assign tally_now = tally + 4'd1;
  assign vote_over = (lead_now >= VOTE_MARGIN) || (lead_now <= -VOTE_MARGIN) ||
                     (tally_now >= VOTE_CAP);

  // NEXT STATE
  always_comb begin
    phase_next  = phase;
    count_next  = count;
    wait_next   = wait_latched;
    test_next   = test_step;
    search_next = search_code;
    force_next  = force_code;
    code_next   = code;
    slope_next  = slope;
    done_next   = done;
    vote_next   = vote;
    lead_next   = lead;
    tally_next  = tally;

    if (phase == IDLE) begin
      force_next = code_force;
      if (en_sync && !tm_sync && start_rise) begin
        phase_next  = COOL;
        count_next  = phase_last(COOL, wait_sel);
        wait_next   = wait_sel;
        test_next   = 1'b0;
        search_next = 5'd0;
        done_next   = 1'b0;
        vote_next   = CLIMB;
        lead_next   = '0;
        tally_next  = '0;
      end else if (en_sync && tm_sync && step_rise) begin
        phase_next = COOL;
        count_next = phase_last(COOL, wait_sel);
        wait_next  = wait_sel;
        test_next  = 1'b1;
      end

    // A step ends without a latch when EN drops or TM changes, because
    // TM rising would corrupt a search and TM falling ends test mode.
    end else if (!en_sync || (tm_sync != test_step)) begin
      phase_next = IDLE;
      count_next = 20'd0;
      test_next  = 1'b0;

    end else if (count != 20'd0) begin
      count_next = count - 20'd1;

    // The first slope flop captures slope_in on the edge that ends COMPARE,
    // so the synchronised value is used at the end of DECIDE, two cycles later.
    end else if (phase == DECIDE) begin
      slope_next = slope_sync;
      if (test_step) begin
        phase_next = IDLE;
        test_next  = 1'b0;

      end else if (vote == CLIMB) begin
        if (slope_sync && search_code != 5'd31) begin
          phase_next  = COOL;
          search_next = search_code + 5'd1;
        end else if (slope_sync) begin
          phase_next = IDLE;
          code_next  = search_code;
          done_next  = 1'b1;
        end else begin
          phase_next = COOL;
          vote_next  = CONFIRM;
          lead_next  = -5'sd1;
          tally_next = 4'd1;
        end

      end else if (!vote_over) begin
        phase_next = COOL;
        lead_next  = lead_now;
        tally_next = tally_now;

      // a vote has ended
      end else begin
        lead_next  = '0;
        tally_next = '0;
        if (lead_now > 0 && vote == CONFIRM) begin
          // a false negative reading: climb on
          slope_next = 1'b1;
          if (search_code != 5'd31) begin
            phase_next  = COOL;
            vote_next   = CLIMB;
            search_next = search_code + 5'd1;
          end else begin
            phase_next = IDLE;
            code_next  = search_code;
            done_next  = 1'b1;
          end
        end else if (lead_now > 0) begin
          // the code below is positive, so the one above is the landing
          phase_next = IDLE;
          slope_next = 1'b0;
          code_next  = search_code + 5'd1;
          done_next  = 1'b1;
        end else if (search_code != 5'd0) begin
          phase_next  = COOL;
          slope_next  = 1'b0;
          vote_next   = BELOW;
          search_next = search_code - 5'd1;
        end else begin
          phase_next = IDLE;
          slope_next = 1'b0;
          code_next  = 5'd0;
          done_next  = 1'b1;
        end
      end

      if (phase_next == COOL) begin
        count_next = phase_last(COOL, wait_sel);
        wait_next  = wait_sel;
      end

    end else begin
      phase_next = phase + 4'd1;
      count_next = phase_last(phase + 4'd1, wait_latched);
    end
  end

  // REGISTERS
  logic [8:0] controls_next;
  logic       heat_alive_next;

  assign controls_next = phase_controls(phase_next, count_next, test_next, tm_sync, start_sync);

  // HEARTBEAT
  // Every HEAT count ends in ALIVE_MARK's bits at its first cycle, so the
  // first toggle arms the heater's one-shot as HEAT begins.
  assign heat_alive_next = controls_next[8] &&
                           ((count_next[2:0] == ALIVE_MARK) ? !heat_alive : heat_alive);

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      phase        <= IDLE;
      count        <= '0;
      wait_latched <= '0;
      test_step    <= 1'b0;
      search_code  <= '0;
      vote         <= CLIMB;
      lead         <= '0;
      tally        <= '0;
      force_code   <= MID_CODE;
      code         <= MID_CODE;
      slope        <= 1'b0;
      done         <= 1'b0;
      lad          <= MID_CODE;
      heat_alive   <= 1'b0;
      {heat_on, det_en, trk_top, trk_bot, az, cmp, sel_vref, sel_hold, sel_ptat} <= '0;
    end else begin
      phase        <= phase_next;
      count        <= count_next;
      wait_latched <= wait_next;
      test_step    <= test_next;
      search_code  <= search_next;
      vote         <= vote_next;
      lead         <= lead_next;
      tally        <= tally_next;
      force_code   <= force_next;
      code         <= code_next;
      slope        <= slope_next;
      done         <= done_next;
      lad          <= ladder_code(phase_next, test_next, tm_sync, search_next, force_next, code_next);
      heat_alive   <= heat_alive_next;
      {heat_on, det_en, trk_top, trk_bot, az, cmp, sel_vref, sel_hold, sel_ptat} <= controls_next;
    end
  end

endmodule
