// Drives the real-number model as the channel benches drive the transistors.
//   +mode=conv     the logic (rtl/alacount_logic.sv) sequences the model as in benches/conv.sp;
//                  prints the first window's count and every bit the logic sampled, with the
//                  charge held at the rising edge of its decision
//   +mode=long     the model alone, one reset and 16 settling clocks a input, then +window=N
//                  clocks per input of +inputs=FILE (a line "index current"); the noise seed of
//                  each window is +seed plus its index; prints count and on-events
//   +mode=pattern  the model's DAC forced through +patterns=FILE (a line "bit current" a
//                  clock, as in the loop-DAC bench), no noise; prints the charge held at each
//                  rising edge
`timescale 1ns / 1ps

module tb_model;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tm_req = 1'b0;
  logic hold = 1'b0;
  logic rst, tm, q, valid, pass, ovr;
  logic [8:0] count;
  logic rst_model;
  real iin = 0.0;
  logic sequenced;

  string mode, inputs_path;
  int window, fd, n, ones, on_events, k, index, seed, bit_value;
  logic last_bit;
  real next_iin;

  alacount_model model (.clk(clk), .rst(rst_model), .tm(tm), .hold(hold), .iin(iin), .q(q));
  alacount_logic logic_block (.clk(clk), .rst_n(rst_n), .tm_req(tm_req), .q(q), .rst(rst),
                              .tm(tm), .count(count), .valid(valid), .pass(pass), .ovr(ovr));

  // the channel's clock: first rising edge at 1.025 us, then every 100 ns, high for 50 ns
  initial begin
    #1025;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  // in long mode the bench resets the model itself, else the logic does
  logic rst_bench = 1'b1;
  assign rst_model = sequenced ? rst : rst_bench;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (mode == "conv") begin
      sequenced = 1'b1;
      if (!$value$plusargs("iin=%f", iin)) $fatal(1, "tb_model: no +iin");
      if ($test$plusargs("tm")) tm_req = 1'b1;
      #2000 rst_n = 1'b1;
      @(posedge valid);
      @(negedge clk);
      $display("count = %0d", count);
      $display("pass = %0d", pass);
      $finish;
    end else if (mode == "long") begin
      sequenced = 1'b0;
      if (!$value$plusargs("window=%d", window)) $fatal(1, "tb_model: no +window");
      if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "tb_model: no +inputs");
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      fd = $fopen(inputs_path, "r");
      if (fd == 0) $fatal(1, "tb_model: cannot open %s", inputs_path);
      #2000 rst_n = 1'b1;
      while (!$feof(fd)) begin
        n = $fscanf(fd, "%d %f\n", index, iin);
        if (n != 2) break;
        model.seed = seed + index;
        // reset for 4 falling edges, release on a falling edge as the logic does
        rst_bench = 1'b1;
        repeat (4) @(negedge clk);
        #0.1 rst_bench = 1'b0;
        repeat (16) @(negedge clk);
        ones = 0;
        on_events = 0;
        last_bit = q;
        for (k = 0; k < window; k++) begin
          @(negedge clk);
          ones += q;
          if (q && !last_bit) on_events++;
          last_bit = q;
        end
        $display("iin = %g count = %0d on_events = %0d", iin, ones, on_events);
      end
      $fclose(fd);
      $finish;
    end else if (mode == "pattern") begin
      sequenced = 1'b0;
      if (!$value$plusargs("patterns=%s", inputs_path)) $fatal(1, "tb_model: no +patterns");
      fd = $fopen(inputs_path, "r");
      if (fd == 0) $fatal(1, "tb_model: cannot open %s", inputs_path);
      model.pattern_on = 1'b1;
      k = 0;
      n = $fscanf(fd, "%d %f\n", bit_value, next_iin);
      if (n != 2) $fatal(1, "tb_model: no pattern in %s", inputs_path);
      iin = next_iin;
      #2000 rst_n = 1'b1;
      repeat (4) @(negedge clk);
      #0.1 rst_bench = 1'b0;
      // the bit is set before its rising edge, its current just after it
      while (n == 2) begin
        model.pattern_bit = bit_value[0];
        @(posedge clk);
        #1 $display("held %0d %.9e %.9e", k, model.q_held, model.v_sum_edge);
        iin = next_iin;
        k++;
        n = $fscanf(fd, "%d %f\n", bit_value, next_iin);
      end
      @(posedge clk);
      #1 $display("held %0d %.9e %.9e", k, model.q_held, model.v_sum_edge);
      $fclose(fd);
      $finish;
    end else $fatal(1, "tb_model: unknown +mode=%s", mode);
  end

  // conv mode: every bit the logic sampled, for the on-events of the window
  always @(negedge clk)
    if (sequenced && !rst)
      $display("bit %0t %0d %0d %.6f %.9e", $time, q, valid, model.vout, model.q_held);
endmodule
