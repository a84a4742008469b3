`timescale 1ns/1ps

// Reset test of escal_ctrl: every output must be known from reset on
module escal_ctrl_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp_hi = 1'bx;
  logic       cal_req = 1'bx;
  logic       oe = 1'bx;
  logic       cal_en, sel_pu, done;
  logic [4:0] pd_try, pu_try, pd_copy, pd_code, pu_code;
  integer     unknown = 0;
  integer     cycle;
  integer     seed = 11;

  escal_ctrl dut (.*);

  always #5 clk = !clk;

  // Icarus mis-reads $isunknown on a concatenation, so each output is reduced on its own
  function automatic integer unknown_count();
    unknown_count = ((^cal_en) === 1'bx) + ((^sel_pu) === 1'bx) + ((^done) === 1'bx)
                  + ((^pd_try) === 1'bx) + ((^pu_try) === 1'bx) + ((^pd_copy) === 1'bx)
                  + ((^pd_code) === 1'bx) + ((^pu_code) === 1'bx);
  endfunction

  task automatic check(input string when);
    integer found;
    found = unknown_count();
    if (found != 0)
      $display("unknown outputs %0d %s at %0t", found, when, $time);
    unknown = unknown + found;
  endtask

  task automatic random_inputs();
    cmp_hi = $random(seed) & 1;
    oe = $random(seed) & 1;
  endtask

  initial begin
    // reset with no clock edge yet, every input but the clock unknown
    #1 rst_n = 1'b0;
    #1 check("in reset before any clock");
    #20 check("in reset");

    // run with a random comparator and oe, then reset in the middle of a search
    cal_req = 1'b0;
    oe = 1'b0;
    rst_n = 1'b1;
    for (cycle = 0; cycle < 50; cycle++) begin
      @(negedge clk) random_inputs();
      if (cycle == 12) rst_n = 1'b0;
      if (cycle == 14) rst_n = 1'b1;
      check("running");
    end
    @(negedge clk) check("after done");
    if (done !== 1'b1)
      $fatal(1, "done not asserted 36 cycles after the second reset");

    // request a recalibration, then reset in the middle of it
    cal_req = 1'b1;
    for (cycle = 0; cycle < 60; cycle++) begin
      @(negedge clk) random_inputs();
      if (cycle == 4) cal_req = 1'b0;
      if (cycle == 16) begin
        if (cal_en !== 1'b1 || done !== 1'b1)
          $fatal(1, "no recalibration running 16 cycles after the request");
        rst_n = 1'b0;
      end
      if (cycle == 18) rst_n = 1'b1;
      check("recalibrating");
    end
    @(negedge clk) check("after done");
    if (done !== 1'b1)
      $fatal(1, "done not asserted 42 cycles after the third reset");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
