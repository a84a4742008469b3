`timescale 1ns/1ps

// Self-checking bench of escal_ctrl around the pad model
module escal_ctrl_tb;

  localparam int DONE_LIMIT = 40;
  localparam int WAIT_LIMIT = 100;
  localparam int HOLD_CYCLES = 400;
  localparam real WINDOW_LOW = 36.0;
  localparam real WINDOW_HIGH = 44.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en;
  logic       sel_pu;
  logic       done;
  logic       cmp_hi;
  logic       model_cmp_hi;
  logic       forced_cmp = 1'b0;
  logic       force_cmp = 1'b0;
  logic [4:0] pd_try;
  logic [4:0] pu_try;
  logic [4:0] pd_code;
  logic [4:0] pu_code;
  real        pad_v;

  int         failures = 0;
  int         unknown_reports = 0;
  bit         reset_seen = 0;
  int         seed = 7;

  // Undisturbed run at tt
  int         base_cycles;
  logic [4:0] base_pd;
  logic [4:0] base_pu;

  escal_ctrl ctrl (
    .clk, .rst_n, .cmp_hi, .cal_en, .sel_pu, .done,
    .pd_try, .pu_try, .pd_code, .pu_code
  );

  escal_pad_model model (
    .din(1'b0), .oe(1'b0), .ie(1'b0), .pu_code, .pd_code, .load_s(0.0), .load_v(0.0), .load_f(0.0), .pad_v,
    .dout(), .clk, .cal_en, .sel_pu, .pd_try, .pu_try, .pd_copy(ctrl.pd_copy), .cmp_hi(model_cmp_hi)
  );

  assign cmp_hi = force_cmp ? forced_cmp : model_cmp_hi;

  always #5 clk = !clk;

  task automatic fail(input string what);
    failures++;
    $display("failed: %s", what);
  endtask

  // Known outputs from the first reset on
  // Each output is tested on its own because Icarus mis-reads $isunknown on a concatenation.
  function automatic bit outputs_known();
    return !$isunknown(cal_en) && !$isunknown(sel_pu) && !$isunknown(done)
        && !$isunknown(pd_try) && !$isunknown(pu_try)
        && !$isunknown(pd_code) && !$isunknown(pu_code);
  endfunction

  always @(posedge clk or negedge clk)
    if (reset_seen && !outputs_known()) begin
      failures++;
      if (unknown_reports < 5)
        $display("failed: unknown output at %0t (cal_en %b sel_pu %b done %b pd_try %b pu_try %b pd_code %b pu_code %b)",
                 $time, cal_en, sel_pu, done, pd_try, pu_try, pd_code, pu_code);
      unknown_reports++;
    end

  // Reference codes from the model's equations
  // A PD bit stays while the comparator would read ZQ high, a PU bit while it
  // would read MID low, so each search ends on the largest code that passes.
  function automatic logic [4:0] reference_pd();
    logic [4:0] best = 5'd0;
    for (int code = 1; code < 32; code++)
      if (model.zq_v(code[4:0]) > model.vdd / 2.0 + model.vos_pd_v)
        best = code[4:0];
    return best;
  endfunction

  function automatic logic [4:0] reference_pu(input logic [4:0] copy);
    logic [4:0] best = 5'd0;
    for (int code = 1; code < 32; code++)
      if (!(model.mid_v(code[4:0], copy) > model.vdd / 2.0 + model.vos_pu_v))
        best = code[4:0];
    return best;
  endfunction

  // Parameter files
  task automatic load_corner(input string corner, output bit ok);
    string path;
    int    fd;
    path = {"model/params/", corner, ".txt"};
    fd = $fopen(path, "r");
    ok = fd != 0;
    if (!ok) begin
      fail($sformatf("corner %s: no parameter file %s", corner, path));
    end else begin
      $fclose(fd);
      model.load(path);
    end
  endtask

  // Reset
  task automatic check_reset_values(input string where);
    if (cal_en !== 1'b0 || sel_pu !== 1'b0 || done !== 1'b0 || pd_try !== 5'd0 || pu_try !== 5'd0
        || pd_code !== 5'd0 || pu_code !== 5'd0)
      fail($sformatf("%s: outputs not at reset values while rst_n is low at %0t", where, $time));
  endtask

  task automatic hold_reset(input string where);
    rst_n = 1'b0;
    reset_seen = 1;
    #1 check_reset_values(where);
    repeat (2) begin
      @(posedge clk) #1 check_reset_values(where);
    end
    @(negedge clk) #1 rst_n = 1'b1;
  endtask

  task automatic restart(input string where);
    @(negedge clk) #2;
    hold_reset(where);
  endtask

  // Rising edges from the rst_n rise up to the one that raises done
  task automatic run_to_done(input string where, output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
      @(posedge clk) #1;
      cycles++;
    end
    if (done !== 1'b1)
      fail($sformatf("%s: no done within %0d cycles", where, WAIT_LIMIT));
    else if (cycles > DONE_LIMIT)
      fail($sformatf("%s: done after %0d cycles, limit %0d", where, cycles, DONE_LIMIT));
  endtask

  task automatic calibrate(input string where, output int cycles);
    restart(where);
    run_to_done(where, cycles);
  endtask

  task automatic check_codes(input string where);
    logic [4:0] expect_pd;
    logic [4:0] expect_pu;
    expect_pd = reference_pd();
    expect_pu = reference_pu(pd_code);
    if (pd_code !== expect_pd)
      fail($sformatf("%s: pd_code %0d, reference %0d", where, pd_code, expect_pd));
    if (pu_code !== expect_pu)
      fail($sformatf("%s: pu_code %0d, reference %0d at pd_code %0d", where, pu_code, expect_pu, pd_code));
  endtask

  // Corners
  task automatic corner_run(input string corner);
    bit  ok;
    int  cycles;
    real zpu;
    real zpd;
    load_corner(corner, ok);
    if (ok) begin
      calibrate({"corner ", corner}, cycles);
      check_codes({"corner ", corner});
      zpu = model.zpu_ohm(pu_code);
      zpd = model.zpd_ohm(pd_code);
      if (zpu < WINDOW_LOW || zpu > WINDOW_HIGH)
        fail($sformatf("corner %s: zpu %.2f ohm outside %.0f to %.0f", corner, zpu, WINDOW_LOW, WINDOW_HIGH));
      if (zpd < WINDOW_LOW || zpd > WINDOW_HIGH)
        fail($sformatf("corner %s: zpd %.2f ohm outside %.0f to %.0f", corner, zpd, WINDOW_LOW, WINDOW_HIGH));
      $display("corner %s: pd_code %0d pu_code %0d, zpd %.2f ohm zpu %.2f ohm, done in %0d cycles",
               corner, pd_code, pu_code, zpd, zpu, cycles);
    end
  endtask

  // RZQ sweep
  task automatic rzq_sweep();
    bit    ok;
    int    cycles;
    string where;
    load_corner("tt", ok);
    if (ok) begin
      for (int ohm = 200; ohm <= 280; ohm += 5) begin
        model.set_rzq(ohm);
        where = $sformatf("rzq %0d ohm", ohm);
        calibrate(where, cycles);
        check_codes(where);
      end
      load_corner("tt", ok);
    end
  endtask

  // Codes held after done
  task automatic hold_after_done();
    int         cycles;
    logic [4:0] held_pd;
    logic [4:0] held_pu;
    int         slips = 0;
    calibrate("hold", cycles);
    held_pd = pd_code;
    held_pu = pu_code;
    force_cmp = 1'b1;
    for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      // toggling first, then random
      @(posedge clk) #2 forced_cmp = cycle < HOLD_CYCLES / 2 ? !forced_cmp : $random(seed);
      if (pd_code !== held_pd || pu_code !== held_pu || done !== 1'b1 || cal_en !== 1'b0) slips++;
      @(negedge clk) #2 forced_cmp = cycle < HOLD_CYCLES / 2 ? !forced_cmp : $random(seed);
      if (pd_code !== held_pd || pu_code !== held_pu || done !== 1'b1 || cal_en !== 1'b0) slips++;
    end
    force_cmp = 1'b0;
    if (slips != 0)
      fail($sformatf("hold: pd_code, pu_code, done or cal_en moved at %0d of %0d samples after done",
                     slips, 2 * HOLD_CYCLES));
  endtask

  // Reset within a phase
  // The edge counts place the reset in the named phase of the 28-cycle run,
  // and the outputs confirm it before rst_n falls. Icarus mis-compiles a case
  // on a string, so the phase is matched with if.
  function automatic bit in_phase(input string phase);
    if (phase == "power-up wait")
      return cal_en && !sel_pu && !done && pd_try == 5'd0;
    if (phase == "PD search")
      return cal_en && !sel_pu && !done && pd_try != 5'd0;
    if (phase == "switch-over")
      return cal_en && sel_pu && !done && pd_try == 5'd0 && pu_try == 5'd0;
    if (phase == "PU search")
      return cal_en && sel_pu && !done && pu_try != 5'd0;
    return 0;
  endfunction

  task automatic reset_during(input string phase, input int edges);
    int    cycles;
    string where;
    where = {"reset in ", phase};
    restart(where);
    repeat (edges) @(posedge clk);
    #3;
    if (!in_phase(phase))
      fail($sformatf("%s: controller not in that phase %0d edges after release", where, edges));
    hold_reset(where);
    run_to_done(where, cycles);
    if (pd_code !== base_pd || pu_code !== base_pu || cycles != base_cycles)
      fail($sformatf("%s: pd_code %0d pu_code %0d in %0d cycles, undisturbed %0d %0d in %0d",
                     where, pd_code, pu_code, cycles, base_pd, base_pu, base_cycles));
  endtask

  // Stuck comparator
  task automatic stuck(input logic level, input logic [4:0] expect_pd, input logic [4:0] expect_pu);
    int    cycles;
    string where;
    where = level ? "comparator stuck high" : "comparator stuck low";
    force_cmp = 1'b1;
    forced_cmp = level;
    calibrate(where, cycles);
    if (pd_code !== expect_pd || pu_code !== expect_pu)
      fail($sformatf("%s: pd_code %0d pu_code %0d, expected %0d %0d", where, pd_code, pu_code, expect_pd, expect_pu));
    force_cmp = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // first reset with no clock edge yet
    #1 hold_reset("first reset");

    // corners
    corner_run("slow");
    corner_run("fast");
    corner_run("slow_hot");
    corner_run("fast_cold");
    corner_run("tt");

    // undisturbed run at tt for the reset comparisons
    calibrate("undisturbed", base_cycles);
    base_pd = pd_code;
    base_pu = pu_code;

    rzq_sweep();
    hold_after_done();

    reset_during("power-up wait", 3);
    reset_during("PD search", 10);
    reset_during("switch-over", 16);
    reset_during("PU search", 22);

    // Stuck high keeps every PD bit and drops every PU bit, stuck low the reverse
    stuck(1'b1, 5'd31, 5'd0);
    stuck(1'b0, 5'd0, 5'd31);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
