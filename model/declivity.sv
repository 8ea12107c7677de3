// Timed real-number model of the declivity-clock ramp, maximum-duty clock, sync lock and slope output.
`timescale 1ns / 1ps
`include "logic/dcl_sync.sv"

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
    parameter real STEP      = 1.0,     // ramp output refresh, for waveforms only (ns)
    parameter real VN        = VL + 0.9167 * (VH - VL), // cmp_near threshold, two of 24 string units below vh (V)
    parameter real T_NEAR    = T_HI,    // cmp_near delay, ramp above VN to near_n low (ns)
    parameter real T_NEAR_REC = T_HI_REC,  // cmp_near recovery, ramp below VN to near_n high (ns)
    parameter real T_ARMED   = 30.0,    // armed timer, clk high to armed (ns)
    parameter real T_SREQ    = 1.0,     // sreq high to the latch set (ns)
    parameter real I_PK      = 20.0     // islope at the top of the swing (uA)
) (
    input  real  vdd,
    input  real  vref,
    output real  ramp,
    output logic clk,
    input  logic sync,
    input  logic rst_n,
    output real  islope,
    output logic locked
);

  // LEVELS
  // The levels and the slope are all set by I_ref = vref / R1, so they scale with vref together.
  function automatic real scaled(input real v);
    return v * vref / VREF_NOM;
  endfunction

  wire powered = vdd >= VDD_MIN && vref > 0.1 * VREF_NOM;

  // CAPACITOR CURRENT
  // I_C is (2 + code/16) mirror units against the string's 4. VL = R3 (I_S + I_C) moves with the
  // code and vh, vn and vlt ride on it; at the reset code 32 nothing moves. An unknown code, before
  // the first reload, runs as the reset code.
  logic [6:0] code;

  function automatic real units();
    return $isunknown(code) ? 4.0 : 2.0 + code / 16.0;
  endfunction

  // RAMP SEGMENTS
  // A segment starts at (t0, r0): a straight rise while the switch is off (or unknown, as the
  // capacitor leg charges either way), an exponential fall to vl while it is on. Each change of
  // the switch, vref, vdd or the code starts a new one, and holds the slope and the levels' shift
  // that the code gives.
  real    t0, r0;
  real    slope = 0.0, shift = 0.0;
  logic   sw;
  logic   live;
  integer seg = 0;

  function automatic real vl_now();
    return scaled(VL) + shift;
  endfunction

  function automatic real ramp_at(input real t);
    if (!live) return 0.0;
    if (sw === 1'b1) return vl_now() + (r0 - vl_now()) * $exp(-(t - t0) / TAU);
    return r0 + slope * (t - t0);
  endfunction

  // time from the segment's start to the ramp reaching v, or -1 for never
  function automatic real reach(input real v);
    if (!live) return -1.0;
    if (sw === 1'b1) begin
      if (r0 > v && v > vl_now()) return TAU * $ln((r0 - vl_now()) / (v - vl_now()));
      return -1.0;
    end
    if (r0 < v) return (v - r0) / slope;
    return -1.0;
  endfunction

  // COMPARATORS
  // A decision changes at a computed crossing; a crossing whose segment has ended is dropped by
  // its tag. cmp_near is cmp_hi's cell on vn.
  logic   above_vh, above_vn, below_vlt;
  logic   s_n, near_n, r_n;
  integer hi_tag = -1, near_tag = -1, lo_tag = -1;

  task automatic decide;
    real r;
    r         = ramp_at($realtime);
    above_vh  = live && r > scaled(VH) + shift;
    above_vn  = live && r > scaled(VN) + shift;
    below_vlt = !live || r < scaled(VLT) + shift;
  endtask

  task automatic new_segment(input logic sw_next);
    real dt;
    r0    = ramp_at($realtime);
    t0    = $realtime;
    sw    = sw_next;
    live  = powered;
    seg   = seg + 1;
    slope = scaled(SLOPE) * units() / 4.0;
    shift = scaled(VL) * (units() - 4.0) / 8.0;
    ramp  = ramp_at($realtime);
    decide();
    dt = reach(scaled(VH) + shift);
    if (dt >= 0.0) hi_tag <= #(dt) seg;
    dt = reach(scaled(VN) + shift);
    if (dt >= 0.0) near_tag <= #(dt) seg;
    dt = reach(scaled(VLT) + shift);
    if (dt >= 0.0) lo_tag <= #(dt) seg;
  endtask

  // a rising segment crosses upwards, a falling one downwards
  always @(hi_tag) if (hi_tag == seg) above_vh = (sw !== 1'b1);
  always @(near_tag) if (near_tag == seg) above_vn = (sw !== 1'b1);
  always @(lo_tag) if (lo_tag == seg) below_vlt = (sw === 1'b1);

  // An output follows its latest decision only: a decision that is undone before its delay has
  // run out never reaches the latch. The period's random error rides on cmp_hi's delay, because
  // each reset restarts the ramp and cycles share no error.
  integer seed = SEED;
  integer hi_id = 0, near_id = 0, lo_id = 0, hi_due = 0, near_due = 0, lo_due = 0;
  real    t_hi_now;

  always @(above_vh) begin
    t_hi_now = T_HI;
    if (JITTER_PS > 0.0) t_hi_now = T_HI + 1e-6 * JITTER_PS * $dist_normal(seed, 0, 1000);
    if (t_hi_now < 0.0) t_hi_now = 0.0;
    hi_id = hi_id + 1;
    hi_due <= #(above_vh ? t_hi_now : T_HI_REC) hi_id;
  end

  always @(above_vn) begin
    near_id = near_id + 1;
    near_due <= #(above_vn ? T_NEAR : T_NEAR_REC) near_id;
  end

  always @(below_vlt) begin
    lo_id = lo_id + 1;
    lo_due <= #(below_vlt ? T_LO : T_LO_REC) lo_id;
  end

  always @(hi_due) if (hi_due == hi_id) s_n = !above_vh;
  always @(near_due) if (near_due == near_id) near_n = !above_vn;
  always @(lo_due) if (lo_due == lo_id) r_n = !below_vlt;

  // LATCH, RESET-DOMINANT
  // An unknown state stays unknown until an input forces it: r_n low resets, s_n low or sreq high
  // with r_n high sets. The ramp reaches one of the two thresholds meanwhile.
  logic q;
  logic sw_drive;
  logic sreq, sreq_late;

  always @(sreq) sreq_late <= #(T_SREQ) sreq;

  always @(s_n or r_n or sreq_late or powered) begin
    if (!powered) q = 1'bx;
    else if (r_n === 1'b0) q = 1'b0;
    else if ((s_n === 1'b0 || sreq_late === 1'b1) && r_n === 1'b1) q = 1'b1;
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

  // ARMED TIMER
  // armed rises T_ARMED after clk rises and falls with clk
  logic   armed = 1'b0;
  integer armed_id = 0, armed_due = 0;

  always @(clk) begin
    armed_id = armed_id + 1;
    if (clk === 1'b1) armed_due <= #(T_ARMED) armed_id;
    else armed = 1'b0;
  end

  always @(armed_due) if (armed_due == armed_id && clk === 1'b1) armed = 1'b1;

  // LOCK LOGIC
  // the RTL itself, with cmp_hi's output as hi_n
  dcl_sync lock (
      .clk(clk), .sync(sync), .near_n(near_n), .armed(armed), .hi_n(s_n), .rst_n(rst_n),
      .sreq(sreq), .code(code), .locked(locked)
  );

  // SLOPE OUTPUT
  // I_PK (ramp - valley) / (peak - valley), 0 while the switch holds the ramp at the valley
  always @(ramp) begin
    if (!live || ramp <= vl_now()) islope = 0.0;
    else islope = I_PK * (ramp - vl_now()) / (scaled(VH) - scaled(VL));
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
      @(sw_drive or vref or powered or code);
      new_segment(sw_drive);
    end
  end

  // ramp output between events, for waveforms only
  always #(STEP) ramp = ramp_at($realtime);

endmodule
