`timescale 1ns/1ps

module kelvin_crest_model #(
  // CORE, typical first cut, used until a parameter file is read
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
  parameter real TAP_RATIO    = 110.0e-6,   // live side taken this much below VREF
  parameter real CAP_TC1      = 3.6e-6,     // 1/K, cmim
  parameter real CAP_TC2      = 2.0e-9,     // 1/K^2
  parameter real CAP_TNOM     = 27.0,       // degC
  parameter real OFFSET       = 20.0e-6,    // V, left after auto-zero
  parameter real DROOP_RATE   = 0.2e-3,     // V/s, fall of the held sample
  parameter real NOISE_SIGMA  = 40.0e-6,    // V rms a compare
  parameter int  SEED         = 1,
  parameter real LATCH_DELAY  = 100.0e-9,   // s

  // PINS
  parameter real REFRESH      = 10.0e-6     // s between updates of VREF and TEST, 0 for none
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
  // Plusargs set a sample's ambient, slope, seed and parameter file. A bench
  // may also write these variables between cases.
  real    ambient     = AMBIENT;
  real    slope0      = SLOPE0;
  real    tau         = TAU;
  real    power_on    = HEATER_POWER;
  real    tap_ratio   = TAP_RATIO;
  real    cap_tc1     = CAP_TC1;
  real    cap_tc2     = CAP_TC2;
  real    cap_tnom    = CAP_TNOM;
  real    offset      = OFFSET;
  real    droop_rate  = DROOP_RATE;
  real    noise_sigma = NOISE_SIGMA;
  integer seed        = SEED;

  // thermal state, from the last change of heater power
  real    power       = 0.0;
  real    temp_start  = AMBIENT;
  real    time_start  = 0.0;

  // SAMPLE PARAMETERS
  // The core is fitted at FITS temperatures. Each row holds one quantity at
  // those temperatures: the core's level and gain, then each ladder segment
  // open and closed as a fraction of the ladder's fixed part, then the heater
  // power at code 0.
  localparam int FITS   = 5;
  localparam int LEVEL  = 0;
  localparam int GAIN   = 1;
  localparam int OPEN   = 2;     // rows 2 to 6, bits 0 to 4
  localparam int CLOSED = 7;     // rows 7 to 11
  localparam int HEATER = 12;
  localparam int ROWS   = 13;

  bit  fitted = 1'b0;
  real fit_temp [FITS];
  real fit_value [ROWS][FITS];

  function automatic string row_name(input int row);
    if (row == LEVEL) return "level_v";
    if (row == GAIN) return "gain_v";
    if (row < CLOSED) return $sformatf("open_%0d", row - OPEN);
    if (row < HEATER) return $sformatf("closed_%0d", row - CLOSED);
    return "heater_w";
  endfunction

  // The file is read strictly in its written order, and any missing,
  // misplaced or unreadable entry stops the run.
  task automatic expect_key(input int file, input string name);
    string key;
    if ($fscanf(file, " %s", key) != 1 || key != name) begin
      $display("parameter file: '%s' expected, '%s' found", name, key);
      $fatal(1, "garbled parameter file");
    end
  endtask

  task automatic read_value(input int file, input string name, output real value);
    if ($fscanf(file, " %f", value) != 1) begin
      $display("parameter file: %s has no number", name);
      $fatal(1, "garbled parameter file");
    end
  endtask

  task automatic read_scalar(input int file, input string name, output real value);
    expect_key(file, name);
    read_value(file, name, value);
  endtask

  task automatic read_parameters(input string path);
    int file;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);
    expect_key(file, "fit_temp_c");
    for (int i = 0; i < FITS; i++) read_value(file, "fit_temp_c", fit_temp[i]);
    for (int row = 0; row < ROWS; row++) begin
      expect_key(file, row_name(row));
      for (int i = 0; i < FITS; i++) read_value(file, row_name(row), fit_value[row][i]);
    end
    read_scalar(file, "tap_ratio", tap_ratio);
    read_scalar(file, "cap_tc1", cap_tc1);
    read_scalar(file, "cap_tc2", cap_tc2);
    read_scalar(file, "cap_tnom_c", cap_tnom);
    read_scalar(file, "offset_v", offset);
    read_scalar(file, "droop_v_per_s", droop_rate);
    read_scalar(file, "noise_v", noise_sigma);
    expect_key(file, "end");
    $fclose(file);
    for (int i = 1; i < FITS; i++)
      if (!(fit_temp[i] > fit_temp[i - 1])) $fatal(1, "fit temperatures must rise");
    solve_coefficients();
    fitted = 1'b1;
  endtask

  initial begin
    string path;
    void'($value$plusargs("ambient=%f", ambient));
    void'($value$plusargs("slope0=%f", slope0));
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("parameters=%s", path)) read_parameters(path);
    temp_start = ambient;
  end

  function automatic real seconds();
    return $realtime * 1.0e-9;
  endfunction

  // EQUATIONS
  // Each row is interpolated through its fit temperatures on a basis of five
  // terms: VBE brings T ln T, the resistors a quadratic, and junction leakage
  // an exponential that turns the slope up above 80 C.
  localparam real EG    = 1.12;          // eV, silicon
  localparam real K_EV  = 8.617333e-5;   // eV/K
  localparam real T_REF = 373.15;        // K

  real coefficient [ROWS][FITS];

  function automatic real basis(input int term, input real temp);
    real kelvin, x;
    kelvin = temp + 273.15;
    x      = kelvin / T_REF;
    case (term)
      0:       return 1.0;
      1:       return x;
      2:       return x * x;
      3:       return x * $ln(x);
      default: return x * x * x * $exp(-EG / K_EV * (1.0 / kelvin - 1.0 / T_REF));
    endcase
  endfunction

  function automatic real fit(input int row, input real temp);
    real sum;
    sum = 0.0;
    for (int term = 0; term < FITS; term++) sum = sum + coefficient[row][term] * basis(term, temp);
    return sum;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Gaussian elimination with partial pivoting, every row at once
  task automatic solve_coefficients();
    real matrix [FITS][FITS];
    real values [FITS][ROWS];
    real factor, swap;
    int  pivot;
    for (int i = 0; i < FITS; i++) begin
      for (int term = 0; term < FITS; term++) matrix[i][term] = basis(term, fit_temp[i]);
      for (int row = 0; row < ROWS; row++) values[i][row] = fit_value[row][i];
    end
    for (int column = 0; column < FITS; column++) begin
      pivot = column;
      for (int i = column + 1; i < FITS; i++)
        if (magnitude(matrix[i][column]) > magnitude(matrix[pivot][column])) pivot = i;
      for (int term = 0; term < FITS; term++) begin
        swap = matrix[column][term]; matrix[column][term] = matrix[pivot][term]; matrix[pivot][term] = swap;
      end
      for (int row = 0; row < ROWS; row++) begin
        swap = values[column][row]; values[column][row] = values[pivot][row]; values[pivot][row] = swap;
      end
      for (int i = column + 1; i < FITS; i++) begin
        factor = matrix[i][column] / matrix[column][column];
        for (int term = column; term < FITS; term++) matrix[i][term] = matrix[i][term] - factor * matrix[column][term];
        for (int row = 0; row < ROWS; row++) values[i][row] = values[i][row] - factor * values[column][row];
      end
    end
    for (int i = FITS - 1; i >= 0; i--)
      for (int row = 0; row < ROWS; row++) begin
        coefficient[row][i] = values[i][row];
        for (int term = i + 1; term < FITS; term++)
          coefficient[row][i] = coefficient[row][i] - matrix[i][term] * coefficient[row][term];
        coefficient[row][i] = coefficient[row][i] / matrix[i][i];
      end
  endtask

  // R2 over its fixed part: each segment adds its own resistance while its
  // switch is open and the parallel of both while it is closed
  function automatic real ladder(input real temp, input logic [4:0] ladder_code);
    real total;
    total = 1.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      total = total + fit(ladder_code[bit_index] ? CLOSED + bit_index : OPEN + bit_index, temp);
    return total;
  endfunction

  // The output current is the PTAT current plus VBE over R2, so VREF is
  // affine in R2's conductance.
  function automatic real vref_at(input real temp, input logic [4:0] ladder_code);
    real rise;
    if (fitted) return fit(LEVEL, temp) + fit(GAIN, temp) / ladder(temp, ladder_code);
    rise = temp - T0;
    return VREF0 + LEVEL_STEP * (real'(ladder_code) - 16.0)
         + (slope0 - real'(ladder_code) * SLOPE_STEP) * rise + CURVATURE * rise * rise;
  endfunction

  function automatic real ptat_at(input real temp);
    return PTAT0 * (temp + 273.15) / (T0 + 273.15);
  endfunction

  // The heater's current is a copy of the core's leg current, so its power
  // follows VREF from code to code.
  function automatic real heater_power(input real temp, input logic [4:0] ladder_code);
    if (!fitted) return power_on;
    return fit(HEATER, temp) * vref_at(temp, ladder_code) / vref_at(temp, 5'd0);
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

  // A bench moves the die to a new ambient between searches.
  task automatic settle(input real new_ambient);
    ambient    = new_ambient;
    temp_start = new_ambient;
    time_start = seconds();
  endtask

  // HEATER DRIVER
  // The sink conducts while heat_on, EN and the one-shot are all high. Every
  // heat_alive edge retriggers the one-shot, and it expires ALIVE_HOLD after
  // an edge that no later edge followed, so a stopped clock turns the heater off.
  // The power is set when the sink turns on.
  int alive_edges   = 0;
  int alive_expired = 0;    // last edge whose hold time has run out

  task automatic drive_heater();
    real time_now;
    bit  sinking;
    time_now = seconds();
    sinking  = heat_on === 1'b1 && en === 1'b1 && alive_edges != alive_expired;
    if (sinking && power == 0.0) set_power(heater_power(temperature(time_now), lad), time_now);
    else if (!sinking && power != 0.0) set_power(0.0, time_now);
    heater = power;
  endtask

  always @(heat_alive) begin
    alive_edges++;
    alive_expired <= #(ALIVE_HOLD * 1.0e9) alive_edges;
    drive_heater();
  end

  always @(heat_on or en or alive_expired) drive_heater();

  // DETECTOR
  // The bottom plate opening sets the sample. The hold capacitor keeps its
  // charge as the die heats, and the held value droops from there on. The
  // live side is the tap below VREF. Each compare adds the auto-zeroed offset
  // and a fresh noise draw. The latch resets while cmp is low.
  real    sample      = 0.0;
  real    sample_time = 0.0;
  real    sample_temp = 0.0;
  real    difference  = 0.0;    // last compare, V
  int     compares    = 0;
  int     wrong_reads = 0;      // compares that noise turned over
  logic   decision;

  function automatic real cap_scale(input real temp);
    return 1.0 + cap_tc1 * (temp - cap_tnom) + cap_tc2 * (temp - cap_tnom) * (temp - cap_tnom);
  endfunction

  function automatic real held_at(input real time_now);
    real temp;
    temp = temperature(time_now);
    if (trk_top === 1'b1) return vref_at(temp, lad);
    return sample * cap_scale(sample_temp) / cap_scale(temp) - droop_rate * (time_now - sample_time);
  endfunction

  function automatic real live_at(input real time_now);
    return vref_at(temperature(time_now), lad) * (1.0 - tap_ratio);
  endfunction

  always @(negedge trk_bot) begin
    if (det_en === 1'b1) begin
      sample_time = seconds();
      sample_temp = temperature(sample_time);
      sample      = vref_at(sample_temp, lad);
    end
  end

  always @(posedge cmp) begin : compare
    real time_now, clean, noise;
    time_now = seconds();
    clean    = live_at(time_now) - held_at(time_now) + offset;
    noise    = $dist_normal(seed, 0, $rtoi(noise_sigma * 1.0e9 + 0.5)) * 1.0e-9;
    difference = clean + noise;
    decision   = (det_en === 1'b1) && (difference > 0.0);
    compares++;
    if (decision != (clean > 0.0)) wrong_reads++;
    slope_d <= #(LATCH_DELAY * 1.0e9) decision;
  end

  always @(negedge cmp) slope_d <= #(LATCH_DELAY * 1.0e9) 1'b0;

  // PINS
  // VREF and TEST are refreshed every REFRESH and at every ladder, heater or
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

  if (REFRESH > 0.0) begin : periodic
    always begin
      #(REFRESH * 1.0e9);
      refresh();
    end
  end

  always @(lad or power or sel_vref or sel_hold or sel_ptat) refresh();

endmodule
