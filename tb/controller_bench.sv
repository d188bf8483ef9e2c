`timescale 1ns/1ps

module controller_bench;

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

  // MODEL SETTINGS
  // The model's default slope flips between codes 15 and 16, about 115 uV
  // either side over the heat step.
  localparam int  LANDING    = 16;
  localparam int  RESET_CODE = 16;
  localparam real SLOPE0     = 136.0e-6;
  localparam real SLOPE_STEP = 7.83e-6;
  localparam int  STEP_CYCLES = 160_358;   // one step at WAIT = 00

  // PINS
  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       en = 1'b0;
  logic       trim_start = 1'b0;
  logic [1:0] wait_sel = 2'd0;
  logic       tm = 1'b0;
  logic [4:0] code_force = 5'd0;
  logic       step = 1'b0;
  wire  [4:0] code;
  wire        slope, done;
  real        VREF, TEST, heater, die_temp;

  kelvin_crest_model #(.SLOPE0(SLOPE0), .SLOPE_STEP(SLOPE_STEP)) model (.*);

  wire [3:0] phase      = model.controller.phase;
  wire [4:0] lad        = model.lad;
  wire       heat_on    = model.heat_on;
  wire       heat_alive = model.heat_alive;
  wire [5:0] controls   = {model.heat_on, model.det_en, model.trk_top, model.trk_bot, model.az, model.cmp};

  // CLOCK
  logic clock_run = 1'b1;
  real  last_rise = 0.0;   // ns
  always #500 if (clock_run) clk = !clk;
  always @(posedge clk) last_rise = $realtime;

  // CHECKS
  int    failures = 0;
  string case_name = "reset";

  function automatic string phase_name(input logic [3:0] value);
    case (value)
      IDLE:    return "IDLE";
      COOL:    return "COOL";
      TRACK:   return "TRACK";
      HOLD:    return "HOLD";
      HEAT:    return "HEAT";
      SETTLE:  return "SETTLE";
      AZ:      return "AZ";
      COMPARE: return "COMPARE";
      DECIDE:  return "DECIDE";
      default: return $sformatf("phase %0d", value);
    endcase
  endfunction

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (%s, code %0d, lad %0d, done %b, slope %b, at %0.3f ms)", case_name, what,
               phase_name(phase), code, lad, done, slope, $realtime * 1.0e-6);
    end
  endtask

  // TIME COMPRESSION
  // Icarus runs this controller at about 80k cycles a second, so full 80 ms
  // phases would take minutes. With compress set, COOL and HEAT are cut to
  // 1/COMPRESSION of their length after the counter has been checked at its
  // full load, and the model's thermal time constant and droop rate are scaled
  // by the same factor, which keeps the heat step and the droop of a real step.
  localparam int  COMPRESSION = 40;
  localparam real TAU         = 20.0e-3;
  localparam real DROOP_RATE  = 0.2e-3;

  bit compress = 1'b1;

  task automatic set_compress(input bit value);
    compress         = value;
    model.tau        = value ? TAU / COMPRESSION : TAU;
    model.droop_rate = value ? DROOP_RATE * COMPRESSION : DROOP_RATE;
  endtask

  // PHASE MONITOR
  // Every phase that ends in the next one is timed against the WAIT that the
  // bench set for its step. The heater, heat_alive, the ladder and DONE are
  // checked on every cycle and reported once a phase. heat_alive must toggle
  // at the first cycle of HEAT and every 8 cycles after it, and stay low
  // outside HEAT.
  bit         timing_on = 1'b0;
  int         step_wait = 0;      // WAIT that the bench set for the next step
  int         running_wait = 0;
  logic [3:0] last_phase = IDLE;
  int         phase_cycles = 0;
  logic [4:0] step_ladder = 5'd0;
  logic       last_alive = 1'b0;
  bit         heater_wrong = 1'b0, alive_wrong = 1'b0, ladder_wrong = 1'b0, done_wrong = 1'b0;

  localparam int ALIVE_PERIOD = 8;   // cycles between heat_alive toggles

  function automatic int phase_length(input logic [3:0] value, input int wait_value);
    case (value)
      COOL, HEAT: return (compress ? 80_000 / COMPRESSION : 80_000) << wait_value;
      TRACK:      return 256;
      HOLD:       return 2;
      SETTLE:     return 32;
      AZ:         return 64;
      COMPARE:    return 1;
      DECIDE:     return 2;
      default:    return 0;
    endcase
  endfunction

  function automatic bit normal_end(input logic [3:0] from, input logic [3:0] to);
    if (from == DECIDE) return to == COOL || to == IDLE;
    return to == from + 4'd1;
  endfunction

  always @(negedge clk) begin
    if (phase === last_phase) phase_cycles++;
    else begin
      if (timing_on && last_phase != IDLE && normal_end(last_phase, phase)) begin
        check($sformatf("%s lasts %0d cycles", phase_name(last_phase), phase_cycles),
              phase_cycles == phase_length(last_phase, running_wait));
        check($sformatf("heater follows heat_on in %s", phase_name(last_phase)), !heater_wrong);
        check($sformatf("heat_alive toggles every %0d cycles of HEAT and is low outside it, seen in %s",
                        ALIVE_PERIOD, phase_name(last_phase)), !alive_wrong);
      end
      if (last_phase != IDLE) begin
        check($sformatf("ladder held through %s", phase_name(last_phase)), !ladder_wrong);
        check($sformatf("DONE low through %s", phase_name(last_phase)), !done_wrong);
      end
      if (phase == COOL) begin
        running_wait = step_wait;
        step_ladder  = lad;
      end
      if (phase == COOL || phase == HEAT) begin
        check($sformatf("%s loads %0d cycles", phase_name(phase), 80_000 << running_wait),
              model.controller.count == (80_000 << running_wait) - 1);
        if (compress) begin
          force model.controller.count = ((80_000 / COMPRESSION) << running_wait) - 1;
          #1 release model.controller.count;
        end
      end
      {heater_wrong, alive_wrong, ladder_wrong, done_wrong} = '0;
      last_phase   = phase;
      phase_cycles = 1;
    end

    if (phase != IDLE) begin
      if (en && clock_run && ((heater > 0.0) != (phase == HEAT))) heater_wrong = 1'b1;
      if (phase == HEAT) begin
        if ($isunknown(heat_alive) || ((heat_alive !== last_alive) != ((phase_cycles - 1) % ALIVE_PERIOD == 0)))
          alive_wrong = 1'b1;
      end else if (heat_alive !== 1'b0) alive_wrong = 1'b1;
      if (lad !== step_ladder) ladder_wrong = 1'b1;
      if (done !== 1'b0 && !tm) done_wrong = 1'b1;
    end
    last_alive = heat_alive;
  end

  // DISTURBANCES
  // With disturb set, TRIM_START, STEP and CODE_FORCE move at the first cycle
  // of every phase. Long phases get a whole pulse. HOLD, COMPARE and DECIDE get
  // one toggle each, three a step, so their edges alternate from step to step.
  // A rising edge in the last DECIDE leaves the synchronisers in IDLE and
  // rightly starts a new run, so the last DECIDE only takes falling edges.
  bit         disturb = 1'b0;
  int         search_steps = 1;   // steps that the running search or test step will take
  int         steps_seen = 0;
  logic [3:0] seen_phase = IDLE;

  always @(negedge clk) begin
    if (phase == IDLE) steps_seen = 0;
    else if (phase == COOL && seen_phase != COOL) steps_seen++;

    if (disturb && phase != seen_phase && phase != IDLE) begin
      code_force = code_force + 5'd11;
      if (phase == DECIDE && steps_seen >= search_steps) begin
        trim_start = 1'b0;
        step       = 1'b0;
      end else if (phase == HOLD || phase == COMPARE || phase == DECIDE) begin
        trim_start = !trim_start;
        step       = !step;
      end else begin
        trim_start = !trim_start;
        step       = !step;
        @(negedge clk);
        trim_start = !trim_start;
        step       = !step;
      end
    end
    seen_phase = phase;
  end

  // SEQUENCES
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_phase(input logic [3:0] target, input int limit = 1_500_000);
    int waited = 0;
    while (phase !== target && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check($sformatf("reaches %s", phase_name(target)), phase === target);
  endtask

  task automatic wait_idle(input int limit);
    int waited = 0;
    while (phase !== IDLE && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check("returns to IDLE", phase === IDLE);
  endtask

  task automatic pulse_start();
    trim_start = 1'b1;
    cycles(3);
    trim_start = 1'b0;
  endtask

  task automatic pulse_step();
    step = 1'b1;
    cycles(3);
    step = 1'b0;
  endtask

  task automatic start_search();
    pulse_start();
    wait_phase(COOL, 10);
    check("DONE cleared when a search starts", done === 1'b0);
  endtask

  task automatic search(input int steps);
    int reads, wrong;
    reads = model.compares;
    wrong = model.wrong_reads;
    search_steps = steps;
    start_search();
    wait_idle(steps * STEP_CYCLES + 10);
    check("DONE set at the end of a search", done === 1'b1);
    check($sformatf("%0d compares, %0d expected", model.compares - reads, steps),
          model.wrong_reads != wrong || model.compares - reads == steps);
  endtask

  task automatic test_step(input logic [4:0] forced);
    code_force = forced;
    cycles(4);
    pulse_step();
    wait_phase(COOL, 10);
    check($sformatf("forced code %0d on the ladder", forced), lad === forced);
  endtask

  task automatic check_idle(input logic [4:0] code_before, input logic done_before,
                            input logic [4:0] ladder);
    check("back in IDLE", phase === IDLE);
    check("controls off", controls === 6'b0);
    check("heater off", heater == 0.0);
    check("CODE kept", code === code_before);
    check("DONE kept", done === done_before);
    check($sformatf("ladder at %0d", ladder), lad === ladder);
  endtask

  // ABORTS
  // Each aborting edge falls on the first cycle of its phase in the first step
  // at code 0, which reads a positive slope, so no abort can race a latch.
  task automatic en_low_in(input logic [3:0] target);
    logic [4:0] code_before;
    case_name = $sformatf("EN low in %s", phase_name(target));
    code_before = code;
    start_search();
    wait_phase(target);
    en = 1'b0;
    #10;
    check("heater off at once", heater == 0.0);
    cycles(4);
    check_idle(code_before, 1'b0, code_before);
    en = 1'b1;
    cycles(6);
    check("no restart when EN returns", phase === IDLE);
  endtask

  task automatic tm_rise_in(input logic [3:0] target);
    logic [4:0] code_before;
    case_name = $sformatf("TM rising in %s", phase_name(target));
    code_before = code;
    code_force = 5'd20;
    start_search();
    wait_phase(target);
    tm = 1'b1;
    cycles(4);
    check_idle(code_before, 1'b0, 5'd20);
    tm = 1'b0;
    cycles(4);
    check("ladder back to CODE", lad === code_before);
  endtask

  task automatic tm_fall_in(input logic [3:0] target);
    logic [4:0] code_before;
    logic       done_before, slope_before;
    case_name = $sformatf("TM falling in %s", phase_name(target));
    code_before  = code;
    done_before  = done;
    slope_before = slope;
    tm = 1'b1;
    test_step(5'd12);
    wait_phase(target);
    tm = 1'b0;
    cycles(4);
    check_idle(code_before, done_before, code_before);
    check("SLOPE kept", slope === slope_before);
  endtask

  // CASES
  initial begin
    int reads;

    // power-up reset, no edge on por_n
    set_compress(1'b1);
    cycles(4);
    por_n = 1'b1;
    cycles(4);
    check("CODE mid-scale", code === RESET_CODE);
    check("ladder mid-scale", lad === RESET_CODE);
    check("DONE and SLOPE low", done === 1'b0 && slope === 1'b0);
    check("controls off", controls === 6'b0 && heater == 0.0);

    case_name = "EN low in IDLE after reset";
    en = 1'b1;
    cycles(6);
    check("no search without TRIM_START", phase === IDLE && code === RESET_CODE);
    timing_on = 1'b1;

    case_name = "flip below code 0";
    model.slope0 = SLOPE0 - 20.0 * SLOPE_STEP;
    search(3);
    check("range end at code 0", code === 5'd0 && slope === 1'b0 && lad === 5'd0);
    model.slope0 = SLOPE0;

    case_name = "search with TRIM_START, STEP and CODE_FORCE edges in every phase";
    disturb = 1'b1;
    search(LANDING + 6);
    disturb = 1'b0;
    {trim_start, step} = 2'b00;
    check($sformatf("lands at code %0d", LANDING), code === LANDING && slope === 1'b0 && lad === LANDING);
    cycles(6);
    check("no search from a TRIM_START edge during the last one", phase === IDLE);

    case_name = "EN low in IDLE after DONE";
    en = 1'b0;
    cycles(10);
    check_idle(LANDING, 1'b1, LANDING);
    en = 1'b1;
    cycles(6);
    check_idle(LANDING, 1'b1, LANDING);

    case_name = "TM rising and falling in IDLE";
    code_force = 5'd3;
    tm = 1'b1;
    cycles(4);
    check_idle(LANDING, 1'b1, 5'd3);
    code_force = 5'd4;
    cycles(1);
    check("ladder follows CODE_FORCE in IDLE", lad === 5'd4);
    pulse_start();
    cycles(4);
    check("no search in test mode", phase === IDLE && code === LANDING);
    tm = 1'b0;
    cycles(4);
    check_idle(LANDING, 1'b1, LANDING);

    // Two steps flip the parity of the short phases' edges.
    case_name = "test steps with STEP, TRIM_START and CODE_FORCE edges in every phase";
    tm = 1'b1;
    // The first step runs at full length.
    search_steps = 1;
    for (int forced = 10; forced <= 20; forced += 10) begin
      set_compress(forced != 10);
      reads = model.compares;
      test_step(forced[4:0]);
      disturb = 1'b1;
      wait_idle(STEP_CYCLES + 10);
      disturb = 1'b0;
      {trim_start, step} = 2'b00;
      check("one compare a step", model.compares - reads == 1);
      check($sformatf("SLOPE at forced code %0d", forced), slope === (forced < LANDING));
      check("forced code never overridden", code === LANDING && done === 1'b1);
      cycles(4);
      check("ladder takes CODE_FORCE in IDLE", lad === code_force);
    end
    tm = 1'b0;
    cycles(4);

    case_name = "TEST pin in test mode";
    tm = 1'b1;
    trim_start = 1'b1;
    cycles(4);
    check("PTAT selected", model.sel_ptat === 1'b1 && TEST > 0.6 && TEST < 0.8);
    trim_start = 1'b0;
    cycles(4);
    check("VREF on TEST", model.sel_vref === 1'b1 && TEST == VREF);

    // WAIT is read when a step starts and moved in the middle of it.
    for (int value = 1; value <= 3; value++) begin
      case_name = $sformatf("WAIT = %0d%0d", value[1], value[0]);
      wait_sel  = value[1:0];
      step_wait = value;
      test_step(5'd15);
      check("hold buffer on TEST through the step", model.sel_hold === 1'b1);
      wait_phase(TRACK, 700_000);
      wait_sel = value[1:0] + 2'd1;
      wait_idle(2 * (80_000 << value) + 400);
      check("SLOPE at code 15", slope === 1'b1);
      check("forced code never overridden", code === LANDING && done === 1'b1);
    end
    wait_sel  = 2'd0;
    step_wait = 0;
    tm = 1'b0;
    cycles(4);

    case_name = "clock stopped mid-HEAT";
    start_search();
    wait_phase(HEAT);
    cycles(1_000);
    clock_run = 1'b0;
    check("heater on before the stop", heater > 0.0);
    #(50_000.0 - ($realtime - last_rise));
    check("heater off 50 us after the last clock edge", heater == 0.0);
    clock_run = 1'b1;
    cycles(10);
    en = 1'b0;
    #10;
    check("EN low turns the heater off at once", heater == 0.0);
    cycles(4);
    check_idle(LANDING, 1'b0, LANDING);
    en = 1'b1;
    cycles(4);

    case_name = "EN low with the clock stopped in HEAT";
    start_search();
    wait_phase(HEAT);
    cycles(100);
    clock_run = 1'b0;
    #5_000;
    en = 1'b0;
    #10;
    check("heater off at once", heater == 0.0);
    clock_run = 1'b1;
    cycles(4);
    check_idle(LANDING, 1'b0, LANDING);
    en = 1'b1;
    cycles(4);

    // aborts in every phase
    timing_on = 1'b0;
    for (int p = COOL; p <= DECIDE; p++) en_low_in(p[3:0]);
    for (int p = COOL; p <= DECIDE; p++) tm_rise_in(p[3:0]);
    for (int p = COOL; p <= DECIDE; p++) tm_fall_in(p[3:0]);
    timing_on = 1'b1;

    case_name = "flip above code 31";
    model.slope0 = SLOPE0 + 20.0 * SLOPE_STEP;
    search(32);
    check("range end at code 31", code === 5'd31 && slope === 1'b1 && lad === 5'd31);
    model.slope0 = SLOPE0;

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000_000.0;
    $display("FAIL bench time-out at %0.1f s", $realtime * 1.0e-9);
    $fatal(1);
  end

endmodule
