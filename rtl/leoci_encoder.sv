`timescale 1ps / 1ps

module leoci_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] t,
    output logic [3:0]  d
);

  logic [14:0] captured;
  logic [14:0] corrected;
  logic [15:0] one_hot;
  logic [3:0]  gray;

  // capture on the falling edge, where the latch outputs sit in their hold
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= t;
  end

  // bubble correction, 1 padded below t[0] and 0 above t[14]
  always_comb begin
    for (int k = 0; k < 15; k++) begin
      logic below, above;
      below = (k == 0) ? 1'b1 : captured[k-1];
      above = (k == 14) ? 1'b0 : captured[k+1];
      corrected[k] = (below & captured[k]) | (below & above) | (captured[k] & above);
    end
  end

  // one of n
  always_comb begin
    for (int code = 0; code < 16; code++) begin
      logic lower, upper;
      lower = (code == 0) ? 1'b1 : corrected[code-1];
      upper = (code == 15) ? 1'b0 : corrected[code];
      one_hot[code] = lower & ~upper;
    end
  end

  // gray rom, or plane
  always_comb begin
    gray = '0;
    for (int code = 0; code < 16; code++)
      gray = gray | ({4{one_hot[code]}} & 4'(code ^ (code >> 1)));
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) d <= '0;
    else        d <= gray;
  end

endmodule
