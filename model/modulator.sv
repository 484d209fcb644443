// Modulator real-number model
`timescale 1ns/1ps

// In full-scale units (0.8 V differential), on every rising clock edge:
//   v      = sign(y2 - offset), the decision that the comparator latched as phase 2 ended,
//            kept from the cycle before while |y2 - offset| < hysteresis/2
//   y1    <= clip1((1 - a1(y1))·y1 + b1·(x + n1 - v) - g·y2)
//   y2    <= clip2((1 - a2(y2))·y2 + b2·(y1 + n2 - v))
// a1 and a2 are the integrators' pole errors, taken at a small and a large held state and
// interpolated on |y| between them (held at the end values outside). b1 and b2 are the
// integrator coefficients, g the resonator coefficient with its sign, clip the output swing
// limit, and n1 and n2 white input-referred noise with fixed seeds. With dc_test high the input
// is the DC test level in place of x.
module modulator_model #(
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
  parameter integer SEED = 1
) (
  input  logic clk,
  input  logic reset,
  input  logic dc_test,
  input  real  x,
  output logic dout
);

  real y1 = 0.0;
  real y2 = 0.0;
  real v;
  real input_level;
  real next1;
  real next2;
  real noise1;
  real noise2;
  integer seed1 = SEED;
  integer seed2 = SEED + 7919;

  // pole error at a held state, interpolated between the two measured states
  function real leak(input real state, input real leak_small, input real leak_large);
    real size;
    size = (state < 0.0) ? -state : state;
    if (size <= STATE_SMALL)
      leak = leak_small;
    else if (size >= STATE_LARGE)
      leak = leak_large;
    else
      leak = leak_small + (leak_large - leak_small) * (size - STATE_SMALL) / (STATE_LARGE - STATE_SMALL);
  endfunction

  function real clip(input real state, input real limit);
    if (state > limit)
      clip = limit;
    else if (state < -limit)
      clip = -limit;
    else
      clip = state;
  endfunction

  // update both integrators once a clock
  always @(posedge clk or posedge reset) begin
    if (reset) begin
      y1 = 0.0;
      y2 = 0.0;
      v = 1.0;
      dout <= 1'b0;
    end else begin
      if (y2 - OFFSET >= HYSTERESIS / 2.0)
        v = 1.0;
      else if (y2 - OFFSET < -HYSTERESIS / 2.0)
        v = -1.0;

      // unit Gaussian samples in steps of 1e-6, from fixed-seed generators
      // A generator whose noise is zero is not drawn, which saves a quarter of the run time
      // and leaves the other generator's sequence as it was.
      noise1 = (NOISE1 != 0.0) ? $dist_normal(seed1, 0, 1000000) / 1.0e6 : 0.0;
      noise2 = (NOISE2 != 0.0) ? $dist_normal(seed2, 0, 1000000) / 1.0e6 : 0.0;
      input_level = dc_test ? DC_TEST_LEVEL : x;
      next1 = (1.0 - leak(y1, LEAK1_SMALL, LEAK1_LARGE)) * y1
            + COEFFICIENT1 * (input_level + NOISE1 * noise1 - v) - RESONATOR * y2;
      next2 = (1.0 - leak(y2, LEAK2_SMALL, LEAK2_LARGE)) * y2
            + COEFFICIENT2 * (y1 + NOISE2 * noise2 - v);
      y1 = clip(next1, SWING1);
      y2 = clip(next2, SWING2);
      dout <= (v > 0.0);
    end
  end

endmodule
