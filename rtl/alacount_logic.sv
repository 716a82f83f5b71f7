// Alacount logic: reset sequence, settling, 256-clock windows, count, valid, pass, ovr.
//
// The whole block runs on the falling edge of clk. The comparator decides on the rising
// edge and its latch holds q for the whole period, so the falling edge samples q half a
// period away from any change; rst and tm change there too, away from the decision.
//
// rst_n clears everything at once but is released through a two-flop synchroniser, so
// that every flop leaves reset on the same edge; its two clocks count toward RST_CLOCKS.
//
// Sequence: rst = 1 while rst_n is low and for RST_CLOCKS falling edges after; a change of
// the synchronised tm_req restarts it (tm takes the new value at the restart, while rst is
// high). After rst: SETTLE_CLOCKS bits are discarded, then back-to-back windows of
// WINDOW_CLOCKS bits. At each window's end count loads the number of ones and valid is high
// for one clock. pass = tm & (PASS_LO <= count <= PASS_HI) and ovr = (count == WINDOW_CLOCKS)
// load with count and hold until the next window ends.
//
// A window with no ones restarts the sequence (rst pulse, settling, then the next window).
// With no input and an error current out of sum, q stays 0 and nothing else would stop
// vout drifting to the rail over a dark period; the charge Cint then holds would make the
// first window after the light returns read several counts low (second design review,
// case 2). The restart re-centres the integrator after every empty window, so the drift is
// at most one window's worth of error current (1 mV for 0.2 nA). An empty window is the
// true answer below about 40 nA, and the restart costs only the residue of that window.
`timescale 1ns / 1ps

module alacount_logic #(
    parameter int RST_CLOCKS    = 4,
    parameter int SETTLE_CLOCKS = 16,
    parameter int WINDOW_CLOCKS = 256,
    parameter int PASS_LO       = 30,
    parameter int PASS_HI       = 34
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       tm_req,   // asynchronous test-mode request from the tester
    input  logic       q,        // comparator bit: 1 = DAC into sum this period
    output logic       rst,      // to the analog: Cint shorted, pin parked, q cleared
    output logic       tm,       // to the analog: test current into sum, pin parked
    output logic [8:0] count,
    output logic       valid,
    output logic       pass,
    output logic       ovr
);
  localparam int PW = 9;  // wide enough for 256 + 16 and for the count 0..256

  logic [1:0]    rst_sync;   // reset release synchroniser
  logic          reset_n;
  logic [1:0]    tm_sync;    // two-flop synchroniser for tm_req
  logic [2:0]    rst_left;   // falling edges of rst still to come
  logic          settling;   // discarding the first SETTLE_CLOCKS bits
  logic [PW-1:0] phase;      // bit index inside settling or inside the window
  logic [PW-1:0] ones;       // ones counted so far in this window

  wire restart  = tm_sync[1] != tm;
  wire last_bit = !settling && (phase == PW'(WINDOW_CLOCKS - 1));

  // reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign reset_n = rst_sync[1];

  // tm_req runs from rst_n itself, so that a request held through reset restarts at the
  // first edge the sequence runs, with rst still high
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) tm_sync <= 2'b00;
    else        tm_sync <= {tm_sync[0], tm_req};
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tm       <= 1'b0;
      rst      <= 1'b1;
      rst_left <= 3'(RST_CLOCKS - 2);
      settling <= 1'b1;
      phase    <= '0;
      ones     <= '0;
      count    <= '0;
      valid    <= 1'b0;
      pass     <= 1'b0;
      ovr      <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (restart) begin
        // a change of test mode: restart the whole sequence with the new mode
        tm       <= tm_sync[1];
        rst      <= 1'b1;
        rst_left <= 3'(RST_CLOCKS);
        settling <= 1'b1;
        phase    <= '0;
        ones     <= '0;
      end else if (rst) begin
        if (rst_left <= 3'd1) rst <= 1'b0;
        rst_left <= rst_left - 3'd1;
      end else if (settling) begin
        if (phase == PW'(SETTLE_CLOCKS - 1)) begin
          settling <= 1'b0;
          phase    <= '0;
        end else begin
          phase <= phase + 1'b1;
        end
      end else begin
        if (last_bit) begin
          count <= ones + PW'(q);
          ovr   <= (ones + PW'(q)) == PW'(WINDOW_CLOCKS);
          pass  <= tm && (ones + PW'(q) >= PW'(PASS_LO)) && (ones + PW'(q) <= PW'(PASS_HI));
          valid <= 1'b1;
          ones  <= '0;
          phase <= '0;
          if ((ones + PW'(q)) == '0) begin
            // an empty window: re-centre the integrator before the next one
            rst      <= 1'b1;
            rst_left <= 3'(RST_CLOCKS);
            settling <= 1'b1;
          end
        end else begin
          ones  <= ones + PW'(q);
          phase <= phase + 1'b1;
        end
      end
    end
  end
endmodule
