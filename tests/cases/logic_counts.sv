// Known counts for the Icarus run helpers.
module logic_counts;
  initial begin
    $display("FAIL at 0 ns: planted failure");
    $display("checks = 12");
    $display("failures = 3");
    $finish;
  end
endmodule
