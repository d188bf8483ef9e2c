`timescale 1ns/1ns

module trim_ctrl_smoke_tb;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       en = 1'b0;
  logic       trim_start = 1'b0;
  logic [1:0] wait_sel = 2'd0;
  logic       tm = 1'b0;
  logic [4:0] code_force = 5'd0;
  logic       step = 1'b0;
  logic       slope_in = 1'b0;

  wire [4:0] code, lad;
  wire       slope, done, heat_on, heat_alive, det_en, trk_top, trk_bot, az, cmp;
  wire       sel_vref, sel_hold, sel_ptat;

  trim_ctrl dut (.*);

  always #500 clk = !clk;

  int failures = 0;

  task automatic check(input string name, input logic ok);
    if (ok) $display("PASS %s", name);
    else begin
      $display("FAIL %s (code=%0d done=%b slope=%b heat_on=%b phase=%0d)",
               name, code, done, slope, heat_on, dut.phase);
      failures++;
    end
  endtask

  // SHORT WAITS
  // COOL and HEAT are cut to 20 cycles on the bench side only.
  always @(negedge clk)
    if ((dut.phase == 4'd1 || dut.phase == 4'd4) && dut.count > 20'd19) begin
      force dut.count = 20'd19;
      #1 release dut.count;
    end

  // HEAT CHECKS
  int heat_cycles, alive_toggles;
  always @(posedge clk) if (heat_on) heat_cycles++;
  always @(heat_alive) alive_toggles++;

  // DETECTOR STAND-IN
  // The slope is positive below code 7. The latch output is valid shortly
  // after cmp rises and returns to zero after cmp falls. flip_at inverts one
  // reading, counted from the start of a search, to stand for noise.
  int compares = 0;
  int flip_at = -1;
  always @(posedge cmp) begin
    #150 slope_in = (lad < 5'd7) ^ (compares == flip_at);
    compares++;
  end
  always @(negedge cmp) #80 slope_in = 1'b0;

  task automatic search(input int flipped);
    compares = 0;
    flip_at = flipped;
    heat_cycles = 0;
    alive_toggles = 0;
    trim_start = 1'b1;
    #3000 trim_start = 1'b0;
    #3000;
    check("done cleared when a search starts", !done);
    wait (done);
    #3000;
  endtask

  initial begin
    // RESET
    #2200 por_n = 1'b1;
    #3000;
    check("reset code mid-scale", code == 5'd16 && lad == 5'd16 && !done);

    // SEARCH
    // Codes 0 to 6 read once, code 7 three times and code 6 three times more.
    en = 1'b1;
    search(-1);
    check("search ends at code 7", done && code == 5'd7 && !slope && lad == 5'd7);
    check("votes at codes 7 and 6", compares == 13);
    check("heat_alive toggles every 8 cycles of heat_on", heat_cycles == 13 * 20 && alive_toggles == 13 * 4);

    // a false negative reading at code 3 is outvoted
    search(3);
    check("false negative at code 3 outvoted", done && code == 5'd7 && !slope && compares == 17);

    // a false positive reading at code 7 is caught from code 8 downwards
    search(7);
    check("false positive at code 7 caught", done && code == 5'd7 && !slope && compares == 17);

    // EN LOW
    en = 1'b0;
    #5000;
    check("en low in idle keeps code and done", code == 5'd7 && done && lad == 5'd7);
    en = 1'b1;
    #5000;
    trim_start = 1'b1;
    #3000 trim_start = 1'b0;
    wait (heat_on);
    #5000 en = 1'b0;
    #3500;
    check("en low turns heat_on off", !heat_on && dut.phase == 4'd0);
    check("en low in a search keeps the code, done stays cleared", code == 5'd7 && !done && lad == 5'd7);

    if (failures == 0) $display("PASS trim_ctrl smoke");
    else $fatal(1, "FAIL trim_ctrl smoke, %0d failures", failures);
    $finish;
  end

  initial begin
    #20_000_000 $fatal(1, "FAIL timeout");
  end

endmodule
