// Free-running declivity model at fixed vdd and vref, measured over whole periods.
`timescale 1ns / 1ps

module declivity_run #(
    parameter real SLOPE    = 3.5e-3,
    parameter real VH       = 1.0,
    parameter real VLT      = 0.267,
    parameter real VL       = 0.2,
    parameter real T_HI     = 8.0,
    parameter real T_LO     = 2.0,
    parameter real T_HI_REC = 2.0,
    parameter real T_LO_REC = 2.0,
    parameter real TAU      = 0.2,
    parameter real T_SET    = 0.5,
    parameter real T_RST    = 0.8,
    parameter real T_CLK_F  = 0.4,
    parameter real T_CLK_R  = 0.6,
    parameter real VDD      = 1.8,
    parameter real VREF     = 0.6,
    parameter integer SETTLE  = 3,     // periods left out at the start
    parameter integer PERIODS = 10,    // periods measured
    parameter real JITTER_PS  = 0.0,   // rms random period error, an estimate (ps)
    parameter integer SEED    = 1
);

  real  vdd = VDD;
  real  vref = VREF;
  real  ramp;
  logic clk;
  real  islope;
  logic locked;

  // sync idle, and a reset at the start: the code runs at 32 from the first clk fall
  logic sync = 1'b0;
  logic rst_n;
  initial begin
    #0.01 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end

  declivity #(
      .SLOPE(SLOPE), .VH(VH), .VLT(VLT), .VL(VL), .T_HI(T_HI), .T_LO(T_LO),
      .T_HI_REC(T_HI_REC), .T_LO_REC(T_LO_REC), .TAU(TAU), .T_SET(T_SET), .T_RST(T_RST),
      .T_CLK_F(T_CLK_F), .T_CLK_R(T_CLK_R), .RAMP_INIT(0.0), .Q_INIT(1'b0),
      .JITTER_PS(JITTER_PS), .SEED(SEED)
  ) dut (
      .vdd(vdd), .vref(vref), .ramp(ramp), .clk(clk), .sync(sync), .rst_n(rst_n),
      .islope(islope), .locked(locked)
  );

  // HISTOGRAM
  // +hist=FILE writes one line a bin: period (ns) and count, 1 ps bins
  localparam integer BINS = 2001;
  integer hist [0:BINS-1];
  real    t_centre;

  // MEASUREMENT
  real    t_rise, t_fall, t_last, period, high;
  real    sum, sum2, p_min, p_max, duty_min, duty_max;
  integer n = 0, edges = 0, fd, k;
  string  hist_file;

  initial begin
    for (k = 0; k < BINS; k = k + 1) hist[k] = 0;
    sum = 0.0; sum2 = 0.0; p_min = 1e9; p_max = 0.0; duty_min = 100.0; duty_max = 0.0;
  end

  always @(negedge clk) t_fall = $realtime;

  always @(posedge clk) begin
    t_rise = $realtime;
    edges = edges + 1;
    if (edges == SETTLE + 1) t_centre = 0.0;
    if (edges > SETTLE + 1) begin
      period = t_rise - t_last;
      high   = t_fall - t_last;
      sum    = sum + period;
      sum2   = sum2 + period * period;
      if (period < p_min) p_min = period;
      if (period > p_max) p_max = period;
      if (100.0 * high / period < duty_min) duty_min = 100.0 * high / period;
      if (100.0 * high / period > duty_max) duty_max = 100.0 * high / period;
      if (n == 0) t_centre = period;
      k = $rtoi((period - t_centre) * 1000.0 + 0.5) + BINS / 2;
      if (k >= 0 && k < BINS) hist[k] = hist[k] + 1;
      n = n + 1;
      if (n == PERIODS) finish_run();
    end
    t_last = t_rise;
  end

  task finish_run;
    $display("model_period_ns = %.6f", sum / n);
    $display("model_freq_mhz = %.6f", 1e3 * n / sum);
    $display("model_period_sigma_ps = %.3f", 1e3 * $sqrt(sum2 / n - (sum / n) * (sum / n)));
    $display("model_period_min_ns = %.6f", p_min);
    $display("model_period_max_ns = %.6f", p_max);
    $display("model_duty_min_pct = %.4f", duty_min);
    $display("model_duty_max_pct = %.4f", duty_max);
    if ($value$plusargs("hist=%s", hist_file)) begin
      fd = $fopen(hist_file, "w");
      for (k = 0; k < BINS; k = k + 1)
        if (hist[k] > 0) $fdisplay(fd, "%.3f %0d", t_centre + (k - BINS / 2) / 1000.0, hist[k]);
      $fclose(fd);
    end
    $finish;
  endtask

  // a model that stops oscillating must not hang the run
  initial begin
    #((SETTLE + PERIODS + 2) * 1000.0);
    $display("model_error: %0d clk edges in %0d us", edges, (SETTLE + PERIODS + 2));
    $fatal(1);
  end

endmodule
