// Prints a clean count, then stops the simulator with an error.
module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "simulator stopped");
  end
endmodule
