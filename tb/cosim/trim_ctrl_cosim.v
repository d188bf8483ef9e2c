`timescale 1ns/1ns

// d_cosim maps the first node of a vector to its most significant bit.
module trim_ctrl_cosim (
  input  wire [13:0] pins,    // clk por_n en trim_start wait_sel[1:0] tm code_force[4:0] step slope_in
  output wire [25:0] outs     // code[4:0] slope done lad[4:0] heat_on heat_alive det_en trk_top trk_bot az cmp sel_vref sel_hold sel_ptat phase[3:0]
);

  wire       clk        = pins[13];
  wire       por_n      = pins[12];
  wire       en         = pins[11];
  wire       trim_start = pins[10];
  wire [1:0] wait_sel   = pins[9:8];
  wire       tm         = pins[7];
  wire [4:0] code_force = pins[6:2];
  wire       step       = pins[1];
  wire       slope_in   = pins[0];

  wire [4:0] code, lad;
  wire       slope, done, heat_on, heat_alive, det_en, trk_top, trk_bot, az, cmp;
  wire       sel_vref, sel_hold, sel_ptat;
  reg        clk_core = 1'b0;    // clk, after any skipped cycles have been run

  trim_ctrl dut (
    .clk(clk_core), .por_n(por_n), .en(en), .trim_start(trim_start), .wait_sel(wait_sel),
    .tm(tm), .code_force(code_force), .step(step), .slope_in(slope_in),
    .code(code), .slope(slope), .done(done), .lad(lad),
    .heat_on(heat_on), .heat_alive(heat_alive), .det_en(det_en),
    .trk_top(trk_top), .trk_bot(trk_bot), .az(az), .cmp(cmp),
    .sel_vref(sel_vref), .sel_hold(sel_hold), .sel_ptat(sel_ptat)
  );

  assign outs = {code, slope, done, lad, heat_on, heat_alive, det_en, trk_top, trk_bot,
                 az, cmp, sel_vref, sel_hold, sel_ptat, dut.phase};

  // STATE FILE
  task load_register(input [8*24:1] name, input integer value);
    begin
      case (name)
        "phase":        dut.phase = value;
        "count":        dut.count = value;
        "wait_latched": dut.wait_latched = value;
        "test_step":    dut.test_step = value;
        "search_code":  dut.search_code = value;
        "vote":         dut.vote = value;
        "lead":         dut.lead = value;
        "tally":        dut.tally = value;
        "force_code":   dut.force_code = value;
        "code":         dut.code = value;
        "slope":        dut.slope = value;
        "done":         dut.done = value;
        "heat_alive":   dut.heat_alive = value;
        "en_meta":      dut.en_meta = value;
        "en_sync":      dut.en_sync = value;
        "start_meta":   dut.start_meta = value;
        "start_sync":   dut.start_sync = value;
        "start_last":   dut.start_last = value;
        "tm_meta":      dut.tm_meta = value;
        "tm_sync":      dut.tm_sync = value;
        "step_meta":    dut.step_meta = value;
        "step_sync":    dut.step_sync = value;
        "step_last":    dut.step_last = value;
        "slope_meta":   dut.slope_meta = value;
        "slope_sync":   dut.slope_sync = value;
        default: $display("trim_ctrl_cosim: unknown register %0s in ctrl_state.in", name);
      endcase
    end
  endtask

  // The outputs are registered, so they are rebuilt from the loaded state
  // here, with the same functions that the controller uses between edges.
  task rebuild_outputs;
    reg [8:0] controls;
    begin
      controls = dut.phase_controls(dut.phase, dut.count, dut.test_step, dut.tm_sync,
                                    dut.start_sync);
      dut.heat_on = controls[8];
      dut.det_en = controls[7];
      dut.trk_top = controls[6];
      dut.trk_bot = controls[5];
      dut.az = controls[4];
      dut.cmp = controls[3];
      dut.sel_vref = controls[2];
      dut.sel_hold = controls[1];
      dut.sel_ptat = controls[0];
      dut.lad = dut.ladder_code(dut.phase, dut.test_step, dut.tm_sync, dut.search_code,
                                dut.force_code, dut.code);
    end
  endtask

  integer in_file, out_file, fields, value;
  reg [8*24:1] name;

  // Every register starts at its reset value, because d_cosim holds no
  // por_n edge at time 0 and a resumed run keeps por_n high throughout.
  task reset_registers;
    begin
      dut.phase = 4'd0;
      dut.count = 20'd0;
      dut.wait_latched = 2'd0;
      dut.test_step = 1'b0;
      dut.search_code = 5'd0;
      dut.vote = 2'd0;
      dut.lead = 5'sd0;
      dut.tally = 4'd0;
      dut.force_code = 5'd16;
      dut.code = 5'd16;
      dut.slope = 1'b0;
      dut.done = 1'b0;
      dut.heat_alive = 1'b0;
      {dut.en_meta, dut.en_sync} = 2'b00;
      {dut.start_meta, dut.start_sync, dut.start_last} = 3'b000;
      {dut.tm_meta, dut.tm_sync} = 2'b00;
      {dut.step_meta, dut.step_sync, dut.step_last} = 3'b000;
      {dut.slope_meta, dut.slope_sync} = 2'b00;
    end
  endtask

  initial begin
    reset_registers;
    in_file = $fopen("ctrl_state.in", "r");
    if (in_file != 0) begin
      fields = 2;
      while (fields == 2) begin
        fields = $fscanf(in_file, " %s %d", name, value);
        if (fields == 2) load_register(name, value);
      end
      $fclose(in_file);
    end
    rebuild_outputs;
    if (in_file != 0)
      $display("trim_ctrl_cosim: state loaded, phase %0d count %0d code %0d lad %0d",
               dut.phase, dut.count, dut.code, dut.lad);
  end

  // CLOCK GAPS
  // A bench may hold the clock through a stretch in which no output changes.
  // The cycles that it skipped are run at the next rising edge, before the
  // controller sees that edge, through the controller's own next-state logic,
  // and an output that would have changed in one of them is an error. The
  // loaded state stands for the edge 1 us before the first one at 0.5 us.
  realtime last_rise = -500.0;
  integer  skipped;

  task skip_cycle;
    reg [25:0] outs_before;
    reg [4:0]  lad_next;
    reg [8:0]  controls_next;
    reg        alive_next;
    reg [3:0]  phase_next;
    reg [19:0] count_next;
    reg [1:0]  wait_next, vote_next;
    reg        test_next, slope_next, done_next;
    reg [4:0]  search_next, force_next, code_next;
    reg signed [4:0] lead_next;
    reg [3:0]  tally_next;
    begin
      outs_before = outs;
      lad_next = dut.ladder_code(dut.phase_next, dut.test_next, dut.tm_sync, dut.search_next,
                                 dut.force_next, dut.code_next);
      controls_next = dut.controls_next;
      alive_next = dut.heat_alive_next;
      {phase_next, count_next, wait_next, test_next, search_next, force_next} =
        {dut.phase_next, dut.count_next, dut.wait_next, dut.test_next, dut.search_next, dut.force_next};
      {vote_next, lead_next, tally_next, code_next, slope_next, done_next} =
        {dut.vote_next, dut.lead_next, dut.tally_next, dut.code_next, dut.slope_next, dut.done_next};

      {dut.phase, dut.count, dut.wait_latched, dut.test_step, dut.search_code, dut.force_code} =
        {phase_next, count_next, wait_next, test_next, search_next, force_next};
      {dut.vote, dut.lead, dut.tally, dut.code, dut.slope, dut.done} =
        {vote_next, lead_next, tally_next, code_next, slope_next, done_next};
      dut.lad = lad_next;
      dut.heat_alive = alive_next;
      {dut.heat_on, dut.det_en, dut.trk_top, dut.trk_bot, dut.az, dut.cmp, dut.sel_vref,
       dut.sel_hold, dut.sel_ptat} = controls_next;
      {dut.en_sync, dut.en_meta} = {dut.en_meta, en};
      {dut.start_last, dut.start_sync, dut.start_meta} = {dut.start_sync, dut.start_meta, trim_start};
      {dut.tm_sync, dut.tm_meta} = {dut.tm_meta, tm};
      {dut.step_last, dut.step_sync, dut.step_meta} = {dut.step_sync, dut.step_meta, step};
      {dut.slope_sync, dut.slope_meta} = {dut.slope_meta, slope_in};
      #0;
      if (outs !== outs_before)
        $display("ERROR: trim_ctrl_cosim: outputs changed from %b to %b in a cycle skipped before %0t",
                 outs_before, outs, $realtime);
    end
  endtask

  always @(clk) begin
    if (clk === 1'b1) begin
      skipped = $rtoi(($realtime - last_rise) / 1000.0 + 0.5) - 1;
      last_rise = $realtime;
      repeat (skipped) skip_cycle;
    end
    clk_core = clk;
  end

  // Written 1 ns after each rising edge, when the new state has settled.
  always @(posedge clk_core) begin
    #1;
    out_file = $fopen("ctrl_state.out", "w");
    $fdisplay(out_file, "phase %0d", dut.phase);
    $fdisplay(out_file, "count %0d", dut.count);
    $fdisplay(out_file, "wait_latched %0d", dut.wait_latched);
    $fdisplay(out_file, "test_step %0d", dut.test_step);
    $fdisplay(out_file, "search_code %0d", dut.search_code);
    $fdisplay(out_file, "vote %0d", dut.vote);
    $fdisplay(out_file, "lead %0d", dut.lead);
    $fdisplay(out_file, "tally %0d", dut.tally);
    $fdisplay(out_file, "force_code %0d", dut.force_code);
    $fdisplay(out_file, "code %0d", dut.code);
    $fdisplay(out_file, "slope %0d", dut.slope);
    $fdisplay(out_file, "done %0d", dut.done);
    $fdisplay(out_file, "heat_alive %0d", dut.heat_alive);
    $fdisplay(out_file, "en_meta %0d", dut.en_meta);
    $fdisplay(out_file, "en_sync %0d", dut.en_sync);
    $fdisplay(out_file, "start_meta %0d", dut.start_meta);
    $fdisplay(out_file, "start_sync %0d", dut.start_sync);
    $fdisplay(out_file, "start_last %0d", dut.start_last);
    $fdisplay(out_file, "tm_meta %0d", dut.tm_meta);
    $fdisplay(out_file, "tm_sync %0d", dut.tm_sync);
    $fdisplay(out_file, "step_meta %0d", dut.step_meta);
    $fdisplay(out_file, "step_sync %0d", dut.step_sync);
    $fdisplay(out_file, "step_last %0d", dut.step_last);
    $fdisplay(out_file, "slope_meta %0d", dut.slope_meta);
    $fdisplay(out_file, "slope_sync %0d", dut.slope_sync);
    $fclose(out_file);
  end

endmodule
