// Reset test of the self-test logic: no output may be X or Z once rst_n has been low
module reset_tb;

  logic clk;
  logic rst_n;
  logic test_en;
  logic bitstream;
  wire  test_mode;
  wire  test_sdo;
  wire  test_done;

  int unknown_outputs = 0;
  int reset_checks = 0;

  selftest dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .test_en  (test_en),
      .bitstream(bitstream),
      .test_mode(test_mode),
      .test_sdo (test_sdo),
      .test_done(test_done)
  );

  always #5 clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  task automatic check(input string when);
    reset_checks++;
    // X or Z on any output makes the reduction X
    if ((^{test_mode, test_sdo, test_done}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output %s at %0t: test_mode %b test_sdo %b test_done %b", when, $time, test_mode,
                 test_sdo, test_done);
    end
  endtask

  task automatic clocks(input int count, input string when);
    repeat (count) begin
      @(negedge clk);
      check(when);
    end
  endtask

  // Every flop starts X, and so do rst_n, TEST_EN and the bit stream
  initial begin
    #12;
    if ((^{test_mode, test_sdo, test_done}) !== 1'bx) $fatal(1, "outputs known before reset, so the start is not all X");
    rst_n = 1'b0;
    #1;
    check("in reset");
    clocks(3, "in reset, inputs unknown");

    test_en   = 1'b0;
    bitstream = 1'b0;
    clocks(2, "in reset");
    rst_n = 1'b1;
    clocks(4, "idle");

    // A whole run, with the bit stream driven
    test_en = 1'b1;
    fork
      begin
        repeat (340) begin
          @(negedge clk);
          bitstream = $urandom_range(0, 1);
        end
      end
      clocks(340, "in test mode");
    join

    // Reset in the middle of a second run, with TEST_EN still high
    test_en = 1'b0;
    clocks(3, "after the run");
    test_en = 1'b1;
    clocks(100, "counting");
    #3 rst_n = 1'b0;
    #1 check("reset while counting");
    clocks(2, "reset while counting");
    rst_n = 1'b1;
    clocks(10, "after reset, TEST_EN high");

    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
