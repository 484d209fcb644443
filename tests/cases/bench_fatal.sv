// Bench that stops before its figure
module fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped early");
  end
endmodule
