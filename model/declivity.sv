// Timed real-number model of the declivity-clock ramp and maximum-duty clock.
`timescale 1ns / 1ps

module declivity #(
    parameter real SLOPE     = 3.5e-3,  // ramp slope at VREF_NOM (V/ns)
    parameter real VH        = 1.0,     // cmp_hi threshold (V)
    parameter real VLT       = 0.267,   // cmp_lo threshold (V)
    parameter real VL        = 0.2,     // reset level, the switch's source (V)
    parameter real T_HI      = 8.0,     // cmp_hi delay, ramp above VH to s_n low (ns)
    parameter real T_LO      = 2.0,     // cmp_lo delay, ramp below VLT to r_n low (ns)
    parameter real T_HI_REC  = 2.0,     // cmp_hi recovery, ramp below VH to s_n high (ns)
    parameter real T_LO_REC  = 2.0,     // cmp_lo recovery, ramp above VLT to r_n high (ns)
    parameter real TAU       = 0.2,     // reset switch R_on x C (ns)
    parameter real T_SET     = 0.5,     // latch and driver, s_n low to switch on (ns)
    parameter real T_RST     = 0.8,     // latch and driver, r_n low to switch off (ns)
    parameter real T_CLK_F   = 0.4,     // s_n low to clk low (ns)
    parameter real T_CLK_R   = 0.6,     // r_n low to clk high (ns)
    parameter real VREF_NOM  = 0.6,     // vref at which SLOPE and the levels hold (V)
    parameter real VDD_MIN   = 1.5,     // below this the macro is off (V)
    parameter real RAMP_INIT = 0.0,     // ramp at time 0 (V)
    parameter logic Q_INIT   = 1'bx,    // latch at time 0: 1 reset switch on, x unknown
    parameter real JITTER_PS = 0.0,     // rms random period error, an estimate (ps)
    parameter integer SEED   = 1,
    parameter real STEP      = 1.0      // ramp output refresh, for waveforms only (ns)
) (
    input  real  vdd,
    input  real  vref,
    output real  ramp,
    output logic clk
);

  // LEVELS
  // The levels and the slope are all set by I_ref = vref / R1, so they scale with vref together.
  function automatic real scaled(input real v);
    return v * vref / VREF_NOM;
  endfunction

  wire powered = vdd >= VDD_MIN && vref > 0.1 * VREF_NOM;

  // RAMP SEGMENTS
  // A segment starts at (t0, r0): a straight rise while the switch is off (or unknown, as the
  // capacitor leg charges either way), an exponential fall to vl while it is on. Each change of
  // the switch, vref or vdd starts a new one.
  real    t0, r0;
  logic   sw;
  logic   live;
  integer seg = 0;

  function automatic real ramp_at(input real t);
    if (!live) return 0.0;
    if (sw === 1'b1) return scaled(VL) + (r0 - scaled(VL)) * $exp(-(t - t0) / TAU);
    return r0 + scaled(SLOPE) * (t - t0);
  endfunction

  // time from the segment's start to the ramp reaching v, or -1 for never
  function automatic real reach(input real v);
    if (!live) return -1.0;
    if (sw === 1'b1) begin
      if (r0 > v && v > scaled(VL)) return TAU * $ln((r0 - scaled(VL)) / (v - scaled(VL)));
      return -1.0;
    end
    if (r0 < v) return (v - r0) / scaled(SLOPE);
    return -1.0;
  endfunction

  // COMPARATORS
  // A decision changes at a computed crossing; a crossing whose segment has ended is dropped by
  // its tag.
  logic   above_vh, below_vlt;
  logic   s_n, r_n;
  integer hi_tag = -1, lo_tag = -1;

  task automatic decide;
    real r;
    r         = ramp_at($realtime);
    above_vh  = live && r > scaled(VH);
    below_vlt = !live || r < scaled(VLT);
  endtask

  task automatic new_segment(input logic sw_next);
    real dt;
    r0   = ramp_at($realtime);
    t0   = $realtime;
    sw   = sw_next;
    live = powered;
    seg  = seg + 1;
    ramp = ramp_at($realtime);
    decide();
    dt = reach(scaled(VH));
    if (dt >= 0.0) hi_tag <= #(dt) seg;
    dt = reach(scaled(VLT));
    if (dt >= 0.0) lo_tag <= #(dt) seg;
  endtask

  // a rising segment crosses upwards, a falling one downwards
  always @(hi_tag) if (hi_tag == seg) above_vh = (sw !== 1'b1);
  always @(lo_tag) if (lo_tag == seg) below_vlt = (sw === 1'b1);

  // An output follows its latest decision only: a decision that is undone before its delay has
  // run out never reaches the latch. The period's random error rides on cmp_hi's delay, because
  // each reset restarts the ramp and cycles share no error.
  integer seed = SEED;
  integer hi_id = 0, lo_id = 0, hi_due = 0, lo_due = 0;
  real    t_hi_now;

  always @(above_vh) begin
    t_hi_now = T_HI;
    if (JITTER_PS > 0.0) t_hi_now = T_HI + 1e-6 * JITTER_PS * $dist_normal(seed, 0, 1000);
    if (t_hi_now < 0.0) t_hi_now = 0.0;
    hi_id = hi_id + 1;
    hi_due <= #(above_vh ? t_hi_now : T_HI_REC) hi_id;
  end

  always @(below_vlt) begin
    lo_id = lo_id + 1;
    lo_due <= #(below_vlt ? T_LO : T_LO_REC) lo_id;
  end

  always @(hi_due) if (hi_due == hi_id) s_n = !above_vh;
  always @(lo_due) if (lo_due == lo_id) r_n = !below_vlt;

  // LATCH, RESET-DOMINANT
  // An unknown state stays unknown until an input forces it: r_n low resets, s_n low with r_n
  // high sets. The ramp reaches one of the two thresholds meanwhile.
  logic q;
  logic sw_drive;

  always @(s_n or r_n or powered) begin
    if (!powered) q = 1'bx;
    else if (r_n === 1'b0) q = 1'b0;
    else if (s_n === 1'b0 && r_n === 1'b1) q = 1'b1;
  end

  always @(q) sw_drive <= #(q === 1'b1 ? T_SET : T_RST) q;

  // CLOCK
  // clk is low while the latch is set; its edges lag the latch inputs, not the ramp
  always @(q or live) begin
    if (!live) clk <= 1'b0;
    else if (q === 1'b1) clk <= #(T_CLK_F) 1'b0;
    else if (q === 1'b0) clk <= #(T_CLK_R) 1'b1;
    else clk <= 1'bx;
  end

  // START AND EVENTS
  initial begin
    q        = Q_INIT;
    sw_drive = Q_INIT;
    sw       = Q_INIT;
    clk      = (Q_INIT === 1'b1) ? 1'b0 : (Q_INIT === 1'b0) ? 1'b1 : 1'bx;
    #0;
    live = powered;
    r0   = live ? RAMP_INIT : 0.0;
    t0   = 0.0;
    new_segment(Q_INIT);
    forever begin
      @(sw_drive or vref or powered);
      new_segment(sw_drive);
    end
  end

  // ramp output between events, for waveforms only
  always #(STEP) ramp = ramp_at($realtime);

endmodule
