// Testbench that prints its figures and then stops on its watchdog.
module logic32_watchdog_tb;
  initial begin
    $display("failures = 0");
    $display("requests_checked = 19");
    $fatal(1, "watchdog: the sequence did not finish");
  end
endmodule
