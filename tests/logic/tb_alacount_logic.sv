// Self-checking bench of rtl/alacount_logic.sv: reset sequence, settling, windows, count,
// valid, pass, ovr and the test-mode restart. q is driven on the rising edge, as the
// comparator's latch does; the logic samples it on the falling edge.
// Prints "logic: N passed, M failed" and one line for each failed check.
`timescale 1ns / 1ps
module tb_alacount_logic;
  logic clk = 1'b0, rst_n = 1'b0, tm_req = 1'b0, q = 1'b0;
  logic rst, tm, valid, pass, ovr;
  logic [8:0] count;
  int passed = 0, failed = 0;
  int period_ones;     // q = 1 on this many of every 8 clocks (0..8)
  int clocks = 0;

  alacount_logic dut (.*);

  always #50 clk = ~clk;

  always @(posedge clk) begin
    clocks <= clocks + 1;
    q <= (clocks % 8) < period_ones;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s (count=%0d valid=%b pass=%b ovr=%b rst=%b tm=%b)",
               $time, what, count, valid, pass, ovr, rst, tm);
    end
  endtask

  // no output may be unknown once rst_n has been low for a clock
  always @(negedge clk) if (!rst_n && $time > 150) begin
    #1 check((^{rst, tm, count, valid, pass, ovr}) !== 1'bx, $sformatf("an output is unknown in reset: %b", {rst, tm, count, valid, pass, ovr}));
  end

  // waits for the next rise of valid; waited counts the falling edges from the call
  task automatic wait_valid(output int waited);
    waited = 0;
    while (valid && waited < 400) begin @(negedge clk); #1; waited++; end
    while (!valid && waited < 400) begin @(negedge clk); #1; waited++; end
  endtask

  int n, t_rst_fall;
  initial begin
    period_ones = 1;               // 32 ones a window
    repeat (3) @(negedge clk);
    #10 rst_n = 1'b1;
    // rst stays high for 4 falling edges after rst_n rises
    n = 0;
    while (rst) begin @(negedge clk); #1; n++; end
    check(n == 4, $sformatf("rst fell %0d falling edges after rst_n, not 4", n));
    // first window: 16 settling bits then 256 bits, valid on the last
    wait_valid(n);
    check(n == 16 + 256, $sformatf("first valid after %0d clocks, not 272", n));
    check(count == 32, $sformatf("count %0d, not 32 for q = 1 on 1 clock of 8", count));
    check(!pass, "pass set in normal mode");
    check(!ovr, "ovr set below full scale");
    @(negedge clk); #1;
    check(!valid, "valid longer than one clock");
    // back-to-back windows: the next valid 256 clocks after the first; then all ones
    wait_valid(n);
    check(n + 1 == 256, $sformatf("second valid after %0d clocks, not 256", n + 1));
    period_ones = 8;
    wait_valid(n);
    wait_valid(n);
    check(count == 256 && ovr, $sformatf("all ones: count %0d ovr %b", count, ovr));
    // test mode: a change of tm_req restarts the sequence with rst
    period_ones = 1;
    tm_req = 1'b1;
    repeat (4) @(negedge clk); #1;
    check(rst && tm, "tm_req did not restart with rst and tm");
    wait_valid(n);
    check(count == 32 && pass, $sformatf("test mode count %0d pass %b, want 32 and 1", count, pass));
    // pass holds until the next window ends
    repeat (100) @(negedge clk); #1;
    check(pass, "pass did not hold");
    period_ones = 0;
    wait_valid(n);
    wait_valid(n);
    check(count == 0 && !pass, $sformatf("zero input in test mode: count %0d pass %b", count, pass));
    // an empty window restarts the sequence: rst at the next falling edge, and the next
    // valid comes 4 + 16 + 256 clocks later
    @(negedge clk); #1;
    check(rst, "an empty window did not restart the sequence with rst");
    wait_valid(n);
    check(n + 1 == 4 + 16 + 256, $sformatf("valid after an empty window came %0d clocks later, not 276", n + 1));
    // a window with ones does not restart
    period_ones = 1;
    wait_valid(n);
    wait_valid(n);
    @(negedge clk); #1;
    check(!rst, "a window with ones restarted the sequence");
    // reset in the middle of a window clears everything at once
    rst_n = 1'b0; #1;
    check(rst && count == 0 && !valid && !pass && !ovr, "rst_n did not clear the outputs");
    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
