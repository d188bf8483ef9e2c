`timescale 1ns/1ns

// Replays the controller through the cosimulation wrapper from a saved state with a fixed slope reading.
module trim_ctrl_replay;

  reg        clk = 1'b0;
  reg        slope_in = 1'b0;
  reg        tm = 1'b0;
  reg  [4:0] code_force = 5'd0;
  wire [25:0] outs;
  integer    cycles, reading, mode, forced;

  // clk por_n en trim_start wait_sel[1:0] tm code_force[4:0] step slope_in
  trim_ctrl_cosim wrapper (
    .pins({clk, 1'b1, 1'b1, 1'b0, 2'b00, tm, code_force, 1'b0, slope_in}),
    .outs(outs)
  );

  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("slope=%d", reading)) begin
      $display("ERROR: trim_ctrl_replay needs +cycles=N and +slope=0|1");
      $finish;
    end
    if ($value$plusargs("tm=%d", mode)) tm = mode;
    if ($value$plusargs("force=%d", forced)) code_force = forced;
    slope_in = reading;

    // the same edges as a segment: rising 0.5 us into each 1 us cycle
    repeat (cycles) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
    #10 $finish;
  end

endmodule
