// Self-checking bench of the trim engine, one trim for each case of an oscillator table (+table=FILE) and
// the part's frequency (+target_hz=HZ)
`timescale 1ns / 1ps

module redramp_trim_tb;

  parameter int WINDOW_BITS = 14;
  parameter int SETTLE_BITS = 10;

  localparam real CLK_HZ = 50.0e6;
  localparam int MAX_CASES = 64;
  localparam int TRIM_CYCLES = 3 * ((1 << WINDOW_BITS) + (1 << SETTLE_BITS)) + 300;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [11:0] target;
  logic        osc_clk;
  logic [2:0]  trim;
  logic        busy;
  logic        done;
  logic        fail;

  int    failures = 0;
  real   target_hz;
  real   window_s;
  real   count_hz;
  string table_path;
  string case_name [0:MAX_CASES-1];
  real   case_hz [0:8*MAX_CASES-1];
  bit    case_has [0:8*MAX_CASES-1];
  int    case_count = 0;
  real   trial_hz [0:7];

  always #10 clk = !clk;

  oscillator osc (.trim(trim), .clk(osc_clk));

  redramp_trim #(.WINDOW_BITS(WINDOW_BITS), .SETTLE_BITS(SETTLE_BITS)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .target(target),
    .trim(trim), .busy(busy), .done(done), .fail(fail)
  );

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Table
  task automatic read_table();
    int    fd;
    int    code;
    int    index;
    real   hz;
    string line;
    string word;
    string name;
    bit    first = 1'b1;

    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "no table: give +table=FILE");
    fd = $fopen(table_path, "r");
    if (fd == 0)
      $fatal(1, "cannot open the table %s", table_path);

    while ($fgets(line, fd)) begin
      if (first)
        $write("table %s: %s", table_path, line);
      first = 1'b0;

      if ($sscanf(line, "%s", word) < 1 || word[0] == "#")
        continue;
      if ($sscanf(line, "%s %d %f", name, code, hz) != 3 || code < 0 || code > 7 || hz <= 0.0)
        $fatal(1, "unreadable table line: %s", line);

      index = case_count;
      for (int c = 0; c < case_count; c++)
        if (case_name[c] == name)
          index = c;
      if (index == case_count) begin
        if (case_count == MAX_CASES)
          $fatal(1, "more than %0d cases in the table", MAX_CASES);
        case_name[index] = name;
        case_count++;
      end
      case_hz[8 * index + code] = hz;
      case_has[8 * index + code] = 1'b1;
    end
    $fclose(fd);

    if (case_count == 0)
      $fatal(1, "no cases in the table %s", table_path);
    for (int c = 0; c < case_count; c++)
      for (int k = 0; k < 8; k++)
        if (!case_has[8 * c + k])
          $fatal(1, "case %s has no frequency for code %0d", case_name[c], k);
  endtask

  // One trim
  // A second start pulse half way through the second window must be ignored; a restart there would
  // run past three windows.
  task automatic run_trim(output bit finished);
    int cycles;
    bit flagged = 1'b0;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (!busy || done || fail) begin
      $display("  busy %b, done %b, fail %b in the cycle after start", busy, done, fail);
      failures++;
    end

    finished = 1'b0;
    for (cycles = 1; cycles < TRIM_CYCLES; cycles++) begin
      @(negedge clk);
      if (cycles == 3 * ((1 << SETTLE_BITS) + (1 << WINDOW_BITS)) / 2)
        start = 1'b1;
      else
        start = 1'b0;
      if (!busy) begin
        finished = 1'b1;
        break;
      end
      if ((done || fail) && !flagged) begin
        $display("  done or fail high while busy, cycle %0d", cycles);
        failures++;
        flagged = 1'b1;
      end
    end
    start = 1'b0;

    if (!finished) begin
      $display("  still busy after %0d cycles", TRIM_CYCLES);
      failures++;
    end
  endtask

  // Trim and judge one case
  // Counting windows quantise: a count is one edge short or over depending on phase. We therefore
  // accept a pick whose frequency error is within one count (CLK_HZ / 2^WINDOW_BITS, 3.05 kHz) of the
  // nearest code's, and take either flag where the pick's count lies within one count of the 3% bound.
  task automatic judge_case(input string name, input bit must_fail);
    bit         finished;
    int         nearest = 0;
    int         picked;
    real        picked_count;
    real        excess;
    string      flag;
    string      verdict = "pass";
    logic [2:0] held_trim;
    logic       held_done;
    logic       held_fail;

    for (int k = 0; k < 8; k++)
      osc.set_frequency(k, trial_hz[k]);
    for (int k = 1; k < 8; k++)
      if (magnitude(trial_hz[k] - target_hz) < magnitude(trial_hz[nearest] - target_hz))
        nearest = k;

    run_trim(finished);
    picked = trim;
    flag = done ? (fail ? "done+fail" : "done") : (fail ? "fail" : "none");

    if (finished) begin
      if (magnitude(trial_hz[picked] - target_hz) > magnitude(trial_hz[nearest] - target_hz) + count_hz)
        verdict = "FAIL, not the nearest code";

      picked_count = trial_hz[picked] * window_s;
      excess = 100.0 * magnitude(picked_count - target) - 3.0 * target;
      if (done == fail)
        verdict = "FAIL, done and fail equal";
      else if (excess < -100.0 && !done)
        verdict = "FAIL, fail on a code within 3%";
      else if (excess > 100.0 && !fail)
        verdict = "FAIL, done on a code outside 3%";
      else if (must_fail && !(fail && !done))
        verdict = "FAIL, a far case must end in fail";

      // result held after the trim
      held_trim = trim;
      held_done = done;
      held_fail = fail;
      repeat (64) @(negedge clk);
      if (trim !== held_trim || busy !== 1'b0 || done !== held_done || fail !== held_fail)
        verdict = "FAIL, result not held";
    end else begin
      verdict = "FAIL, no end";
    end

    if (verdict != "pass")
      failures++;
    $display("%-10s picked %0d %-4s nearest %0d (%+.2f%%), picked %+.2f%%  %s", name, picked, flag, nearest,
             100.0 * (trial_hz[nearest] / target_hz - 1.0), 100.0 * (trial_hz[picked] / target_hz - 1.0), verdict);
  endtask

  initial begin
    int  typ;
    real slowest;
    real fastest;

    typ = -1;
    if (!$value$plusargs("target_hz=%f", target_hz) || target_hz <= 0.0)
      $fatal(1, "no target: give +target_hz=HZ");
    window_s = (1 << WINDOW_BITS) / CLK_HZ;
    count_hz = 1.0 / window_s;
    if (target_hz * window_s + 0.5 >= 4096.0)
      $fatal(1, "a target of %0.0f Hz does not fit the 12-bit count", target_hz);
    target = $rtoi(target_hz * window_s + 0.5);
    read_table();
    $display("window 2^%0d cycles, settling 2^%0d, target %0d edges", WINDOW_BITS, SETTLE_BITS, target);

    // reset values
    #5 rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    if (trim !== 3'd4 || busy !== 1'b0 || done !== 1'b0 || fail !== 1'b0) begin
      $display("after reset trim %b busy %b done %b fail %b, expected 100 0 0 0", trim, busy, done, fail);
      failures++;
    end

    // table cases
    for (int c = 0; c < case_count; c++) begin
      for (int k = 0; k < 8; k++)
        trial_hz[k] = case_hz[8 * c + k];
      if (case_name[c] == "typ")
        typ = c;
      judge_case(case_name[c], 1'b0);
    end

    // far cases, typ scaled until no code is within 10% of the target
    if (typ < 0)
      $fatal(1, "the table has no case typ, which the far cases are scaled from");
    slowest = case_hz[8 * typ];
    fastest = case_hz[8 * typ];
    for (int k = 1; k < 8; k++) begin
      if (case_hz[8 * typ + k] < slowest)
        slowest = case_hz[8 * typ + k];
      if (case_hz[8 * typ + k] > fastest)
        fastest = case_hz[8 * typ + k];
    end
    for (int k = 0; k < 8; k++)
      trial_hz[k] = case_hz[8 * typ + k] * 0.90 * target_hz / fastest;
    judge_case("far_low", 1'b1);
    for (int k = 0; k < 8; k++)
      trial_hz[k] = case_hz[8 * typ + k] * 1.10 * target_hz / slowest;
    judge_case("far_high", 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
