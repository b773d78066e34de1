`timescale 1ps/1ps
// Loop filter, gain table and sigma-delta

module tb_filter;

  localparam longint TOP = 255 * 65536;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              load = 1'b0;
  logic [7:0]        load_code = 8'd128;
  logic              enable = 1'b0;
  logic signed [9:0] error = 10'sd1;
  logic [3:0]        index = 4'd0;
  logic [10:0]       kp;
  logic [13:0]       ki;
  logic [20:0]       filter_kp;
  logic [15:0]       filter_ki;
  logic signed [21:0] offset = 22'sd0;
  logic [15:0]       level;
  logic [23:0]       integral;
  logic [7:0]        fine;
  logic              modulator_enable = 1'b0;
  logic [15:0]       modulator_level = 16'd0;
  logic [15:0]       drive_level;
  logic              drive_own = 1'b0;

  int checks = 0;
  int failures = 0;

  cicla_gain_table gains (.index (index), .kp (kp), .ki (ki));

  // Feed the acquisition gains as the control top does
  assign filter_kp = 21'({kp, 8'd0});
  assign filter_ki = {2'd0, ki};

  cicla_loop_filter filter (
    .clk (clk), .rst_n (rst_n), .load (load), .load_code (load_code),
    .enable (enable), .error (error), .kp (filter_kp), .ki (filter_ki), .offset (offset),
    .level (level), .integral (integral)
  );

  assign drive_level = drive_own ? modulator_level : level;

  cicla_sigma_delta modulator (
    .clk (clk), .rst_n (rst_n), .load (load), .load_code (load_code),
    .enable (enable | modulator_enable), .level (drive_level), .fine (fine)
  );

  always #2000 clk = ~clk;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %s", what);
    end
  endtask

  task automatic load_code_now(input int code);
    @(negedge clk);
    load_code = 8'(code);
    load = 1'b1;
    enable = 1'b0;
    @(negedge clk);
    load = 1'b0;
  endtask

  function automatic longint clamp(input longint value);
    if (value > TOP) return TOP;
    if (value < 0) return 0;
    return value;
  endfunction

  initial begin
    longint expected_integral;
    int expected_level, previous, total, held;
    longint step, proportional, untouched;
    int errors [8];

    errors = '{1, -1, 5, -7, 3, -3, 101, -101};

    #5000 rst_n = 1'b1;

    // Dump the gain table
    $display("# gain table");
    for (int i = 0; i < 16; i++) begin
      index = 4'(i);
      #1 $display("gain %0d %0d %0d", i, kp, ki);
      check(int'(ki) == 7 * int'(kp), $sformatf("index %0d: ki %0d is not 7 * kp %0d", i, ki, kp));
    end

    // Check one step at every gain, both signs, holding the integrator when the
    // output would pass an end
    $display("# one filter step at every gain");
    for (int i = 0; i < 16; i++)
      foreach (errors[j]) begin
        index = 4'(i);
        load_code_now(128);
        error = 10'(errors[j]);
        enable = 1'b1;
        step = -longint'(ki) * errors[j];
        proportional = -longint'(kp) * errors[j] * 256;
        untouched = 128 * 65536 + step + proportional;
        if ((untouched > TOP && step > 0) || (untouched < 0 && step < 0))
          expected_integral = 128 * 65536;
        else
          expected_integral = clamp(128 * 65536 + step);
        expected_level = int'(clamp(expected_integral + proportional) / 256);
        #1 check(int'(level) == expected_level,
                 $sformatf("index %0d e %0d: level %0d, expected %0d", i, errors[j], level, expected_level));
        @(negedge clk);
        enable = 1'b0;
        check(longint'(integral) == expected_integral,
              $sformatf("index %0d e %0d: integral %0d, expected %0d", i, errors[j], integral, expected_integral));
      end

    // Check that a positive error lowers the code and a negative one raises it
    $display("# sign of the correction");
    index = 4'd8;
    for (int sign = 1; sign >= -1; sign -= 2) begin
      load_code_now(128);
      error = 10'(sign);
      enable = 1'b1;
      previous = 128 * 256;
      for (int cycle = 0; cycle < 40; cycle++) begin
        #1 check(sign > 0 ? int'(level) < previous : int'(level) > previous,
                 $sformatf("e %0d cycle %0d: level %0d after %0d", sign, cycle, level, previous));
        previous = int'(level);
        @(negedge clk);
      end
      enable = 1'b0;
      check(sign > 0 ? fine < 8'd128 : fine > 8'd128,
            $sformatf("e %0d: fine code %0d after 40 cycles", sign, fine));
    end

    // Check the sigma-delta mean over 256 cycles at every fraction
    $display("# sigma-delta mean at every fraction");
    drive_own = 1'b1;
    for (int base = 0; base < 256; base += 85)
      for (int fraction = 0; fraction < 256; fraction++) begin
        if (base == 255 && fraction > 0) break;
        load_code_now(base);
        modulator_level = 16'(base * 256 + fraction);
        modulator_enable = 1'b1;
        total = 0;
        for (int cycle = 0; cycle < 256; cycle++) begin
          @(negedge clk);
          total += int'(fine);
          if (int'(fine) != base && int'(fine) != base + 1) total = -1000000;
        end
        modulator_enable = 1'b0;
        check(total == 256 * base + fraction,
              $sformatf("level %0d + %0d/256: sum %0d over 256 cycles", base, fraction, total));
      end
    drive_own = 1'b0;

    // Saturate at each end, hold the integrator, then come back at once
    $display("# saturation and anti-windup");
    index = 4'd8;
    for (int side = 0; side < 2; side++) begin
      load_code_now(side == 0 ? 250 : 5);
      error = side == 0 ? -10'sd51 : 10'sd51;
      enable = 1'b1;
      held = -1;
      for (int cycle = 0; cycle < 100; cycle++) begin
        @(negedge clk);
        check(longint'(integral) <= TOP, $sformatf("integral %0d above 255", integral));
        if (cycle >= 20) begin
          check(fine == (side == 0 ? 8'd255 : 8'd0), $sformatf("side %0d: fine %0d not at the end", side, fine));
          check(level == (side == 0 ? 16'hFF00 : 16'h0000), $sformatf("side %0d: level %0d", side, level));
          if (held < 0) held = int'(integral);
          check(int'(integral) == held, $sformatf("side %0d: integral moved from %0d to %0d", side, held, integral));
        end
      end
      check(side == 0 ? longint'(held) < TOP : held > 0,
            $sformatf("side %0d: integral %0d ran to the end", side, held));
      error = side == 0 ? 10'sd1 : -10'sd1;
      #1 check(side == 0 ? level < 16'hFF00 : level > 16'h0000,
               $sformatf("side %0d: level %0d stuck after the error turned", side, level));
      @(negedge clk);
      check(side == 0 ? fine < 8'd255 : fine > 8'd0,
            $sformatf("side %0d: fine %0d stuck after the error turned", side, fine));
      enable = 1'b0;
    end

    // Add the offset to the output alone, both signs
    $display("# offset on the output, never integrated");
    index = 4'd8;
    for (int sign = 1; sign >= -1; sign -= 2) begin
      load_code_now(128);
      error = 10'sd1;
      offset = 22'(sign * 5000);
      enable = 1'b1;
      step = -longint'(ki);
      proportional = -longint'(kp) * 256;
      expected_level = int'((128 * 65536 + step + proportional + sign * 5000) / 256);
      #1 check(int'(level) == expected_level,
               $sformatf("offset %0d: level %0d, expected %0d", sign * 5000, level, expected_level));
      @(negedge clk);
      enable = 1'b0;
      offset = 22'sd0;
      check(longint'(integral) == 128 * 65536 + step,
            $sformatf("offset %0d: integral %0d, expected %0d", sign * 5000, integral,
                      128 * 65536 + step));
    end

    $display("# %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "filter test failed");
    $display("PASS tb_filter");
    $finish;
  end

endmodule
