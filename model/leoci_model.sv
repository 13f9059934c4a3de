`timescale 1ps / 1ps

module leoci_model #(
    parameter int SEED = 1
) (
    input  real        vdda,
    input  real        vssa,
    input  real        vddd,
    input  real        vssd,
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       clk,
    input  logic       pd,
    input  logic       rst_n,
    output logic [3:0] d
);

  localparam int SLICES = 5;
  localparam int COMPARATORS = 15;
  localparam int TABLE_SIZE = 401;
  localparam int TICK_PS = 10;

  // the plan's values stand until a parameter file from the block simulations replaces them

  // timing, ps
  real sample_delay_ps = 150.0;
  real strobe_delay_ps = 1050.0;
  real latch_delay_ps = 400.0;
  real clkd_delay_ps = 100.0;
  real wake_ns = 6.0;
  real tau_in_ps = 60.0;
  real skew_ps[SLICES];

  // gains and capacitive division
  real k1 = 0.52;
  real a1 = 2.2;
  real k2 = 0.59;
  real a2 = 2.4;

  // large-signal transfer of the two stages, differential volts in and out
  real fe_in[TABLE_SIZE], fe_out[TABLE_SIZE];
  real s2_in[TABLE_SIZE], s2_out[TABLE_SIZE];
  int  fe_points = 0;
  int  s2_points = 0;

  // each comparator: trip point less its ideal level before the latch (input-referred),
  // chain gain at the strobe, and the latch's own offset at its input
  real trip_offset[1:COMPARATORS];
  real chain_gain[1:COMPARATORS];
  real latch_offset[1:COMPARATORS];

  // noise estimate from .noise, rms differential, input-referred
  real noise_slice = 0.0;
  real noise_comparator = 0.0;

  integer seed = SEED;

  // default transfer: a differential pair, v_sat tanh(a x / v_sat)
  function automatic real pair_transfer(input real gain, input real x);
    real saturation;
    saturation = 0.48;
    return saturation * $tanh(gain * x / saturation);
  endfunction

  // linear interpolation in a transfer table, held at its ends
  localparam int FRONT_END = 0;
  localparam int SECOND_STAGE = 1;

  function automatic real table_in(input int stage, input int index);
    return (stage == FRONT_END) ? fe_in[index] : s2_in[index];
  endfunction

  function automatic real table_out(input int stage, input int index);
    return (stage == FRONT_END) ? fe_out[index] : s2_out[index];
  endfunction

  function automatic real lookup(input int stage, input int points, input real x);
    int low, high, middle;
    real x0, x1;
    if (x <= table_in(stage, 0)) return table_out(stage, 0);
    if (x >= table_in(stage, points - 1)) return table_out(stage, points - 1);
    low = 0;
    high = points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_in(stage, middle) <= x) low = middle;
      else high = middle;
    end
    x0 = table_in(stage, low);
    x1 = table_in(stage, high);
    return table_out(stage, low) + (table_out(stage, high) - table_out(stage, low)) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real front_end(input real x);
    if (fe_points > 0) return lookup(FRONT_END, fe_points, x);
    return pair_transfer(a1, x);
  endfunction

  function automatic real second_stage(input real x);
    if (s2_points > 0) return lookup(SECOND_STAGE, s2_points, x);
    return pair_transfer(a2, x);
  endfunction

  // slice i compares with (i/2 - 1)(vrefp - vrefn): n_i = i of its four units go to vrefp
  function automatic real slice_level(input int slice);
    return (slice / 2.0 - 1.0) * (vrefp - vrefn);
  endfunction

  function automatic real ideal_level(input int comparator);
    return (comparator - 8) / 8.0 * (vrefp - vrefn);
  endfunction

  // static transfer of comparator k to its latch input: slice i = k / 4 with weight (4 - j) / 4
  // and slice i + 1 with weight j / 4, j = k mod 4, each through k1, the front end and k2
  function automatic real interpolated(input int comparator, input real v0, input real v1);
    int slice, j;
    real y0, y1;
    slice = comparator / 4;
    j = comparator % 4;
    y0 = front_end(k1 * (v0 - slice_level(slice)));
    y1 = (j == 0) ? 0.0 : front_end(k1 * (v1 - slice_level(slice + 1)));
    return second_stage(k2 * ((4 - j) * y0 + j * y1) / 4.0);
  endfunction

  // scale and residual offset at the second-stage output that put the trip point and the
  // slope of the static transfer where the block simulations found them
  real scale[1:COMPARATORS];
  real residual[1:COMPARATORS];

  task automatic fit_comparators;
    real trip, h, slope, step;
    step = 1.0e-3;
    for (int k = 1; k <= COMPARATORS; k++) begin
      trip = ideal_level(k) + trip_offset[k];
      h = interpolated(k, trip, trip);
      slope = (interpolated(k, trip + step, trip + step) - interpolated(k, trip - step, trip - step)) / (2.0 * step);
      if (slope <= 0.0) $fatal(1, "leoci_model: comparator %0d has no slope at its trip point", k);
      scale[k] = chain_gain[k] / slope;
      residual[k] = -scale[k] * h;
    end
  endtask

  // parameters
  initial begin
    string path;
    for (int i = 0; i < SLICES; i++) skew_ps[i] = 0.0;
    for (int k = 1; k <= COMPARATORS; k++) begin
      trip_offset[k] = 0.0;
      chain_gain[k] = 0.88 * k1 * a1 * k2 * a2;
      latch_offset[k] = 0.0;
    end
    if ($value$plusargs("leoci_parameters=%s", path)) read_parameters(path);
  end

  task automatic read_parameters(input string path);
    int file, count, index;
    string name;
    real value, second;
    int chain_gains = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "leoci_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name == "fe_transfer" || name == "s2_transfer") begin
        if ($fscanf(file, "%f %f", value, second) != 2) $fatal(1, "leoci_model: %s: bad %s row", path, name);
        if (name == "fe_transfer") begin
          if (fe_points == TABLE_SIZE) $fatal(1, "leoci_model: fe_transfer longer than %0d", TABLE_SIZE);
          fe_in[fe_points] = value;
          fe_out[fe_points] = second;
          fe_points++;
        end else begin
          if (s2_points == TABLE_SIZE) $fatal(1, "leoci_model: s2_transfer longer than %0d", TABLE_SIZE);
          s2_in[s2_points] = value;
          s2_out[s2_points] = second;
          s2_points++;
        end
      end else if (name == "trip_offset" || name == "chain_gain" || name == "latch_offset" || name == "skew_ps") begin
        if ($fscanf(file, "%d %f", index, value) != 2) $fatal(1, "leoci_model: %s: bad %s row", path, name);
        if (name == "skew_ps") begin
          if (index < 0 || index >= SLICES) $fatal(1, "leoci_model: no slice %0d", index);
          skew_ps[index] = value;
        end else begin
          if (index < 1 || index > COMPARATORS) $fatal(1, "leoci_model: no comparator %0d", index);
          if (name == "trip_offset") trip_offset[index] = value;
          else if (name == "latch_offset") latch_offset[index] = value;
          else begin
            chain_gain[index] = value;
            chain_gains++;
          end
        end
      end else begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "leoci_model: %s: no value for %s", path, name);
        case (name)
          "sample_delay_ps": sample_delay_ps = value;
          "strobe_delay_ps": strobe_delay_ps = value;
          "latch_delay_ps": latch_delay_ps = value;
          "clkd_delay_ps": clkd_delay_ps = value;
          "wake_ns": wake_ns = value;
          "tau_in_ps": tau_in_ps = value;
          "k1": k1 = value;
          "a1": a1 = value;
          "k2": k2 = value;
          "a2": a2 = value;
          "noise_slice_v": noise_slice = value;
          "noise_comparator_v": noise_comparator = value;
          default: $fatal(1, "leoci_model: %s: unknown parameter %s", path, name);
        endcase
      end
    end
    $fclose(file);
    if (chain_gains != 0 && chain_gains != COMPARATORS)
      $fatal(1, "leoci_model: %s gives %0d chain gains, not %0d", path, chain_gains, COMPARATORS);
    $display("leoci_model: parameters from %s", path);
  endtask

  // input sampling: each slice tracks the input through its switch in phi1, which power-down holds
  real tracked[SLICES];
  real sampled[SLICES];
  logic tracking;
  assign tracking = clk | pd;

  initial for (int i = 0; i < SLICES; i++) tracked[i] = 0.0;

  always #(TICK_PS) begin
    real settle;
    if (tracking) begin
      settle = 1.0 - $exp(-TICK_PS / tau_in_ps);
      for (int i = 0; i < SLICES; i++) tracked[i] = tracked[i] + settle * ((vinp - vinn) - tracked[i]);
    end
  end

  // bias: settles wake_ns after power-down is released on a good supply
  realtime ready_at = 0;
  logic released = 1'b0;
  always begin
    if (pd || vdda - vssa < 1.0) begin
      released = 1'b0;
    end else if (!released) begin
      released = 1'b1;
      ready_at = $realtime + wake_ns * 1000.0;
    end
    @(pd or vdda or vssa);
  end

  // latches: a conversion decides only if a whole phi1 with the bias up came before it.
  // the transistor latch output without bias is not modelled; the model then puts out zeros.
  logic [14:0] t = '0;
  logic        phi1_good = 1'b0;

  always @(posedge clk) phi1_good = released && $realtime >= ready_at;

  // each slice samples when its input switch opens, after the falling clk edge
  for (genvar i = 0; i < SLICES; i++) begin : sampler
    always @(negedge clk) begin
      if (!pd) begin
        #(sample_delay_ps + skew_ps[i]);
        sampled[i] = tracked[i] + noise_slice * gaussian();
      end
    end
  end

  always @(negedge clk) begin
    if (!pd) convert(phi1_good);
  end

  task automatic convert(input logic good);
    real z, v0, v1;
    logic [14:0] decided;
    int slice, j;
    #(strobe_delay_ps);
    fit_comparators();
    for (int k = 1; k <= COMPARATORS; k++) begin
      slice = k / 4;
      j = k % 4;
      v0 = sampled[slice];
      v1 = (j == 0) ? v0 : sampled[slice + 1];
      z = scale[k] * interpolated(k, v0, v1) + residual[k] + noise_comparator * chain_gain[k] * gaussian();
      decided[k-1] = good && (z > latch_offset[k]);
    end
    #(latch_delay_ps);
    t = decided;
  endtask

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // encoder on the gated logic clock, which power-down holds high
  logic clkd = 1'b1;
  always @(clk or pd) clkd <= #(clkd_delay_ps) clk | pd;

  leoci_encoder encoder (
      .clk  (clkd),
      .rst_n(rst_n),
      .t    (t),
      .d    (d)
  );

endmodule
