// Self-checking testbench of the declivity model: every start state, period, duty, vref, power.
`timescale 1ns / 1ps

// CHECKER
// One model from one start state. After the first reset pulse clk must never be x or z, and every
// period from the third on must equal the closed form within 2 ps.
module start_case #(
    parameter real  RAMP_INIT = 0.0,
    parameter logic Q_INIT    = 1'bx,
    parameter real  VREF      = 0.6,
    parameter       string NAME = "case"
) (
    output logic done,
    output integer errors
);
  import model_tb_pkg::*;

  real  vdd = 1.8;
  real  vref = VREF;
  real  ramp;
  logic clk;
  real  islope;
  logic locked;
  logic sync = 1'b0;
  logic rst_n;

  initial begin
    #0.01 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end

  declivity #(
      .SLOPE(SLOPE), .VH(VH), .VLT(VLT), .VL(VL), .T_HI(T_HI), .T_LO(T_LO),
      .T_HI_REC(T_HI_REC), .T_LO_REC(T_LO_REC), .TAU(TAU), .T_SET(T_SET), .T_RST(T_RST),
      .T_CLK_F(T_CLK_F), .T_CLK_R(T_CLK_R), .RAMP_INIT(RAMP_INIT), .Q_INIT(Q_INIT)
  ) dut (
      .vdd(vdd), .vref(vref), .ramp(ramp), .clk(clk), .sync(sync), .rst_n(rst_n),
      .islope(islope), .locked(locked)
  );

  real    t_last, t_fall, per, high;
  integer rises = 0, falls = 0;
  logic   reset_seen = 1'b0;

  initial begin
    done = 1'b0;
    errors = 0;
  end

  always @(clk) begin
    if (reset_seen && (clk === 1'bx || clk === 1'bz)) begin
      $display("FAIL %s: clk %b at %.3f ns after the first reset", NAME, clk, $realtime);
      errors = errors + 1;
    end
    if (clk === 1'b0) begin
      reset_seen = 1'b1;
      falls = falls + 1;
      t_fall = $realtime;
    end
    if (clk === 1'b1 && falls > 0) begin
      rises = rises + 1;
      if (rises >= 3) begin
        per  = $realtime - t_last;
        high = t_fall - t_last;
        if (per - period_ns() > 0.002 || period_ns() - per > 0.002) begin
          $display("FAIL %s: period %.4f ns, closed form %.4f ns", NAME, per, period_ns());
          errors = errors + 1;
        end
        if (high - high_ns() > 0.002 || high_ns() - high > 0.002) begin
          $display("FAIL %s: clk high %.4f ns, closed form %.4f ns", NAME, high, high_ns());
          errors = errors + 1;
        end
      end
      if (rises == 6) done = 1'b1;
      t_last = $realtime;
    end
  end

  // a start that never makes six whole periods fails
  initial begin
    #(10.0 * period_ns());
    if (!done) begin
      $display("FAIL %s: %0d rising clk edges in ten periods", NAME, rises);
      errors = errors + 1;
      done = 1'b1;
    end
  end
endmodule

// POWER CASE
// vdd drops below VDD_MIN for 100 ns and returns: clk low and ramp 0 while off, then a clean
// restart.
module power_case (
    output logic done,
    output integer errors
);
  import model_tb_pkg::*;

  real  vdd = 1.8;
  real  vref = 0.6;
  real  ramp;
  logic clk;
  real  islope;
  logic locked;
  logic sync = 1'b0;
  logic rst_n;
  real  t_on, t_last;

  initial begin
    #0.01 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end
  integer rises = 0;
  logic   reset_seen = 1'b0;

  declivity #(
      .SLOPE(SLOPE), .VH(VH), .VLT(VLT), .VL(VL), .T_HI(T_HI), .T_LO(T_LO),
      .T_HI_REC(T_HI_REC), .T_LO_REC(T_LO_REC), .TAU(TAU), .T_SET(T_SET), .T_RST(T_RST),
      .T_CLK_F(T_CLK_F), .T_CLK_R(T_CLK_R), .RAMP_INIT(0.5), .Q_INIT(1'bx)
  ) dut (
      .vdd(vdd), .vref(vref), .ramp(ramp), .clk(clk), .sync(sync), .rst_n(rst_n),
      .islope(islope), .locked(locked)
  );

  initial begin
    done = 1'b0;
    errors = 0;
    #(2.5 * period_ns());
    vdd = 1.0;
    #100;
    if (clk !== 1'b0 || ramp != 0.0) begin
      $display("FAIL power: clk %b, ramp %.3f V while vdd is 1.0 V", clk, ramp);
      errors = errors + 1;
    end
    vdd = 1.62;
    t_on = $realtime;
    #(6.0 * period_ns());
    if (rises < 4) begin
      $display("FAIL power: %0d rising clk edges after the supply returned", rises);
      errors = errors + 1;
    end
    done = 1'b1;
  end

  always @(clk) if (t_on > 0.0) begin
    if (reset_seen && (clk === 1'bx || clk === 1'bz)) begin
      $display("FAIL power: clk %b at %.3f ns after the first reset", clk, $realtime);
      errors = errors + 1;
    end
    if (clk === 1'b0) reset_seen = 1'b1;
    if (clk === 1'b1 && reset_seen) begin
      rises = rises + 1;
      if (rises >= 3 && ($realtime - t_last - period_ns() > 0.002 ||
                         period_ns() - ($realtime - t_last) > 0.002)) begin
        $display("FAIL power: period %.4f ns after restart", $realtime - t_last);
        errors = errors + 1;
      end
      t_last = $realtime;
    end
  end
endmodule

// TOP
module model_tb;
  import model_tb_pkg::*;

  // ramp classes: below vl, in the reset window, mid ramp, above vh, at vdd
  localparam real R0 = 0.0, R1 = 0.23, R2 = 0.6, R3 = 1.2, R4 = 1.8;

  logic   d [0:16];
  integer e [0:16];

  start_case #(.RAMP_INIT(R0), .Q_INIT(1'b0), .NAME("ramp 0, reset"))     c0  (d[0],  e[0]);
  start_case #(.RAMP_INIT(R0), .Q_INIT(1'b1), .NAME("ramp 0, set"))       c1  (d[1],  e[1]);
  start_case #(.RAMP_INIT(R0), .Q_INIT(1'bx), .NAME("ramp 0, unknown"))   c2  (d[2],  e[2]);
  start_case #(.RAMP_INIT(R1), .Q_INIT(1'b0), .NAME("window, reset"))     c3  (d[3],  e[3]);
  start_case #(.RAMP_INIT(R1), .Q_INIT(1'b1), .NAME("window, set"))       c4  (d[4],  e[4]);
  start_case #(.RAMP_INIT(R1), .Q_INIT(1'bx), .NAME("window, unknown"))   c5  (d[5],  e[5]);
  start_case #(.RAMP_INIT(R2), .Q_INIT(1'b0), .NAME("mid, reset"))        c6  (d[6],  e[6]);
  start_case #(.RAMP_INIT(R2), .Q_INIT(1'b1), .NAME("mid, set"))          c7  (d[7],  e[7]);
  start_case #(.RAMP_INIT(R2), .Q_INIT(1'bx), .NAME("mid, unknown"))      c8  (d[8],  e[8]);
  start_case #(.RAMP_INIT(R3), .Q_INIT(1'b0), .NAME("above vh, reset"))   c9  (d[9],  e[9]);
  start_case #(.RAMP_INIT(R3), .Q_INIT(1'b1), .NAME("above vh, set"))     c10 (d[10], e[10]);
  start_case #(.RAMP_INIT(R3), .Q_INIT(1'bx), .NAME("above vh, unknown")) c11 (d[11], e[11]);
  start_case #(.RAMP_INIT(R4), .Q_INIT(1'b0), .NAME("vdd, reset"))        c12 (d[12], e[12]);
  start_case #(.RAMP_INIT(R4), .Q_INIT(1'b1), .NAME("vdd, set"))          c13 (d[13], e[13]);
  start_case #(.RAMP_INIT(R4), .Q_INIT(1'bx), .NAME("vdd, unknown"))      c14 (d[14], e[14]);
  // the charge time does not move with vref; the delays are fixed
  start_case #(.RAMP_INIT(R2), .Q_INIT(1'bx), .VREF(0.45), .NAME("vref 0.45 V")) c15 (d[15], e[15]);
  power_case p16 (d[16], e[16]);

  integer total, i;
  initial begin
    wait (d[0] && d[1] && d[2] && d[3] && d[4] && d[5] && d[6] && d[7] && d[8] && d[9] &&
          d[10] && d[11] && d[12] && d[13] && d[14] && d[15] && d[16]);
    total = 0;
    for (i = 0; i <= 16; i = i + 1) total = total + e[i];
    if (total > 0) begin
      $display("model_tb: %0d errors", total);
      $fatal(1);
    end
    $display("model_tb: period %.4f ns, clk high %.4f ns, 17 cases", period_ns(), high_ns());
    $display("model_tb: PASS");
    $finish;
  end
endmodule
