`timescale 1ns/1ps

// One self-trim search of the real-number model at one ambient, or its VREF table.
module model_search (
  input  logic clk,
  output logic finished
);

  localparam real FROM_TEMP = -40.0;   // degC, range of the box TC
  localparam real TO_TEMP   = 100.0;
  localparam real ROOM      = 27.0;
  localparam int  MID_CODE  = 16;      // CODE after power-on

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

  kelvin_crest_model #(.REFRESH(0.0)) model (.*);

  // VREF over the box at one code, one line a degree
  task automatic print_box(input logic [4:0] box_code);
    int points;
    points = $rtoi(TO_TEMP - FROM_TEMP + 0.5);
    for (int index = 0; index <= points; index++)
      $display("vref_box_%0d = %.9e", index, model.vref_at(FROM_TEMP + real'(index), box_code));
  endtask

  initial begin
    real low, high;
    finished = 1'b0;

    if ($value$plusargs("table_low=%f", low) && $value$plusargs("table_high=%f", high)) begin
      for (int table_code = 0; table_code < 32; table_code++) begin
        $display("vref_low_%0d = %.9e", table_code, model.vref_at(low, table_code[4:0]));
        $display("vref_high_%0d = %.9e", table_code, model.vref_at(high, table_code[4:0]));
      end
      finished = 1'b1;

    end else begin
      repeat (4) @(posedge clk);
      por_n = 1'b1;
      en    = 1'b1;
      repeat (4) @(posedge clk);
      model.settle(model.ambient);

      trim_start = 1'b1;
      repeat (3) @(posedge clk);
      trim_start = 1'b0;
      @(posedge done);

      $display("landed_code = %0d", code);
      $display("landed_slope = %0d", slope);
      $display("compares = %0d", model.compares);
      $display("wrong_reads = %0d", model.wrong_reads);
      $display("search_s = %.6f", $realtime * 1.0e-9);
      $display("vref27_untrimmed_v = %.9e", model.vref_at(ROOM, MID_CODE[4:0]));
      $display("vref27_trimmed_v = %.9e", model.vref_at(ROOM, code));
      print_box(code);
      finished = 1'b1;
    end
  end

endmodule
