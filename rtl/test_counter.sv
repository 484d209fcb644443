// DC-test counter
`timescale 1ns/1ps

module test_counter (
  input  logic        clk,
  input  logic        reset,
  input  logic        dc_test,
  input  logic        dout,
  output logic [10:0] code,
  output logic        done
);

  localparam logic [10:0] SETTLE_CYCLES = 11'd64;
  localparam logic [10:0] COUNT_CYCLES = 11'd1024;
  localparam logic [10:0] LAST_CYCLE = SETTLE_CYCLES + COUNT_CYCLES - 11'd1;

  logic [10:0] cycle;
  logic [10:0] ones;

  // dout moves just after the rising edge, so the rising edge samples the bit of the cycle before
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      cycle <= '0;
      ones <= '0;
      code <= '0;
      done <= 1'b0;
    end else if (!dc_test) begin
      cycle <= '0;
      ones <= '0;
      code <= '0;
      done <= 1'b0;
    end else if (!done) begin
      cycle <= cycle + 11'd1;

      // count over the window after the settling cycles
      if (cycle >= SETTLE_CYCLES)
        ones <= ones + {10'd0, dout};

      // latch the whole count on the last cycle of the window
      if (cycle == LAST_CYCLE) begin
        code <= ones + {10'd0, dout};
        done <= 1'b1;
      end
    end
  end

endmodule
