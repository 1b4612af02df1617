// Self-checking testbench of the calibration logic against the model's f0 tables.
`timescale 1ns / 1ps

module tb_cal_sar;

  localparam real PERIOD = 125.0;
  localparam int LIMIT_CLOCKS = 384;    // 48 us at 8 MHz
  localparam int HOLD_CLOCKS = 32;
  localparam int RESET_CLOCKS = 4;

  // MODES OF THE COMPARATOR STAND-IN
  localparam int MODEL = 0;
  localparam int STUCK_LOW = 1;
  localparam int STUCK_HIGH = 2;
  localparam int WRONG_VOTE = 3;        // option: which vote of each bit is inverted
  localparam int RESET_DURING = 4;      // option: clocks after release to the second reset

  logic        clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
  logic [5:0]  code;
  logic [13:0] tone;
  logic        half, tone_en, cmp_en, precharge, done;

  cal_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CASE UNDER TEST
  string           name;
  int              mode, option;
  longint unsigned target_hz;
  longint unsigned f0_table [0:127];    // index {half, code}
  int              strobes;
  int              failures = 0;
  int              unknown = 0;
  int              case_failures;

  function automatic longint unsigned f0_at(input logic h, input logic [5:0] c);
    return f0_table[{h, c}];
  endfunction

  // COMPARATOR STAND-IN
  // The StrongARM strobes on the falling edge and its latch holds between strobes.
  always @(negedge clk) begin
    if (mode == STUCK_LOW)
      cmp <= 1'b0;
    else if (mode == STUCK_HIGH)
      cmp <= 1'b1;
    else if (cmp_en) begin
      cmp <= (f0_at(half, code) > target_hz) ^ (mode == WRONG_VOTE && strobes % 3 == option);
      strobes++;
    end
  end

  // UNKNOWN OUTPUTS
  always @(negedge clk)
    if ((^{code, half, tone, tone_en, cmp_en, precharge, done}) === 1'bx) begin
      unknown++;
      if (unknown <= 10)
        $display("unknown output at %0t ns (rst_n %b): code %b half %b tone %b tone_en %b cmp_en %b precharge %b done %b",
                 $time, rst_n, code, half, tone, tone_en, cmp_en, precharge, done);
    end

  task automatic require(input bit condition, input string what);
    if (!condition) begin
      case_failures++;
      $display("  miss in %s: %s (code %0d at %0t ns)", name, what, code, $time);
    end
  endtask

  // RESET
  // Reset is changed on the falling edge, away from the rising edge that the logic uses.
  task automatic hold_reset(input int clocks);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (clocks) @(negedge clk);
    require(code == 6'd19 && !half && tone == '0 && !tone_en && !cmp_en && precharge && !done,
            "reset state");
  endtask

  // One search from release, with done counted in clocks from the release.
  task automatic search(output int clocks, output bit finished);
    int quiet = 0;
    clocks = 0;
    finished = 1'b0;
    rst_n = 1'b1;
    while (clocks < LIMIT_CLOCKS + 16) begin
      @(negedge clk);
      clocks++;
      if (done) begin
        finished = 1'b1;
        break;
      end
      if (precharge) begin
        quiet++;
        require(tone == '0 && !tone_en && !cmp_en, "tone and strobe off in the quiet wait");
        require(code == 6'd19, "nominal code in the quiet wait");
      end
      require(!half, "half unit off during the search");
    end
    require(finished, "done rises");
    require(clocks <= LIMIT_CLOCKS, $sformatf("done within 48 us of release (%0d clocks)", clocks));
    require(quiet >= 64, $sformatf("quiet wait of eight tone periods (%0d clocks)", quiet));
  endtask

  // EXPECTED RESULT
  // The last code whose f0 is not above the target, or 0 when every code is above it.
  function automatic int expected_code();
    int best = 0;
    for (int c = 0; c < 64; c++)
      if (f0_at(1'b0, 6'(c)) <= target_hz) best = c;
    return best;
  endfunction

  function automatic real percent(input longint unsigned f0);
    return 100.0 * (real'(f0) - real'(target_hz)) / real'(target_hz);
  endfunction

  task automatic run_case();
    int  clocks, want;
    bit  finished, in_span;
    real error_half, error_plain, limit_half, limit_plain, step_hz, split_low, split_high;
    logic [5:0] held;

    case_failures = 0;
    strobes = 0;
    cmp = 1'b0;
    hold_reset(RESET_CLOCKS);

    if (mode == RESET_DURING) begin
      rst_n = 1'b1;
      repeat (option) @(negedge clk);
      hold_reset(2);
      strobes = 0;
    end

    search(clocks, finished);

    case (mode)
      STUCK_LOW:  want = 63;
      STUCK_HIGH: want = 0;
      default:    want = expected_code();
    endcase
    held = code;
    require(code == 6'(want), $sformatf("held code %0d, expected %0d", code, want));
    require(half, "half unit on at done");

    // error with and without the half unit
    // With the half unit the limit is the larger part of the step that the half unit splits,
    // which is half a step when the half unit is exactly half of the step.
    in_span = (mode != STUCK_LOW && mode != STUCK_HIGH) && want < 63 && f0_at(1'b0, 6'(want)) <= target_hz;
    error_half = percent(f0_at(1'b1, held));
    error_plain = percent(f0_at(1'b0, held));
    limit_half = 0.0;
    limit_plain = 0.0;
    if (in_span) begin
      step_hz = real'(f0_at(1'b0, 6'(want + 1))) - real'(f0_at(1'b0, 6'(want)));
      split_low = real'(f0_at(1'b1, 6'(want))) - real'(f0_at(1'b0, 6'(want)));
      split_high = step_hz - split_low;
      limit_half = 100.0 * (split_low > split_high ? split_low : split_high) / real'(target_hz);
      limit_plain = 100.0 * step_hz / real'(target_hz);
      require(error_half <= limit_half && -error_half <= limit_half,
              $sformatf("error with the half unit %.3f %% against the larger part of the split step %.3f %%", error_half, limit_half));
      require(error_plain <= 0.0 && -error_plain < limit_plain,
              $sformatf("error without the half unit %.3f %% against a step %.3f %%", error_plain, limit_plain));
    end

    // hold state
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      require(done && half && code == held && tone == '0 && !tone_en && !cmp_en && !precharge, "hold state");
    end

    if (in_span)
      $display("case %s: code %0d expected %0d, done after %0d clocks, error %+.3f %% (limit %.3f %%), without half unit %+.3f %% (limit %.3f %%), %0d misses",
               name, held, want, clocks, error_half, limit_half, error_plain, limit_plain, case_failures);
    else
      $display("case %s: code %0d expected %0d, done after %0d clocks, f0 out of the tuning span, %0d misses",
               name, held, want, clocks, case_failures);
    failures += case_failures;
  endtask

  // CASE FILE
  initial begin
    string path;
    int    fd, count, read;
    count = 0;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("no case file given (+cases=PATH)");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("cannot open %s", path);
      $fatal(1);
    end

    while (!$feof(fd)) begin
      read = $fscanf(fd, " case %s %d %d %d", name, mode, option, target_hz);
      if (read <= 0) break;
      if (read != 4) begin
        $display("garbled case header in %s after %0d cases", path, count);
        $fatal(1);
      end
      for (int i = 0; i < 128; i++)
        if ($fscanf(fd, " %d", f0_table[i]) != 1) begin
          $display("short f0 table for case %s", name);
          $fatal(1);
        end
      run_case();
      count++;
    end
    $fclose(fd);
    if (count == 0) begin
      $display("no cases in %s", path);
      $fatal(1);
    end

    $display("%0d cases run", count);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
