// Modulator model testbench
`timescale 1ns/1ps

module model_tb #(
  parameter real COEFFICIENT1 = 0.5,
  parameter real COEFFICIENT2 = 0.5,
  parameter real RESONATOR = 1.0 / 650.0,
  parameter real LEAK1_SMALL = 0.0,
  parameter real LEAK1_LARGE = 0.0,
  parameter real LEAK2_SMALL = 0.0,
  parameter real LEAK2_LARGE = 0.0,
  parameter real STATE_SMALL = 0.25,
  parameter real STATE_LARGE = 1.375,
  parameter real SWING1 = 2.0,
  parameter real SWING2 = 2.0,
  parameter real NOISE1 = 0.0,
  parameter real NOISE2 = 0.0,
  parameter real DC_TEST_LEVEL = 0.5,
  parameter real OFFSET = 0.0,
  parameter real HYSTERESIS = 0.0,
  parameter integer SEED = 1,
  parameter real PERIOD = 390.625,
  parameter INPUT_FILE = "model_input.txt",
  parameter OUTPUT_FILE = "model_output.txt",
  parameter STATES_FILE = ""
);

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic dc_test = 1'b0;
  real x = 0.0;
  wire dout;

  modulator_model #(
    .COEFFICIENT1(COEFFICIENT1),
    .COEFFICIENT2(COEFFICIENT2),
    .RESONATOR(RESONATOR),
    .LEAK1_SMALL(LEAK1_SMALL),
    .LEAK1_LARGE(LEAK1_LARGE),
    .LEAK2_SMALL(LEAK2_SMALL),
    .LEAK2_LARGE(LEAK2_LARGE),
    .STATE_SMALL(STATE_SMALL),
    .STATE_LARGE(STATE_LARGE),
    .SWING1(SWING1),
    .SWING2(SWING2),
    .NOISE1(NOISE1),
    .NOISE2(NOISE2),
    .DC_TEST_LEVEL(DC_TEST_LEVEL),
    .OFFSET(OFFSET),
    .HYSTERESIS(HYSTERESIS),
    .SEED(SEED)
  ) dut (
    .clk(clk),
    .reset(reset),
    .dc_test(dc_test),
    .x(x),
    .dout(dout)
  );

  string input_name;
  string output_name;
  string states_name;
  integer input_file;
  integer output_file;
  integer states_file = 0;
  integer fields;
  integer cycles = 0;
  real level;
  integer test_bit;

  initial begin
    // take file names from plusargs, else from the parameters
    if (!$value$plusargs("input=%s", input_name)) input_name = INPUT_FILE;
    if (!$value$plusargs("output=%s", output_name)) output_name = OUTPUT_FILE;
    if (!$value$plusargs("states=%s", states_name)) states_name = STATES_FILE;

    input_file = $fopen(input_name, "r");
    if (input_file == 0) begin
      $fatal(1, "model_tb: cannot open %0s", input_name);
    end
    output_file = $fopen(output_name, "w");
    if (output_file == 0) begin
      $fatal(1, "model_tb: cannot write %0s", output_name);
    end
    if (states_name != "") begin
      states_file = $fopen(states_name, "w");
      if (states_file == 0) begin
        $fatal(1, "model_tb: cannot write %0s", states_name);
      end
    end

    // hold reset for one period with the clock low
    #(PERIOD);
    reset = 1'b0;
    #(PERIOD / 4);

    // one clock a line: inputs set in the low half, outputs read after the rising edge
    // %d also reads x and z, which must not reach the model.
    fields = $fscanf(input_file, "%f %d\n", level, test_bit);
    while (fields == 2 && !$isunknown(test_bit) && test_bit >= 0 && test_bit <= 1) begin
      x = level;
      dc_test = test_bit[0];
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4);
      $fdisplay(output_file, "%0d", dout);
      if (states_file != 0) $fdisplay(states_file, "%.9e %.9e", dut.y1, dut.y2);
      cycles = cycles + 1;
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4);
      fields = $fscanf(input_file, "%f %d\n", level, test_bit);
    end
    if (fields != -1 || !$feof(input_file))
      $fatal(1, "model_tb: %0s line %0d is not a level and a bit", input_name, cycles + 1);

    $fclose(output_file);
    if (states_file != 0) $fclose(states_file);
    $display("model_tb: %0d cycles", cycles);
    $finish;
  end

endmodule
