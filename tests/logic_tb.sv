// Self-checking testbench of the declivity model with its lock logic: lock, abuse, near race, reset.
`timescale 1ns / 1ps

// WATCH
// Checks that hold in every case once the reset has taken effect (active): clk high at least 15 ns,
// the code moves only while clk is low, by one step (1 or 4, or 3 into and out of 95, where the
// register's 96 decodes) or back to the reset code, and clk, locked and code are never x or z.
module watch (
    input  logic       clk,
    input  logic [6:0] code,
    input  logic       locked,
    input  logic       active,
    output int         bad_steps,
    output int         unknown,
    output real        min_high,
    output real        max_period,
    output real        last_rise
);
  logic [6:0] code_last;
  int         step;

  initial begin
    bad_steps  = 0;
    unknown    = 0;
    min_high   = 1.0e9;
    max_period = 0.0;
    last_rise  = -1.0;
  end

  always @(clk or code or locked)
    if (active && ($isunknown(clk) || $isunknown(code) || $isunknown(locked))) unknown++;

  always @(posedge clk) begin
    if (active && last_rise >= 0.0 && $realtime - last_rise > max_period)
      max_period = $realtime - last_rise;
    last_rise = $realtime;
  end

  always @(negedge clk)
    if (active && last_rise >= 0.0 && $realtime - last_rise < min_high) min_high = $realtime - last_rise;

  always @(code) begin
    if (active && !$isunknown(code_last)) begin
      step = code > code_last ? code - code_last : code_last - code;
      if (clk !== 1'b0) bad_steps++;
      else if (!(step == 1 || step == 4 || (step == 3 && (code == 95 || code_last == 95)) ||
                 code == 7'd32))
        bad_steps++;
    end
    code_last = code;
  end
endmodule

// LOCK AND ABUSE CASES
// One model at one corner. PATTERN 0: sync at SYNC_MHZ for CYCLES cycles, then held low; it must
// lock within 64 sync cycles, take every edge once locked and hold its code after sync stops.
// PATTERN 1: sync held high, 1 MHz, 10 MHz, a 20 ns glitch mid-ramp, then idle; no period may pass
// 1 us and the code must be back at 32 by the fourth clk fall after the glitch's.
// PATTERN 2: each sync edge comes 1 ps before, with or 1 ps after near_n's fall, in turn, so every
// near sample races.
module lock_case #(
    parameter int    CORNER   = 0,
    parameter int    PATTERN  = 0,
    parameter real   SYNC_MHZ = 4.0,
    parameter real   PHASE    = 37.0,
    parameter int    CYCLES   = 100
) (
    output logic done,
    output int   fails,
    output int   unknown
);
  import logic_tb_pkg::*;

  localparam real T_HI   = corner_t_hi(CORNER);
  localparam real SLOPE  = slope_for(corner_mhz(CORNER), T_HI);
  localparam real T_FREE = period_ns(SLOPE, T_HI);
  localparam real T_SYNC = 1000.0 / SYNC_MHZ;

  real  vdd = 1.8;
  real  vref = 0.6;
  real  ramp, islope;
  logic clk, locked;
  logic sync = 1'b0;
  logic rst_n;
  logic active = 1'b0;

  declivity #(
      .SLOPE(SLOPE), .VH(VH), .VLT(VLT), .VL(VL), .T_HI(T_HI), .T_LO(T_LO),
      .T_HI_REC(T_HI_REC), .T_LO_REC(T_LO_REC), .TAU(TAU), .T_SET(T_SET), .T_RST(T_RST),
      .T_CLK_F(T_CLK_F), .T_CLK_R(T_CLK_R), .RAMP_INIT(0.0), .Q_INIT(1'bx), .STEP(5.0)
  ) dut (
      .vdd(vdd), .vref(vref), .ramp(ramp), .clk(clk), .sync(sync), .rst_n(rst_n),
      .islope(islope), .locked(locked)
  );

  int  bad_steps, wrong;
  real min_high, max_period, last_rise;

  watch monitor (
      .clk(clk), .code(dut.code), .locked(locked), .active(active), .bad_steps(bad_steps),
      .unknown(unknown), .min_high(min_high), .max_period(max_period), .last_rise(last_rise)
  );

  // rst_n low from power-up, as an event for the flops' asynchronous inputs; the reset takes effect
  // at the first clk fall after it rises
  initial begin
    #0.01 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    @(negedge clk) #0.001 active = 1'b1;
  end

  // LOCK RECORD
  int   edges = 0, lock_edge = 0, slips = 0, drops = 0, fall_count = 0;
  logic running = 1'b0, locked_seen = 1'b0;
  real  amp_min = 1.0e9, amp_max = -1.0e9, amp;
  real  t_fall, t_fall_last, t_stop_fall = -1.0, holdover_ratio = 0.0;
  logic [6:0] code_at_stop;

  always @(posedge sync) if (running) begin
    edges++;
    if (locked_seen) begin
      amp = (dut.ramp_at($realtime) - dut.vl_now()) / (VH - VL);
      if (amp < amp_min) amp_min = amp;
      if (amp > amp_max) amp_max = amp;
      #5 if (dut.sreq !== 1'b1 && clk !== 1'b0) slips++;
    end
  end

  always @(posedge locked) if (running && !locked_seen) begin
    locked_seen = 1'b1;
    lock_edge   = edges;
  end

  always @(negedge locked) if (running && locked_seen) drops++;

  always @(negedge clk) begin
    t_fall_last = t_fall;
    t_fall      = $realtime;
    fall_count++;
  end

  // STIMULUS
  real t_glitch_fall, t_near;
  int  falls_at_glitch;

  initial begin
    fails = 0;
    done  = 1'b0;
    #(1000.0 + PHASE);
    if (PATTERN == 0) begin
      running = 1'b1;
      repeat (CYCLES) begin
        sync = 1'b1;
        #(T_SYNC / 2.0) sync = 1'b0;
        #(T_SYNC / 2.0);
      end
      running = 1'b0;
      code_at_stop = dut.code;

      // holdover: the first period after the last sync edge, against the sync period
      @(negedge clk);
      @(negedge clk) holdover_ratio = (t_fall - t_fall_last) / T_SYNC;
      repeat (6) @(negedge clk);
      if (!locked_seen) begin
        $display("FAIL lock %s, %.1f MHz: no lock in %0d sync cycles, code %0d when sync stopped",
                 corner_name(CORNER), SYNC_MHZ, CYCLES, code_at_stop);
        fails++;
      end else begin
        if (lock_edge > 64) begin
          $display("FAIL lock %s, %.1f MHz: locked after %0d sync cycles", corner_name(CORNER),
                   SYNC_MHZ, lock_edge);
          fails++;
        end
        if (slips > 0 || drops > 0) begin
          $display("FAIL lock %s, %.1f MHz: %0d edges not taken, locked fell %0d times",
                   corner_name(CORNER), SYNC_MHZ, slips, drops);
          fails++;
        end
        if (holdover_ratio < 1.0 || holdover_ratio > 1.2) begin
          $display("FAIL lock %s, %.1f MHz: holdover period %.3f sync periods",
                   corner_name(CORNER), SYNC_MHZ, holdover_ratio);
          fails++;
        end
        if (locked !== 1'b0 || (dut.code > code_at_stop ? dut.code - code_at_stop
                                                         : code_at_stop - dut.code) > 2) begin
          $display("FAIL lock %s, %.1f MHz: holdover code %0d from %0d, locked %b",
                   corner_name(CORNER), SYNC_MHZ, dut.code, code_at_stop, locked);
          fails++;
        end
      end
      $display("case lock %s, %.1f MHz: locked after %0d sync cycles, code %0d, ramp at the edge %.1f to %.1f%% of the swing, holdover %.3f sync periods",
               corner_name(CORNER), SYNC_MHZ, lock_edge, code_at_stop, 100.0 * amp_min,
               100.0 * amp_max, holdover_ratio);
    end else if (PATTERN == 1) begin
      sync = 1'b1;
      #3000 sync = 1'b0;
      #(1000.0 + PHASE);
      repeat (20) begin
        sync = 1'b1;
        #500 sync = 1'b0;
        #500;
      end
      #3000;
      repeat (50) begin
        sync = 1'b1;
        #50 sync = 1'b0;
        #50;
      end
      #3000;

      // a glitch mid-ramp, then idle
      @(posedge clk) #(0.5 * T_FREE) sync = 1'b1;
      #20 sync = 1'b0;
      @(negedge clk) begin
        t_glitch_fall   = $realtime;
        falls_at_glitch = fall_count;
      end
      repeat (4) @(negedge clk);
      #0.5 if (dut.code !== 7'd32) begin
        $display("FAIL abuse %s: code %0d four clk falls after the glitch's", corner_name(CORNER),
                 dut.code);
        fails++;
      end
      repeat (3) @(negedge clk);
      if (t_fall - t_fall_last > 1.001 * T_FREE || t_fall - t_fall_last < 0.999 * T_FREE) begin
        $display("FAIL abuse %s: idle period %.2f ns, reset code %.2f ns", corner_name(CORNER),
                 t_fall - t_fall_last, T_FREE);
        fails++;
      end
      if (max_period > 1000.0 || $realtime - last_rise > 1000.0) begin
        $display("FAIL abuse %s: period of %.1f ns", corner_name(CORNER), max_period);
        fails++;
      end
      $display("case abuse %s: longest period %.1f ns, shortest clk high %.1f ns, idle period %.2f ns (reset code %.2f ns)",
               corner_name(CORNER), max_period, min_high, t_fall - t_fall_last, T_FREE);
    end else begin
      running = 1'b1;
      for (int i = 0; i < CYCLES; i++) begin
        @(posedge clk) wait (dut.sw === 1'b0);
        t_near = dut.t0 + (dut.VN + dut.shift - dut.r0) / dut.slope + T_HI;
        #(t_near - $realtime + 0.001 * (i % 3 - 1)) sync = 1'b1;
        sync <= #40 1'b0;
      end
      running = 1'b0;
      $display("case near race %s: %0d sync edges at near_n's fall, code %0d", corner_name(CORNER),
               CYCLES, dut.code);
    end

    // every case
    if (min_high < 15.0) begin
      $display("FAIL %s pattern %0d: clk high %.2f ns", corner_name(CORNER), PATTERN, min_high);
      fails++;
    end
    if (bad_steps > 0) begin
      $display("FAIL %s pattern %0d: %0d code moves outside one step or while clk was high",
               corner_name(CORNER), PATTERN, bad_steps);
      fails++;
    end
    done = 1'b1;
  end
endmodule

// RESET CASES
// From unknown contents (KIND 0: every register x and rst_n low from the start) or from deposited
// ones (KIND 1: a register value above 95, locked and a pending decision, then a 5 ns rst_n pulse
// mid-ramp with no clk edge inside it). rst_n must clear sreq and locked at once and load the reset
// code at the next clk fall, not before; then nothing may be x or z.
module reset_case #(
    parameter int KIND = 0
) (
    output logic done,
    output int   fails,
    output int   unknown
);
  import logic_tb_pkg::*;

  localparam real SLOPE = slope_for(corner_mhz(0), corner_t_hi(0));

  real  vdd = 1.8;
  real  vref = 0.6;
  real  ramp, islope;
  logic clk, locked;
  logic sync = 1'b0;
  logic rst_n = KIND == 0 ? 1'bx : 1'b1;
  logic active = 1'b0;

  declivity #(
      .SLOPE(SLOPE), .VH(VH), .VLT(VLT), .VL(VL), .T_HI(corner_t_hi(0)), .T_LO(T_LO),
      .T_HI_REC(T_HI_REC), .T_LO_REC(T_LO_REC), .TAU(TAU), .T_SET(T_SET), .T_RST(T_RST),
      .T_CLK_F(T_CLK_F), .T_CLK_R(T_CLK_R), .RAMP_INIT(0.3), .Q_INIT(1'bx), .STEP(5.0)
  ) dut (
      .vdd(vdd), .vref(vref), .ramp(ramp), .clk(clk), .sync(sync), .rst_n(rst_n),
      .islope(islope), .locked(locked)
  );

  int  bad_steps;
  real min_high, max_period, last_rise;

  watch monitor (
      .clk(clk), .code(dut.code), .locked(locked), .active(active), .bad_steps(bad_steps),
      .unknown(unknown), .min_high(min_high), .max_period(max_period), .last_rise(last_rise)
  );

  // sync at 4 MHz throughout, so the logic has edges to take
  initial begin
    #500;
    forever begin
      sync = 1'b1;
      #125 sync = 1'b0;
      #125;
    end
  end

  logic [6:0] code_before;

  initial begin
    fails = 0;
    done  = 1'b0;
    if (KIND == 1) begin
      force dut.lock.count = 7'd127;
      force dut.lock.fine = 1'b1;
      force dut.lock.clean_count = 3'd7;
      force dut.lock.locked = 1'b1;
      force dut.lock.holdover = 1'b1;
      force dut.lock.reload_n = 1'b1;
      force dut.lock.ended_accept = 1'b1;
      force dut.lock.began_accept = 1'b1;
      force dut.lock.parity_now = 1'b1;
      force dut.lock.accept = 1'b1;
      #0.1;
      release dut.lock.count;
      release dut.lock.fine;
      release dut.lock.clean_count;
      release dut.lock.locked;
      release dut.lock.holdover;
      release dut.lock.reload_n;
      release dut.lock.ended_accept;
      release dut.lock.began_accept;
      release dut.lock.parity_now;
      release dut.lock.accept;
      #0.1 if (dut.code !== 7'd95) begin
        $display("FAIL reset from deposits: register 127 gives code %b", dut.code);
        fails++;
      end

      // a short pulse mid-ramp, well after the logic has run
      #2000;
      @(posedge clk) #100;
      code_before = dut.code;
      rst_n = 1'b0;
      #0.01 if (locked !== 1'b0 || dut.sreq !== 1'b0) begin
        $display("FAIL reset from deposits: locked %b, sreq %b just after rst_n fell", locked,
                 dut.sreq);
        fails++;
      end
      #5 rst_n = 1'b1;
      if (clk !== 1'b1 || dut.code !== code_before) begin
        $display("FAIL reset from deposits: code %0d before the clk fall (was %0d), clk %b",
                 dut.code, code_before, clk);
        fails++;
      end
    end else begin
      #0.01 rst_n = 1'b0;
      #1 if (locked !== 1'b0 || dut.sreq !== 1'b0) begin
        $display("FAIL reset from x: locked %b, sreq %b with rst_n low", locked, dut.sreq);
        fails++;
      end
      #20 rst_n = 1'b1;
    end

    @(negedge clk) #1;
    if (dut.code !== 7'd32) begin
      $display("FAIL reset kind %0d: code %b after the first clk fall", KIND, dut.code);
      fails++;
    end
    active = 1'b1;
    #20000;
    if (bad_steps > 0 || min_high < 15.0) begin
      $display("FAIL reset kind %0d: %0d bad code moves, clk high %.2f ns", KIND, bad_steps,
               min_high);
      fails++;
    end
    $display("case reset %s: code %0d at the first clk fall, %0d x or z after it",
             KIND == 0 ? "from x" : "from deposits", 32, unknown);
    done = 1'b1;
  end
endmodule

// TOP
module logic_tb;
  import logic_tb_pkg::*;

  localparam int LOCKS = 3 * CORNERS;
  localparam int CASES = LOCKS + CORNERS + 1 + 2;

  logic done [CASES];
  int   fails [CASES];
  int   unknown [CASES];

  genvar c, f;
  for (c = 0; c < CORNERS; c++) begin : corner
    for (f = 0; f < 3; f++) begin : frequency
      lock_case #(
          .CORNER(c), .PATTERN(0), .SYNC_MHZ(f == 0 ? 3.2 : f == 1 ? 4.0 : 5.6),
          .PHASE(17.0 + 29.0 * (3 * c + f))
      ) lock (done[3 * c + f], fails[3 * c + f], unknown[3 * c + f]);
    end
    lock_case #(.CORNER(c), .PATTERN(1), .PHASE(11.0 + 23.0 * c)) abuse (
        done[LOCKS + c], fails[LOCKS + c], unknown[LOCKS + c]);
  end
  lock_case #(.CORNER(0), .PATTERN(2), .CYCLES(60)) near_race (
      done[LOCKS + CORNERS], fails[LOCKS + CORNERS], unknown[LOCKS + CORNERS]);
  reset_case #(.KIND(0)) reset_x (
      done[LOCKS + CORNERS + 1], fails[LOCKS + CORNERS + 1], unknown[LOCKS + CORNERS + 1]);
  reset_case #(.KIND(1)) reset_deposit (
      done[LOCKS + CORNERS + 2], fails[LOCKS + CORNERS + 2], unknown[LOCKS + CORNERS + 2]);

  int failures, unknowns, waiting;

  initial begin
    do begin
      #1000;
      waiting = 0;
      foreach (done[i]) if (done[i] !== 1'b1) waiting++;
    end while (waiting > 0 && $realtime < 200000.0);
    failures = 0;
    unknowns = 0;
    foreach (done[i]) begin
      if (done[i] !== 1'b1 || fails[i] > 0) failures++;
      unknowns += unknown[i];
    end
    if (waiting > 0) $display("FAIL %0d cases did not finish in 200 us", waiting);
    $display("cases: %0d, failed: %0d", CASES, failures);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknowns);
    $finish;
  end
endmodule
