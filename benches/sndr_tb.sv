`timescale 1ps / 1ps

module sndr_tb;
  parameter int SEED = 1;
  parameter int COUNT = 4096;
  parameter int CYCLES = 1949;
  parameter int SETTLE = 16;
  parameter real PERIOD_PS = 4000.0;

  localparam real PI = 3.141592653589793;
  localparam real FULL_SCALE = 0.4;
  localparam real AMPLITUDE = FULL_SCALE * 0.8912509381337456;  // -1 dBFS
  localparam real COMMON_MODE = 0.3;

  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  logic clk = 1'b1;
  logic pd = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] d;

  leoci_model #(.SEED(SEED)) dut (
      .vdda(1.2), .vssa(0.0), .vddd(1.2), .vssd(0.0),
      .vinp(vinp), .vinn(vinn), .vrefp(0.5), .vrefn(0.1),
      .clk(clk), .pd(pd), .rst_n(rst_n), .d(d)
  );

  // clk starts in phi1 and falls half a period in, as in the transistor benches
  always #(PERIOD_PS / 2) clk = ~clk;

  // coherent sine, 1949 cycles in 4096 conversions, updated every 10 ps
  always #10 begin
    real phase, differential;
    phase = 2.0 * PI * CYCLES * $realtime / (COUNT * PERIOD_PS);
    differential = AMPLITUDE * $sin(phase);
    vinp = COMMON_MODE + differential / 2;
    vinn = COMMON_MODE - differential / 2;
  end

  function automatic logic [3:0] binary(input logic [3:0] gray);
    return {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
  endfunction

  initial begin
    string path;
    int file;
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "sndr_tb: no +codes=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "sndr_tb: cannot write %s", path);
    // reset pulse after time zero, so the encoder's asynchronous reset sees an edge
    #100 rst_n = 1'b0;
    #(PERIOD_PS / 4) rst_n = 1'b1;
    repeat (SETTLE) @(posedge clk);
    for (int n = 0; n < COUNT; n++) begin
      @(posedge clk);
      if ($isunknown(d)) $fatal(1, "sndr_tb: unknown output at conversion %0d", n);
      $fdisplay(file, "%0d", binary(d));
    end
    $fclose(file);
    $display("sndr_tb: %0d codes written", COUNT);
    $finish;
  end
endmodule
