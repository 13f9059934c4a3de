`timescale 1ps / 1ps

// the two-way linearity ramp of benches/ramp.sp, on the model, written as the same record
module ramp_tb;
  parameter int SEED = 1;
  parameter real PERIOD_PS = 4000.0;
  parameter real LOW = -0.4;
  parameter real STEP = 0.00625;
  parameter int STEPS = 128;
  parameter int LEAD = 5;
  parameter real PRINT_PS = 50.0;

  localparam real COMMON_MODE = 0.3;
  localparam real START = PERIOD_PS / 2 + 25.0 + LEAD * PERIOD_PS;
  localparam real TURN = START + (STEPS + 0.25) * PERIOD_PS;
  localparam real TURN_VALUE = LOW + (STEPS + 0.25) * STEP;
  localparam real END = TURN + (STEPS + 0.75) * PERIOD_PS;
  localparam real END_VALUE = LOW - 0.5 * STEP;
  localparam real STOP = END + 3 * PERIOD_PS;

  real vinp = COMMON_MODE + LOW / 2;
  real vinn = COMMON_MODE - LOW / 2;
  real differential = LOW;
  logic clk = 1'b1;
  logic pd = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] d;

  leoci_model #(.SEED(SEED)) dut (
      .vdda(1.2), .vssa(0.0), .vddd(1.2), .vssd(0.0),
      .vinp(vinp), .vinn(vinn), .vrefp(0.5), .vrefn(0.1),
      .clk(clk), .pd(pd), .rst_n(rst_n), .d(d)
  );

  always #(PERIOD_PS / 2) clk = ~clk;

  // piecewise linear: flat, up to the turn, down to the end, flat
  always #10 begin
    real now;
    now = $realtime;
    if (now <= START) differential = LOW;
    else if (now <= TURN) differential = LOW + (TURN_VALUE - LOW) * (now - START) / (TURN - START);
    else if (now <= END) differential = TURN_VALUE + (END_VALUE - TURN_VALUE) * (now - TURN) / (END - TURN);
    else differential = END_VALUE;
    vinp = COMMON_MODE + differential / 2;
    vinn = COMMON_MODE - differential / 2;
  end

  initial begin
    string path;
    int file;
    if (!$value$plusargs("record=%s", path)) $fatal(1, "ramp_tb: no +record=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "ramp_tb: cannot write %s", path);
    $fdisplay(file, "time vin clk d3 d2 d1 d0");
    // reset pulse after time zero, so the encoder's asynchronous reset sees an edge
    #100 rst_n = 1'b0;
    #(PERIOD_PS / 4) rst_n = 1'b1;
    while ($realtime < STOP) begin
      #(PRINT_PS);
      if ($isunknown(d)) $fatal(1, "ramp_tb: unknown output at %0t", $realtime);
      $fdisplay(file, "%.6e %.6f %.3f %.3f %.3f %.3f %.3f", $realtime * 1e-12, differential, clk ? 1.2 : 0.0,
                d[3] ? 1.2 : 0.0, d[2] ? 1.2 : 0.0, d[1] ? 1.2 : 0.0, d[0] ? 1.2 : 0.0);
    end
    $fclose(file);
    $finish;
  end
endmodule
