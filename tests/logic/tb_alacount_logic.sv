// Self-checking bench of the logic around the real-number model, with the reset test.
//
// A scoreboard follows the logic edge by edge from its own picture of the sequence: it counts
// the q bits of every window itself and checks rst, tm, count, valid, pass and ovr after every
// falling edge. q comes from the model (several input currents, normal and test mode) or,
// for exact counts such as 29 or 35, from the bench itself. The run starts with every input
// unknown until rst_n, and no output may be X or Z from the reset on.
`timescale 1ns / 1ps

module tb_alacount_logic;
  localparam int RST_CLOCKS = 4;
  localparam int SETTLE_CLOCKS = 16;
  localparam int WINDOW_CLOCKS = 256;
  localparam real IFS = 10e-6;
  localparam int EDGE_LIMIT = 2000;     // falling edges to wait for a valid before giving up
  localparam int PRINT_LIMIT = 5;       // failures printed for each check name

  // pins
  logic clk, rst_n, tm_req;
  logic q_direct;
  logic use_model;
  real iin;
  wire q_model;
  wire q = use_model ? q_model : q_direct;
  logic rst, tm, valid, pass, ovr;
  logic [8:0] count;

  alacount_logic dut (.clk, .rst_n, .tm_req, .q, .rst, .tm, .count, .valid, .pass, .ovr);
  alacount_model model (.clk, .rst, .tm, .hold(1'b0), .iin, .q(q_model));

  // ---- check bookkeeping ----
  int failures = 0;
  int checks = 0;
  string failed_names[$];
  int failed_times[$];

  task automatic check(input bit ok, input string name, input string detail = "");
    int k;
    checks++;
    if (!ok) begin
      failures++;
      k = 0;
      while (k < failed_names.size() && failed_names[k] != name) k++;
      if (k == failed_names.size()) begin
        failed_names.push_back(name);
        failed_times.push_back(0);
      end
      failed_times[k]++;
      if (failed_times[k] <= PRINT_LIMIT)
        $display("FAIL %s at %0d ns: %s (rst=%b tm=%b count=%0d valid=%b pass=%b ovr=%b)",
                 name, $time, detail, rst, tm, count, valid, pass, ovr);
    end
  endtask

  // ---- power-up: every input unknown, the clock too at first ----
  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    tm_req = 1'bx;
    q_direct = 1'bx;
    use_model = 1'b0;
    iin = 0.0;
    #100 clk = 1'b0;
    forever #50 clk = ~clk;
  end

  // ---- reset test: no output X or Z from the first reset on ----
  bit armed = 0;
  logic [13:0] unknown_bits = '0;

  always @(negedge rst_n) if (!armed) #1 armed = 1;

  always @(rst, tm, count, valid, pass, ovr, armed) if (armed) #0.01 begin
    logic [13:0] outputs;
    outputs = {rst, tm, count, valid, pass, ovr};
    for (int i = 0; i < 14; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits[i] = 1'b1;
  end

  // ---- scoreboard ----
  int edge_number = 0;
  int tm_req_edge = 0;      // falling edge at which tm_req (or rst_n) last changed
  int rst_high_left = 0;    // falling edges after this one with rst still expected high
  bit running = 0;          // rst released: settling, then windows
  int position = 0;         // falling edges since rst fell
  int ones = 0;             // ones of the current window, counted by the bench
  int windows = 0;          // windows the scoreboard has seen end
  int last_ones = 0;
  logic [8:0] count_expected = '0;
  logic pass_expected = 0, ovr_expected = 0;
  int restarts = 0;

  always @(tm_req) if (armed && rst_n === 1'b1) tm_req_edge = edge_number;

  always @(negedge rst_n) if (armed) begin
    #1;
    check(rst === 1 && valid === 0 && count === 0 && pass === 0 && ovr === 0 && tm === 0,
          "reset clears at once", "outputs not cleared while rst_n is low");
    running = 0;
    ones = 0;
    count_expected = '0;
    pass_expected = 0;
    ovr_expected = 0;
  end

  always @(posedge rst_n) if (armed) begin
    rst_high_left = RST_CLOCKS - 1;
    tm_req_edge = edge_number;
  end

  // the index of the next bit inside its window, or -1 outside a window
  function automatic int next_bit();
    int p;
    p = position + 1 - SETTLE_CLOCKS - 1;
    if (!running || rst_high_left > 0 || p < 0) return -1;
    return p % WINDOW_CLOCKS;
  endfunction

  always @(negedge clk) if (armed) begin
    logic q_sampled, tm_before;
    bit window_end;
    int bit_index;
    q_sampled = q;
    tm_before = tm;
    edge_number++;
    #1;
    window_end = 0;
    if (rst_n !== 1'b1) begin
      check(rst === 1, "rst high while rst_n is low");
      check(valid === 0 && count === 0 && pass === 0 && ovr === 0, "outputs cleared in reset");
    end else begin
      check(q_sampled !== 1'bx, "q known after reset", "the bench drove an unknown q");
      if (tm !== tm_before) begin
        // a change of test mode restarts the sequence
        check(edge_number - tm_req_edge == 3, "tm follows tm_req at the third falling edge",
              $sformatf("tm changed %0d edges after tm_req", edge_number - tm_req_edge));
        check(rst === 1, "tm change restarts with rst");
        check(valid === 0, "no valid at a restart");
        rst_high_left = RST_CLOCKS - 1;
        running = 0;
        ones = 0;
        restarts++;
      end else begin
        if (edge_number - tm_req_edge > 3)
          check(tm === tm_req, "tm follows tm_req", $sformatf("tm %b, tm_req %b", tm, tm_req));
        if (rst_high_left > 0) begin
          check(rst === 1, "rst high for 4 clocks", "rst fell early");
          check(valid === 0, "no valid while rst is high");
          rst_high_left--;
        end else if (!running) begin
          check(rst === 0, "rst high for 4 clocks", "rst still high");
          check(valid === 0, "valid at each window end", "valid as rst fell");
          running = 1;
          position = 0;
          ones = 0;
        end else begin
          position++;
          bit_index = position - SETTLE_CLOCKS - 1;
          if (bit_index < 0) begin
            check(rst === 0 && valid === 0, "settling clocks", "rst or valid while settling");
          end else begin
            ones += q_sampled;
            window_end = (bit_index % WINDOW_CLOCKS) == WINDOW_CLOCKS - 1;
          end
          if (bit_index >= 0 && !window_end)
            check(rst === 0 && valid === 0, "valid at each window end", "rst or valid inside a window");
        end
      end

      if (window_end) begin
        windows++;
        last_ones = ones;
        count_expected = 9'(ones);
        ovr_expected = ones == WINDOW_CLOCKS;
        pass_expected = tm_before && ones >= 30 && ones <= 34;
        check(valid === 1, "valid at each window end", "no valid");
        check(count === count_expected, "count equals the ones of q",
              $sformatf("count %0d, the bench counted %0d", count, ones));
        check(ovr === ovr_expected, "ovr at 256 ones", $sformatf("%0d ones", ones));
        check(pass === pass_expected, "pass window 30 to 34 in test mode",
              $sformatf("%0d ones, tm %b", ones, tm_before));
        if (ones == 0) begin
          check(rst === 1, "empty window restarts", "rst not raised");
          rst_high_left = RST_CLOCKS - 1;
          running = 0;
          restarts++;
        end else begin
          check(rst === 0, "a window with ones does not restart");
        end
        ones = 0;
      end else if (rst_n === 1'b1) begin
        check(count === count_expected && pass === pass_expected && ovr === ovr_expected,
              "count, pass and ovr held between window ends",
              $sformatf("held %0d %b %b", count_expected, pass_expected, ovr_expected));
      end
    end
  end

  // ---- q from the bench: the first target_ones bits of every window, ones elsewhere ----
  // Outside a window (rst, settling) q is driven high, so that a bit counted there shows.
  int target_ones = 0;

  always @(posedge clk) if (armed && !use_model) begin
    int b;
    #2;
    b = next_bit();
    q_direct = (b < 0) ? 1'b1 : (b < target_ones);
  end

  // ---- helpers ----
  // waits for the scoreboard to see the next window end; the caller reads last_ones
  task automatic next_window(input string name);
    int seen, edges;
    seen = windows;
    edges = 0;
    while (windows == seen && edges < EDGE_LIMIT) begin
      @(negedge clk);
      #2;
      edges++;
    end
    check(windows != seen, name, "no window ended");
  endtask

  // waits until the next window starts fresh, so that a setting covers a whole window
  task automatic window_boundary();
    next_window("windows keep coming");
  endtask

  // a change of an asynchronous input away from both clock edges
  task automatic between_edges();
    @(posedge clk);
    #23;
  endtask

  function automatic int ideal(real current);
    return $rtoi(current / IFS * WINDOW_CLOCKS + 0.5);
  endfunction

  int n, waited;
  real currents[6] = '{0.5e-6, 2.5e-6, 5e-6, 9e-6, 1e-6, 7.3e-6};
  int exact[4] = '{29, 30, 34, 35};
  bit pass_at[4] = '{0, 1, 1, 0};

  initial begin
    // power-up with unknown inputs, then reset
    #1020;
    rst_n = 1'b0;
    tm_req = 1'b0;
    q_direct = 1'b0;
    repeat (5) @(negedge clk);
    between_edges();
    rst_n = 1'b1;
    use_model = 1'b1;

    // the model, normal mode: counts at several input currents
    foreach (currents[i]) begin
      iin = currents[i];
      window_boundary();
      for (int w = 0; w < 6; w++) begin
        next_window($sformatf("window at %0.2f uA", iin * 1e6));
        check(last_ones >= ideal(iin) - 4 && last_ones <= ideal(iin) + 4,
              "model count near Iin*256/10uA",
              $sformatf("%0d ones at %0.2f uA, ideal %0d", last_ones, iin * 1e6, ideal(iin)));
      end
    end

    // dark: after the residue of the last input, every window empty and each one restarting
    iin = 0.0;
    window_boundary();
    window_boundary();
    n = restarts;
    for (int w = 0; w < 3; w++) begin
      next_window("window in the dark");
      check(last_ones == 0, "dark windows are empty", $sformatf("%0d ones", last_ones));
    end
    check(restarts - n == 3, "empty window restarts", $sformatf("%0d restarts", restarts - n));

    // over range: the scoreboard holds the logic to whatever bits the model gives; what the
    // loop does there is the model's own bench's to judge
    iin = 12e-6;
    for (int w = 0; w < 3; w++) next_window("window over range");

    // test mode on the model: tm_req mid-window, then counts near 32 with pass
    iin = 5e-6;
    repeat (100) @(negedge clk);
    between_edges();
    n = restarts;
    tm_req = 1'b1;
    repeat (4) @(negedge clk);
    #2 check(restarts - n == 1 && tm === 1 && rst === 1, "tm_req change mid-window restarts");
    for (int w = 0; w < 4; w++) begin
      next_window("window in test mode");
      check(last_ones >= 30 && last_ones <= 34 && pass === 1, "model test mode passes",
            $sformatf("%0d ones", last_ones));
    end

    // exact counts from the bench, test mode: pass at 30 and 34 only
    use_model = 1'b0;
    target_ones = 32;
    window_boundary();
    foreach (exact[i]) begin
      target_ones = exact[i];
      window_boundary();
      next_window("window of exact count");
      check(last_ones == exact[i] && pass === pass_at[i], $sformatf("pass at %0d in test mode", exact[i]),
            $sformatf("%0d ones, pass %b", last_ones, pass));
    end

    // a tm_req change in the middle of a window: no count from it, a fresh sequence
    target_ones = 32;
    repeat (150) @(negedge clk);
    between_edges();
    n = windows;
    tm_req = 1'b0;
    waited = 0;
    while (windows == n && waited < EDGE_LIMIT) begin @(negedge clk); #2 waited++; end
    check(waited == 3 + RST_CLOCKS + SETTLE_CLOCKS + WINDOW_CLOCKS, "tm_req change mid-window restarts",
          $sformatf("next window end %0d edges after the change", waited));

    // normal mode: no pass at any count
    foreach (exact[i]) begin
      target_ones = exact[i];
      window_boundary();
      next_window("window of exact count");
      check(last_ones == exact[i] && pass === 0, $sformatf("no pass at %0d in normal mode", exact[i]));
    end

    // full scale and one below it
    target_ones = WINDOW_CLOCKS;
    window_boundary();
    next_window("window of all ones");
    check(last_ones == WINDOW_CLOCKS && ovr === 1 && count === 9'd256, "ovr at 256 ones");
    target_ones = WINDOW_CLOCKS - 1;
    window_boundary();
    next_window("window of 255 ones");
    check(last_ones == WINDOW_CLOCKS - 1 && ovr === 0, "no ovr at 255 ones");

    // an empty window: rst at once, the next count a whole sequence later
    target_ones = 0;
    window_boundary();
    n = restarts;
    waited = 0;
    while (restarts == n && waited < EDGE_LIMIT) begin @(negedge clk); #2 waited++; end
    target_ones = 9;
    n = windows;
    waited = 0;
    while (windows == n && waited < EDGE_LIMIT) begin @(negedge clk); #2 waited++; end
    check(waited == RST_CLOCKS + SETTLE_CLOCKS + WINDOW_CLOCKS && last_ones == 9,
          "empty window restarts", $sformatf("next window end %0d edges later", waited));

    // test mode again, then rst_n in the middle of a passing window's hold time
    tm_req = 1'b1;
    target_ones = 31;
    window_boundary();
    window_boundary();
    check(pass === 1, "pass at 31 in test mode");
    repeat (77) @(negedge clk);
    between_edges();
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    between_edges();
    rst_n = 1'b1;
    next_window("window after rst_n");
    check(last_ones == 31 && pass === 1, "count after a reset in test mode");

    // back on the model for the end
    use_model = 1'b1;
    tm_req = 1'b0;
    iin = 3e-6;
    window_boundary();
    next_window("window on the model after the reset");

    check(windows >= 60, "the bench saw its windows", $sformatf("%0d windows", windows));
    foreach (failed_names[k])
      $display("failed check: %s (%0d times)", failed_names[k], failed_times[k]);
    $display("logic bench: %0d checks, %0d windows, %0d restarts", checks, windows, restarts);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

  // a hung bench ends with an error, not a result
  initial begin
    #10ms;
    $fatal(1, "the logic bench did not finish within 10 ms");
  end
endmodule
