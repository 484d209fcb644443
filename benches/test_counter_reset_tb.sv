// Test counter reset
`timescale 1ns/1ps

module test_counter_reset_tb;

  localparam real PERIOD = 390.625;

  logic clk = 1'b0;
  logic reset = 1'b0;
  logic dc_test = 1'b0;
  logic dout = 1'bx;
  logic [10:0] code;
  logic done;
  logic [11:0] unknown = '0;
  integer unknown_outputs;

  test_counter counter (
    .clk(clk),
    .reset(reset),
    .dc_test(dc_test),
    .dout(dout),
    .code(code),
    .done(done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // mark every output bit that is not 0 or 1
  task automatic check(input string step);
    logic [11:0] outputs;
    integer bad;
    outputs = {done, code};
    bad = 0;
    for (int index = 0; index < 12; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown[index] = 1'b1;
        bad = bad + 1;
      end
    $display("counter_reset: %s: done %b, code %b, %0d unknown", step, done, code, bad);
  endtask

  initial begin
    // run the clock with dc_test high and an unknown dout before any reset
    dc_test = 1'b1;
    repeat (4) @(negedge clk);
    $display("counter_reset: before reset: done %b, code %b", done, code);

    // assert reset between edges, so that only its own path clears the outputs
    #(PERIOD / 4.0);
    reset = 1'b1;
    #1;
    check("reset asserted, no clock edge");
    repeat (3) @(negedge clk);
    check("reset held for 3 edges");

    // release reset with dout still unknown and dc_test low
    dc_test = 1'b0;
    reset = 1'b0;
    repeat (3) @(negedge clk);
    check("3 edges after reset, dc_test low, dout unknown");

    // count a known bitstream through a whole window
    dout = 1'b1;
    dc_test = 1'b1;
    repeat (64 + 1024) begin
      @(negedge clk);
      dout = ~dout;
    end
    check("whole window of alternating bits");
    if (done !== 1'b1 || code !== 11'd512)
      $display("counter_reset: note: done %b and code %0d after the window, 1 and 512 expected", done, code);

    unknown_outputs = 0;
    for (int index = 0; index < 12; index++)
      unknown_outputs = unknown_outputs + unknown[index];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
