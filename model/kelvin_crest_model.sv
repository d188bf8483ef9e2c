`timescale 1ns/1ps

module kelvin_crest_model #(
  // CORE
  parameter real VREF0        = 1.2,        // V at T0, code 16
  parameter real T0           = 27.0,       // degC
  parameter real SLOPE0       = 136.0e-6,   // V/K at code 0 and T0
  parameter real SLOPE_STEP   = 7.83e-6,    // V/K a code, 235 uV over a 30 K step
  parameter real CURVATURE    = -0.5e-6,    // V/K^2
  parameter real LEVEL_STEP   = 3.4e-3,     // V a code
  parameter real PTAT0        = 0.7,        // V at T0

  // THERMAL
  parameter real AMBIENT      = 27.0,       // degC
  parameter real R_TH         = 100.0,      // K/W
  parameter real TAU          = 20.0e-3,    // s
  parameter real HEATER_POWER = 0.30,       // W
  parameter real ALIVE_HOLD   = 22.0e-6,    // s, heat_alive one-shot, 21.6 to 23.4 us on the schematic

  // DETECTOR
  parameter real OFFSET       = 20.0e-6,    // V, left after auto-zero
  parameter real DROOP_RATE   = 0.2e-3,     // V/s, fall of the held sample
  parameter real NOISE_SIGMA  = 40.0e-6,    // V rms a compare
  parameter int  SEED         = 1,
  parameter real LATCH_DELAY  = 100.0e-9    // s
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       en,
  input  logic       trim_start,
  input  logic [1:0] wait_sel,
  input  logic       tm,
  input  logic [4:0] code_force,
  input  logic       step,

  output logic [4:0] code,
  output logic       slope,
  output logic       done,
  output real        VREF,       // V
  output real        TEST,       // V, 0 while the mux is open
  output real        heater,     // W into the die
  output real        die_temp    // degC
);

  // CONTROLLER
  logic [4:0] lad;
  logic       heat_on, heat_alive, det_en, trk_top, trk_bot, az, cmp;
  logic       sel_vref, sel_hold, sel_ptat;
  logic       slope_d = 1'b0;

  trim_ctrl controller (
    .clk(clk), .por_n(por_n), .en(en), .trim_start(trim_start), .wait_sel(wait_sel),
    .tm(tm), .code_force(code_force), .step(step), .slope_in(slope_d),
    .code(code), .slope(slope), .done(done), .lad(lad),
    .heat_on(heat_on), .heat_alive(heat_alive), .det_en(det_en),
    .trk_top(trk_top), .trk_bot(trk_bot), .az(az), .cmp(cmp),
    .sel_vref(sel_vref), .sel_hold(sel_hold), .sel_ptat(sel_ptat)
  );

  // RUN-TIME SETTINGS
  // Plusargs set a sample's ambient, slope and seed. A bench may also write
  // these variables between cases.
  real    ambient     = AMBIENT;
  real    slope0      = SLOPE0;
  real    tau         = TAU;
  real    power_on    = HEATER_POWER;
  real    offset      = OFFSET;
  real    droop_rate  = DROOP_RATE;
  real    noise_sigma = NOISE_SIGMA;
  integer seed        = SEED;

  // thermal state, from the last change of heater power
  real    power       = 0.0;
  real    temp_start  = AMBIENT;
  real    time_start  = 0.0;

  initial begin
    void'($value$plusargs("ambient=%f", ambient));
    void'($value$plusargs("slope0=%f", slope0));
    void'($value$plusargs("seed=%d", seed));
    temp_start = ambient;
  end

  function automatic real seconds();
    return $realtime * 1.0e-9;
  endfunction

  // EQUATIONS
  function automatic real vref_at(input real temp, input logic [4:0] ladder);
    real rise;
    rise = temp - T0;
    return VREF0 + LEVEL_STEP * (real'(ladder) - 16.0)
         + (slope0 - real'(ladder) * SLOPE_STEP) * rise + CURVATURE * rise * rise;
  endfunction

  function automatic real ptat_at(input real temp);
    return PTAT0 * (temp + 273.15) / (T0 + 273.15);
  endfunction

  // THERMAL RC
  // The die follows ambient + R_TH * P with time constant tau, solved exactly
  // from the last change of heater power.

  function automatic real temperature(input real time_now);
    real target;
    target = ambient + R_TH * power;
    return target + (temp_start - target) * $exp(-(time_now - time_start) / tau);
  endfunction

  task automatic set_power(input real new_power, input real time_now);
    temp_start = temperature(time_now);
    time_start = time_now;
    power      = new_power;
  endtask

  // HEATER DRIVER
  // The sink conducts while heat_on, EN and the one-shot are all high. Every
  // heat_alive edge retriggers the one-shot, and it expires ALIVE_HOLD after
  // an edge that no later edge followed, so a stopped clock turns the heater off.
  int alive_edges   = 0;
  int alive_expired = 0;    // last edge whose hold time has run out

  task automatic drive_heater();
    real wanted;
    wanted = (heat_on === 1'b1 && en === 1'b1 && alive_edges != alive_expired) ? power_on : 0.0;
    if (wanted != power) set_power(wanted, seconds());
    heater = power;
  endtask

  always @(heat_alive) begin
    alive_edges++;
    alive_expired <= #(ALIVE_HOLD * 1.0e9) alive_edges;
    drive_heater();
  end

  always @(heat_on or en or alive_expired) drive_heater();

  // DETECTOR
  // The bottom plate opening sets the sample. The held value droops from
  // there on, and each compare adds the auto-zeroed offset and a fresh noise
  // draw. The latch resets while cmp is low.
  real    sample      = 0.0;
  real    sample_time = 0.0;
  real    difference  = 0.0;    // last compare, V
  int     compares    = 0;
  int     wrong_reads = 0;      // compares that noise turned over
  logic   decision;

  function automatic real held_at(input real time_now);
    if (trk_top === 1'b1) return vref_at(temperature(time_now), lad);
    return sample - droop_rate * (time_now - sample_time);
  endfunction

  always @(negedge trk_bot) begin
    if (det_en === 1'b1) begin
      sample_time = seconds();
      sample      = vref_at(temperature(sample_time), lad);
    end
  end

  always @(posedge cmp) begin : compare
    real time_now, clean, noise;
    time_now = seconds();
    clean    = vref_at(temperature(time_now), lad) - held_at(time_now) + offset;
    noise    = $dist_normal(seed, 0, $rtoi(noise_sigma * 1.0e9 + 0.5)) * 1.0e-9;
    difference = clean + noise;
    decision   = (det_en === 1'b1) && (difference > 0.0);
    compares++;
    if (decision != (clean > 0.0)) wrong_reads++;
    slope_d <= #(LATCH_DELAY * 1.0e9) decision;
  end

  always @(negedge cmp) slope_d <= #(LATCH_DELAY * 1.0e9) 1'b0;

  // PINS
  // VREF and TEST are refreshed every 10 us and at every ladder, heater or
  // mux change. The detector evaluates the equations at its own instants.
  task automatic refresh();
    real time_now;
    time_now = seconds();
    die_temp = temperature(time_now);
    VREF     = vref_at(die_temp, lad);
    if (sel_vref === 1'b1)      TEST = VREF;
    else if (sel_hold === 1'b1) TEST = held_at(time_now);
    else if (sel_ptat === 1'b1) TEST = ptat_at(die_temp);
    else                        TEST = 0.0;
  endtask

  always begin
    #10_000;
    refresh();
  end

  always @(lad or power or sel_vref or sel_hold or sel_ptat) refresh();

endmodule
