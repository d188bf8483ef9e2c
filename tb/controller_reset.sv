`timescale 1ns/1ps

module controller_reset;

  // por_n is low from time zero and never has a falling edge, as at power-up,
  // so the asynchronous reset only acts through the level seen at clock edges.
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

  // OUTPUTS
  localparam int OUTPUTS = 14;

  function automatic bit [OUTPUTS-1:0] unknown_outputs();
    return {$isunknown(code), $isunknown(slope), $isunknown(done), $isunknown(lad),
            $isunknown(heat_on), $isunknown(heat_alive), $isunknown(det_en),
            $isunknown(trk_top), $isunknown(trk_bot), $isunknown(az), $isunknown(cmp),
            $isunknown(sel_vref), $isunknown(sel_hold), $isunknown(sel_ptat)};
  endfunction

  // An output counts once if it is unknown at either look.
  bit [OUTPUTS-1:0] unknown = '0;
  int count = 0;

  initial begin
    repeat (4) @(negedge clk);
    unknown |= unknown_outputs();

    por_n = 1'b1;
    repeat (4) @(negedge clk);
    unknown |= unknown_outputs();

    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    if (count != 0)
      $display("unknown after reset: code %b slope %b done %b lad %b heat_on %b heat_alive %b det_en %b trk_top %b trk_bot %b az %b cmp %b sel_vref %b sel_hold %b sel_ptat %b",
               code, slope, done, lad, heat_on, heat_alive, det_en, trk_top, trk_bot, az, cmp,
               sel_vref, sel_hold, sel_ptat);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
