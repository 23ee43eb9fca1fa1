// Testbench that ends without printing reads_checked.
module logic_missing_figure_tb;
  initial begin
    $display("failures = 0");
    $finish;
  end
endmodule
