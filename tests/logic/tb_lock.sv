`timescale 1ps/1ps
// Lock detector thresholds

module tb_lock;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              tracking = 1'b0;
  logic              locked = 1'b0;
  logic signed [9:0] error = 10'sd1;
  logic [7:0]        fine = 8'd128;
  logic              acquire;
  logic              lose;

  int checks = 0;
  int failures = 0;

  cicla_lock_detector dut (
    .clk (clk), .rst_n (rst_n), .tracking (tracking), .locked (locked),
    .error (error), .fine (fine), .acquire (acquire), .lose (lose)
  );

  always #2000 clk = ~clk;

  // Apply one input for some cycles; the flag must rise only on cycle 'at'
  task automatic apply(input string what, input bit in_lock, input int e, input int code,
                       input int cycles, input int at);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      tracking = 1'b1;
      locked   = in_lock;
      error    = 10'(e);
      fine     = 8'(code);
      #1;
      checks++;
      if ((in_lock ? lose : acquire) !== (cycle == at)) begin
        failures++;
        $display("FAIL %s: cycle %0d flag %b, expected it on cycle %0d", what, cycle,
                 in_lock ? lose : acquire, at);
      end
      if (in_lock ? acquire : lose) begin
        failures++;
        $display("FAIL %s: cycle %0d raised the other flag", what, cycle);
      end
    end
  endtask

  // Clear every run with one cycle out of tracking and out of lock
  task automatic clear();
    @(negedge clk);
    tracking = 1'b0;
    locked   = 1'b0;
  endtask

  initial begin
    #5000 rst_n = 1'b1;

    $display("# acquisition at 64 cycles within +-3");
    clear(); apply("63 at +3, then +5", 1'b0, 3, 128, 63, -1);
             apply("+5 breaks the run", 1'b0, 5, 128, 1, -1);
             apply("64 at -3", 1'b0, -3, 128, 64, 63);
    clear(); apply("63 at -1", 1'b0, -1, 128, 63, -1);
             apply("-5 breaks the run", 1'b0, -5, 128, 1, -1);
             apply("64 at +1", 1'b0, 1, 128, 64, 63);
    clear(); apply("40 at +3", 1'b0, 3, 128, 40, -1);
             clear();
             apply("a gap in tracking restarts the run", 1'b0, 3, 128, 63, -1);
    clear(); apply("wide codes do not matter before lock", 1'b0, 1, 255, 64, 63);

    $display("# loss of lock beyond +-9 for 4 cycles");
    clear(); apply("+9 holds", 1'b1, 9, 128, 100, -1);
    clear(); apply("-9 holds", 1'b1, -9, 128, 100, -1);
    clear(); apply("3 at +11", 1'b1, 11, 128, 3, -1);
             apply("+1 breaks the run", 1'b1, 1, 128, 1, -1);
             apply("3 at -11", 1'b1, -11, 128, 3, -1);
             apply("-7 breaks the run", 1'b1, -7, 128, 1, -1);
             apply("4 at -11", 1'b1, -11, 128, 4, 3);
    clear(); apply("4 at +11", 1'b1, 11, 128, 4, 3);
    clear(); apply("+11", 1'b1, 11, 128, 1, -1);
             apply("-11", 1'b1, -11, 128, 1, -1);
             apply("+11", 1'b1, 11, 128, 1, -1);
             apply("-11 is the fourth", 1'b1, -11, 128, 1, 0);

    $display("# loss of lock at an end code for 16 cycles");
    clear(); apply("15 at 255", 1'b1, 1, 255, 15, -1);
             apply("254 breaks the run", 1'b1, 1, 254, 1, -1);
             apply("16 at 255", 1'b1, -1, 255, 16, 15);
    clear(); apply("15 at 0", 1'b1, 1, 0, 15, -1);
             apply("1 breaks the run", 1'b1, 1, 1, 1, -1);
             apply("16 at 0", 1'b1, 3, 0, 16, 15);
    clear(); apply("254 holds", 1'b1, 1, 254, 100, -1);
    clear(); apply("1 holds", 1'b1, 1, 1, 100, -1);

    $display("# %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "lock detector test failed");
    $display("PASS tb_lock");
    $finish;
  end

endmodule
