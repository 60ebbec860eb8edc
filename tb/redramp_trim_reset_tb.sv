// Reset test of the trim engine: no output bit may be X or Z at a clk edge once reset is asserted
`timescale 1ns / 1ps

module redramp_trim_reset_tb;

  localparam int TRIM_CYCLES = 3 * ((1 << 14) + (1 << 10)) + 300;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [11:0] target = 12'd655;
  logic        osc_clk;
  logic [2:0]  trim;
  logic        busy;
  logic        done;
  logic        fail;

  bit checking = 1'b0;
  int unknowns = 0;
  int cycles;

  always #10 clk = !clk;

  oscillator osc (.trim(trim), .clk(osc_clk));

  redramp_trim dut (
    .clk(clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .target(target),
    .trim(trim), .busy(busy), .done(done), .fail(fail)
  );

  always @(posedge clk or negedge clk)
    if (checking && $isunknown({trim, busy, done, fail})) begin
      unknowns++;
      if (unknowns <= 10)
        $display("%t trim %b busy %b done %b fail %b", $time, trim, busy, done, fail);
    end

  initial begin
    // reset asserted between clock edges, start toggling while it is held
    #5 rst_n = 1'b0;
    checking = 1'b1;
    repeat (20) @(negedge clk)
      start = !start;
    start = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    repeat (50) @(negedge clk);

    // into a trim, then reset in the middle of its first window
    start = 1'b0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3000) @(negedge clk);
    #3 rst_n = 1'b0;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    repeat (100) @(negedge clk);

    // one whole trim after the second reset
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (cycles = 0; cycles < TRIM_CYCLES && busy !== 1'b0; cycles++)
      @(negedge clk);
    if (busy !== 1'b0)
      $display("still busy after %0d cycles", TRIM_CYCLES);
    repeat (100) @(negedge clk);

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
