// Test counter on model bitstreams
`timescale 1ns/1ps

// One model driving its own counter, with a reference count kept from the same bits
module counter_check #(
  parameter NAME = "nominal",
  parameter real RESONATOR = 1.0 / 567.0,
  parameter real DC_TEST_LEVEL = 0.5,
  parameter integer SEED = 1
) (
  input  logic   clk,
  input  logic   reset,
  input  logic   dc_test,
  output integer failures,
  output integer codes
);

  localparam integer SETTLE_CYCLES = 64;
  localparam integer COUNT_CYCLES = 1024;
  localparam integer REPORTED = 3;

  logic dout;
  logic [10:0] code;
  logic done;

  // coefficients, pole errors, swing and noise of the model bench's run at tt on commit 4ebee9a
  modulator_model #(
    .COEFFICIENT1(0.4993),
    .COEFFICIENT2(0.4993),
    .RESONATOR(RESONATOR),
    .LEAK1_SMALL(5.01e-5),
    .LEAK1_LARGE(7.17e-5),
    .LEAK2_SMALL(6.69e-5),
    .LEAK2_LARGE(6.69e-5),
    .STATE_SMALL(0.249),
    .STATE_LARGE(1.373),
    .SWING1(2.476),
    .SWING2(2.476),
    .NOISE1(3.99e-4),
    .NOISE2(1.61e-4),
    .DC_TEST_LEVEL(DC_TEST_LEVEL),
    .SEED(SEED)
  ) model (
    .clk(clk),
    .reset(reset),
    .dc_test(dc_test),
    .x(0.0),
    .dout(dout)
  );

  test_counter counter (
    .clk(clk),
    .reset(reset),
    .dc_test(dc_test),
    .dout(dout),
    .code(code),
    .done(done)
  );

  // bits sampled since dc_test was last seen low
  logic window_bits [0:SETTLE_CYCLES + COUNT_CYCLES - 1];
  integer high_edges = 0;
  integer expected_code = 0;
  logic expected_done = 1'b0;

  initial begin
    failures = 0;
    codes = 0;
  end

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= REPORTED)
      $display("counter_bench: %s: FAIL at %0.1f ns: %s", NAME, $realtime, message);
  endtask

  // record the bits of each rising edge, as the counter sees them
  always @(posedge clk) begin
    if (reset || !dc_test) begin
      high_edges = 0;
      expected_done = 1'b0;
      expected_code = 0;
    end else if (high_edges < SETTLE_CYCLES + COUNT_CYCLES) begin
      if (dout !== 1'b0 && dout !== 1'b1)
        fail("dout is unknown at a sampling edge");
      window_bits[high_edges] = dout;
      high_edges = high_edges + 1;

      // add up the window once it is complete
      if (high_edges == SETTLE_CYCLES + COUNT_CYCLES) begin
        expected_code = 0;
        for (int index = SETTLE_CYCLES; index < SETTLE_CYCLES + COUNT_CYCLES; index++)
          expected_code = expected_code + (window_bits[index] === 1'b1);
        expected_done = 1'b1;
      end
    end
  end

  // compare the outputs half a cycle after each rising edge
  always @(negedge clk) begin
    if (done !== expected_done) begin
      if (done === 1'b1)
        fail($sformatf("done after %0d edges of dc_test, code %0d", high_edges, code));
      else
        fail($sformatf("done is %b after a whole window", done));
    end else if (expected_done) begin
      if (code !== expected_code[10:0])
        fail($sformatf("code %0d, counted %0d", code, expected_code));
    end else if (code !== 11'd0) begin
      fail($sformatf("code %0d before the window ends", code));
    end
  end

  // report each code once, as done rises
  always @(posedge done) begin
    #1;
    codes = codes + 1;
    if (expected_done)
      $display("counter_bench: %s, level %0.2f: code %0d, bench count %0d", NAME, DC_TEST_LEVEL, code,
               expected_code);
    else
      $display("counter_bench: %s, level %0.2f: code %0d, bench window not complete", NAME,
               DC_TEST_LEVEL, code);
  end

endmodule


module test_counter_tb;

  localparam real PERIOD = 390.625;
  localparam integer WINDOW = 64 + 1024;
  localparam integer CHECKS = 11;
  localparam integer CODES_EACH = 3;

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic dc_test = 1'b0;
  integer failures [0:CHECKS - 1];
  integer codes [0:CHECKS - 1];
  integer total;

  always #(PERIOD / 2.0) clk = ~clk;

  // resonator coefficients of the model bench's runs at tt (commit 4ebee9a), ss_cold and ff_hot (b483ad7)
  counter_check #(.NAME("nominal"), .RESONATOR(1.0 / 567.0), .DC_TEST_LEVEL(0.5), .SEED(11))
    nominal_test (clk, reset, dc_test, failures[0], codes[0]);
  counter_check #(.NAME("ss_cold"), .RESONATOR(1.0 / 510.0), .DC_TEST_LEVEL(0.5), .SEED(12))
    ss_cold_test (clk, reset, dc_test, failures[1], codes[1]);
  counter_check #(.NAME("ff_hot"), .RESONATOR(1.0 / 631.0), .DC_TEST_LEVEL(0.5), .SEED(13))
    ff_hot_test (clk, reset, dc_test, failures[2], codes[2]);

  // levels near either end of the code, set through the model's DC-test level
  counter_check #(.NAME("nominal"), .RESONATOR(1.0 / 567.0), .DC_TEST_LEVEL(-0.97), .SEED(21))
    nominal_low (clk, reset, dc_test, failures[3], codes[3]);
  counter_check #(.NAME("ss_cold"), .RESONATOR(1.0 / 510.0), .DC_TEST_LEVEL(-0.97), .SEED(22))
    ss_cold_low (clk, reset, dc_test, failures[4], codes[4]);
  counter_check #(.NAME("ff_hot"), .RESONATOR(1.0 / 631.0), .DC_TEST_LEVEL(-0.97), .SEED(23))
    ff_hot_low (clk, reset, dc_test, failures[5], codes[5]);
  counter_check #(.NAME("nominal"), .RESONATOR(1.0 / 567.0), .DC_TEST_LEVEL(0.97), .SEED(31))
    nominal_high (clk, reset, dc_test, failures[6], codes[6]);
  counter_check #(.NAME("ss_cold"), .RESONATOR(1.0 / 510.0), .DC_TEST_LEVEL(0.97), .SEED(32))
    ss_cold_high (clk, reset, dc_test, failures[7], codes[7]);
  counter_check #(.NAME("ff_hot"), .RESONATOR(1.0 / 631.0), .DC_TEST_LEVEL(0.97), .SEED(33))
    ff_hot_high (clk, reset, dc_test, failures[8], codes[8]);

  // levels past full scale overload the loop and give all zeros or all ones, codes 0 and 1,024
  counter_check #(.NAME("nominal"), .RESONATOR(1.0 / 567.0), .DC_TEST_LEVEL(-1.2), .SEED(41))
    nominal_floor (clk, reset, dc_test, failures[9], codes[9]);
  counter_check #(.NAME("nominal"), .RESONATOR(1.0 / 567.0), .DC_TEST_LEVEL(1.2), .SEED(42))
    nominal_ceiling (clk, reset, dc_test, failures[10], codes[10]);

  // hold dc_test at one level for a number of rising edges, changing it at the falling edge
  task automatic hold(input logic level, input integer edges, input string step);
    $display("counter_bench: dc_test %b for %0d edge%s (%s), from %0.1f us", level, edges,
             edges == 1 ? "" : "s", step, $realtime / 1000.0);
    @(negedge clk);
    dc_test = level;
    repeat (edges - 1) @(negedge clk);
  endtask

  initial begin
    $display("counter_bench: %0d models, clock period %0.3f ns", CHECKS, PERIOD);
    repeat (3) @(negedge clk);
    reset = 1'b0;

    hold(1'b0, 20, "idle after reset");
    hold(1'b1, WINDOW + 2100, "whole window, done held past 2,048 more edges");
    hold(1'b0, 10, "drop after done");
    hold(1'b1, 30, "drop while settling");
    hold(1'b0, 5, "low");
    hold(1'b1, 64 + 500, "drop in the middle of the count");
    hold(1'b0, 1, "low for one edge");
    hold(1'b1, WINDOW - 1, "drop one edge before the window ends");
    hold(1'b0, 3, "low");
    hold(1'b1, 700, "reset in the middle of the count");

    // pulse reset while dc_test stays high, so the count starts over
    $display("counter_bench: reset for 2 edges with dc_test 1, from %0.1f us", $realtime / 1000.0);
    @(negedge clk);
    reset = 1'b1;
    repeat (2) @(negedge clk);
    reset = 1'b0;
    hold(1'b1, WINDOW + 20, "whole window after reset");
    hold(1'b0, 10, "drop after done");
    hold(1'b1, WINDOW + 5, "whole window");
    hold(1'b0, 5, "end");

    total = 0;
    for (int index = 0; index < CHECKS; index++) begin
      total = total + failures[index];
      if (codes[index] != CODES_EACH) begin
        $display("counter_bench: FAIL: model %0d gave %0d codes, expected %0d", index, codes[index],
                 CODES_EACH);
        total = total + 1;
      end
    end
    $display("failures = %0d", total);
    $finish;
  end

endmodule
