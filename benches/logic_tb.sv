`timescale 1ps / 1ps

module logic_tb;

  localparam realtime PERIOD = 4000;
  localparam realtime WAKE_LIMIT = 40000;
  localparam realtime POLL = 10;
  localparam real LSB = 0.05;
  localparam real COMMON_MODE = 0.3;

  real vdda = 0.0;
  real vssa = 0.0;
  real vddd = 0.0;
  real vssd = 0.0;
  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  real vrefp = 0.5;
  real vrefn = 0.1;
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic rst_n;
  logic [3:0] d;

  int checks = 0;
  int failures = 0;
  logic [14:0] pattern;

  leoci_model dut (.*);

  // second converter with its supplies and pd steady from time zero, at code 10
  real steady_vdda = 1.2;
  real steady_vinp = COMMON_MODE + 2.5 * LSB / 2.0;
  real steady_vinn = COMMON_MODE - 2.5 * LSB / 2.0;
  logic steady_pd = 1'b0;
  logic [3:0] steady_d;

  leoci_model steady (
      .vdda (steady_vdda),
      .vssa (0.0),
      .vddd (steady_vdda),
      .vssd (0.0),
      .vinp (steady_vinp),
      .vinn (steady_vinn),
      .vrefp(vrefp),
      .vrefn(vrefn),
      .clk  (clk),
      .pd   (steady_pd),
      .rst_n(rst_n),
      .d    (steady_d)
  );

  always #(PERIOD / 2) clk = ~clk;

  // watchdog in simulated time
  initial begin
    #(5_000_000);
    $display("logic_tb: stopped by the watchdog at %0t ps", $time);
    $fatal(1);
  end

  function automatic logic [3:0] gray(input int code);
    return 4'(code ^ (code >> 1));
  endfunction

  function automatic logic [14:0] thermometer(input int code);
    return 15'((1 << code) - 1);
  endfunction

  task automatic miss(input string label, input string detail);
    failures++;
    $display("logic_tb: miss, %s at %0t ps: %s", label, $time, detail);
  endtask

  task automatic expect_code(input int code, input string label);
    checks++;
    if (d !== gray(code))
      miss(label, $sformatf("d %b, expected %b (code %0d)", d, gray(code), code));
  endtask

  // mid-step differential input
  task automatic apply_code(input int code);
    real difference;
    difference = (code - 7.5) * LSB;
    vinp = COMMON_MODE + difference / 2.0;
    vinn = COMMON_MODE - difference / 2.0;
  endtask

  // a new input is applied at a rising edge and sampled at the next falling edge. d moves
  // 0.1 ns after a falling clk edge, so checks on both edges see the old code through the
  // second falling edge after the sample and the new code after it.
  task automatic step_to(input int previous, input int code, input string label);
    apply_code(code);
    repeat (5) begin
      @(clk);
      expect_code(previous, {label, ", latency"});
    end
    repeat (5) begin
      @(clk);
      expect_code(code, label);
    end
  endtask

  // three-input majority around the edge of a thermometer code n. A flipped bit two or more
  // places from the edge is restored to n. A flipped bit one place from it (t[n-2] or t[n+1])
  // reads as code n - 1 or n + 1, and one on the edge (t[n-1] or t[n]) is another valid code,
  // so neither counts as a correctable bubble. The pads do the work at the ends: the 1 below
  // t[0] restores a hole in t[0], and the 0 above t[14] clears a stray bit in t[14].
  task automatic bubble_case(input int code, input int flipped, input int input_code);
    string label;
    pattern = thermometer(code);
    pattern[flipped] = ~pattern[flipped];
    label = $sformatf("code %0d, t[%0d] flipped (%b)", code, flipped, pattern);

    // t keeps the forced pattern after the release until the model next writes it, so the
    // pattern reaches d for two more cycles
    force dut.t = pattern;
    repeat (3) begin
      @(clk);
      expect_code(input_code, {label, ", before"});
    end
    for (int edge_count = 0; edge_count < 8; edge_count++) begin
      @(clk);
      expect_code(code, label);
      if (edge_count == 2) release dut.t;
    end
    @(clk);
    expect_code(input_code, {label, ", after release"});
  endtask

  // every change of d to a wrong value in the window counts once
  task automatic hold_check(input int code, input realtime duration, input string label);
    realtime start;
    logic [3:0] reported;
    start = $realtime;
    reported = gray(code);
    checks++;
    while ($realtime - start < duration) begin
      #(POLL);
      if (d !== gray(code) && d !== reported)
        miss(label, $sformatf("d %b, expected %b (code %0d)", d, gray(code), code));
      reported = d;
    end
  endtask

  // after a release of pd, d may show only the stale code or 0 until the target code
  // arrives, and must keep the target from then on
  task automatic wakeup_check(input int stale, input int target, input string label);
    realtime released, reached;
    logic [3:0] reported;
    released = $realtime;
    reached = -1;
    reported = gray(stale);
    checks++;
    while ($realtime - released < WAKE_LIMIT) begin
      #(POLL);
      if (d === gray(target)) begin
        if (reached < 0) reached = $realtime - released;
      end else if ((reached >= 0 || (d !== gray(stale) && d !== 4'b0000)) && d !== reported) begin
        miss(label, $sformatf("d %b on the way to %b (code %0d)", d, gray(target), target));
      end
      reported = d;
    end
    if (reached < 0)
      miss(label, $sformatf("code %0d not reached within %0.1f ns of the release", target, WAKE_LIMIT / 1000.0));
    else
      $display("logic_tb: %s, code %0d after %0.2f ns", label, target, reached / 1000.0);
  endtask

  // pd changes 0.5 ns into phi1, or with late set 1 ns into phi2, where its fall makes an edge
  // of the logic clock. pd never falls on a clk edge, because the two would race in clkd.
  task automatic pd_edge(input bit late, input logic level);
    @(posedge clk);
    if (late) begin
      @(negedge clk);
      #(PERIOD / 4);
    end else begin
      #(PERIOD / 8);
    end
    pd = level;
  endtask

  task automatic powerdown_case(input int stale, input int target, input bit late, input string label);
    pd_edge(late, 1'b1);
    @(posedge clk);
    apply_code(target);
    hold_check(stale, 10 * PERIOD, {label, ", held in power-down"});

    pd_edge(late, 1'b0);
    wakeup_check(stale, target, label);
    @(posedge clk);
    expect_code(target, {label, ", settled"});
  endtask

  initial begin
    rst_n = 1'b0;

    // power up, reset, bias
    #(PERIOD / 4);
    vdda = 1.2;
    vddd = 1.2;
    apply_code(0);
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    pd = 1'b0;
    repeat (8) @(posedge clk);
    expect_code(0, "start-up");

    // listed miss: the model evaluates its bias only on a change of pd or the supplies, so
    // values that hold from time zero never release it and this converter stays at code 0
    checks++;
    if (steady_d !== gray(10))
      miss("steady from time zero", $sformatf("d %b, expected %b (code 10)", steady_d, gray(10)));

    // every code, both ways
    for (int code = 1; code < 16; code++) step_to(code - 1, code, $sformatf("rising to code %0d", code));
    for (int code = 14; code >= 0; code--) step_to(code + 1, code, $sformatf("falling to code %0d", code));

    // full-scale and mid-scale jumps
    step_to(0, 15, "jump 0 to 15");
    step_to(15, 0, "jump 15 to 0");
    step_to(0, 7, "jump 0 to 7");
    step_to(7, 8, "step 7 to 8");
    step_to(8, 7, "step 8 to 7");

    // bubbles at both ends, input parked at code 7
    for (int flipped = 2; flipped < 15; flipped++) bubble_case(0, flipped, 7);
    for (int flipped = 3; flipped < 15; flipped++) bubble_case(1, flipped, 7);
    for (int flipped = 0; flipped < 12; flipped++) bubble_case(14, flipped, 7);
    for (int flipped = 0; flipped < 13; flipped++) bubble_case(15, flipped, 7);

    // power-down entry and exit
    step_to(7, 3, "before power-down");
    powerdown_case(3, 12, 1'b0, "power-down 3 to 12");
    powerdown_case(12, 5, 1'b1, "power-down 12 to 5, pd edges in phi2");

    // reset during power-down
    pd_edge(1'b0, 1'b1);
    @(posedge clk);
    apply_code(9);
    repeat (2) @(posedge clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    hold_check(0, 2 * PERIOD, "reset in power-down");
    rst_n = 1'b1;
    hold_check(0, 3 * PERIOD, "after reset in power-down");
    pd_edge(1'b0, 1'b0);
    wakeup_check(5, 9, "power-down release after reset");

    $display("logic_tb: end, %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
