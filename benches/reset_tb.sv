`timescale 1ps / 1ps

module reset_tb;

  localparam realtime PERIOD = 4000;
  localparam int CYCLES_AFTER = 16;
  localparam real COMMON_MODE = 0.3;
  localparam real DIFFERENCE = 0.125;

  // reals cannot be unknown, so the supplies and inputs start at 0 V
  real vdda = 0.0;
  real vssa = 0.0;
  real vddd = 0.0;
  real vssd = 0.0;
  real vinp = 0.0;
  real vinn = 0.0;
  real vrefp = 0.0;
  real vrefn = 0.0;
  logic clk;
  logic pd;
  logic rst_n;
  logic [3:0] d;

  int unknowns = 0;
  int checks = 0;
  bit watching = 1'b0;

  leoci_model dut (.*);

  initial begin
    #(5_000_000);
    $display("reset_tb: stopped by the watchdog at %0t ps", $time);
    $fatal(1);
  end

  task automatic check(input string label);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (d[bit_index] === 1'bx || d[bit_index] === 1'bz) count++;
    checks++;
    if (count > 0) begin
      unknowns += count;
      $display("reset_tb: %s at %0t ps: d %b", label, $time, d);
    end
  endtask

  always @(clk) if (watching) check(rst_n ? "after release" : "in reset");

  // clk stays unknown for the first half period
  initial begin
    #(PERIOD / 2);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // rst_n is driven here and not in its declaration, whose value would be set before the
  // encoder waits for the falling edge
  initial begin
    rst_n = 1'b0;
    force dut.t = 'x;
    watching = 1'b1;
    #10;
    check("reset asserted");

    // power up in power-down at code 10, then leave power-down while still in reset
    #(5 * PERIOD / 2);
    vdda = 1.2;
    vddd = 1.2;
    vrefp = 0.5;
    vrefn = 0.1;
    vinp = COMMON_MODE + DIFFERENCE / 2.0;
    vinn = COMMON_MODE - DIFFERENCE / 2.0;
    pd = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b0;
    repeat (6) @(posedge clk);

    // t stays unknown through the last capture in reset and rst_n rises in phi2 after it, so
    // the first codes after the release come from the reset values alone
    @(negedge clk);
    #(PERIOD / 8);
    release dut.t;
    #(PERIOD / 8);
    rst_n = 1'b1;

    repeat (2 * CYCLES_AFTER) @(clk);
    #1;
    $display("reset_tb: end, %0d checks, d %b", checks, d);
    $display("reset_tb: unknown bits %0d", unknowns);
    $finish;
  end

endmodule
