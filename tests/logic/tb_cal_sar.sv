// Sequence test of the calibration logic against a comparator that knows the target code.
`timescale 1ns / 1ps

module tb_cal_sar;

  localparam real PERIOD = 125.0;
  localparam int LIMIT_CLOCKS = 384;    // 48 us at 8 MHz

  logic        clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
  logic [5:0]  code;
  logic [13:0] tone;
  logic        half, tone_en, cmp_en, precharge, done;
  int          failures = 0;
  int          unknown = 0;

  cal_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR STAND-IN
  // mode 0: f0 above 1 MHz for codes above target; 1: stuck low; 2: stuck high;
  // 3: as 0, but the first of each bit's three decisions is wrong
  int target = 19;
  int mode = 0;
  int strobes = 0;

  always @(negedge clk)
    if (cmp_en) begin
      cmp <= (mode == 2) || ((mode == 0 || mode == 3) && code > target) ^ (mode == 3 && strobes % 3 == 0);
      strobes++;
    end

  task automatic require(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s (code %0d at %0t)", what, code, $time);
    end
  endtask

  task automatic check_known(input string where);
    if ((^{code, half, tone, tone_en, cmp_en, precharge, done}) === 1'bx) begin
      unknown++;
      $display("UNKNOWN outputs %s at %0t: %b %b %b %b %b %b %b", where, $time, code, half, tone, tone_en, cmp_en, precharge, done);
    end
  endtask

  // One search from release: quiet wait first, then six bits, done in time.
  task automatic search(input int want);
    int clocks = 0;
    int quiet = 0;
    rst_n = 1'b1;
    while (!done && clocks < LIMIT_CLOCKS + 8) begin
      @(posedge clk);
      #1;
      clocks++;
      check_known("during the search");
      if (precharge) begin
        quiet++;
        require(tone == 0 && !tone_en && !cmp_en, "tone and strobe off while precharge");
        require(code == 6'd19, "nominal code while precharge");
      end
    end
    require(done, "done rises");
    require(clocks <= LIMIT_CLOCKS, $sformatf("done within 48 us (%0d clocks)", clocks));
    require(quiet >= 64, $sformatf("precharge held eight tone periods after release (%0d clocks)", quiet));
    require(code == want, $sformatf("held code %0d, expected %0d", code, want));
    require(half && !tone_en && tone == 0 && !cmp_en && !precharge, "hold state");
  endtask

  task automatic reset_for(input int clocks);
    rst_n = 1'b0;
    repeat (clocks) @(posedge clk);
    #1;
    check_known("in reset");
    require(code == 6'd19 && !half && tone == 0 && !tone_en && !cmp_en && precharge && !done, "reset state");
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 check_known("as reset is asserted, before any clock");

    for (int t = 0; t < 64; t += 7) begin
      target = t;
      reset_for(3);
      search(t);
    end
    target = 63;
    reset_for(3);
    search(63);

    // stuck comparators still end the search in time
    mode = 1;
    reset_for(3);
    search(63);
    mode = 2;
    reset_for(3);
    search(0);

    // one wrong decision in three is outvoted
    mode = 3;
    for (int t = 5; t < 64; t += 13) begin
      target = t;
      strobes = 0;
      reset_for(3);
      search(t);
    end

    // a one-clock reset during the search restarts it with a fresh quiet wait
    mode = 0;
    target = 40;
    reset_for(3);
    rst_n = 1'b1;
    repeat (150) @(posedge clk);
    reset_for(1);
    search(40);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
