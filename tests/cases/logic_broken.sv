// Does not compile: the count is never declared.
module logic_broken;
  initial begin
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
