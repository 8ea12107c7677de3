// Parameters of the model testbench and the model's closed-form period and clk high time.
package model_tb_pkg;

  // unequal values, so a swapped or doubled term shows
  localparam real SLOPE    = 3.3e-3;
  localparam real VH       = 1.02;
  localparam real VLT      = 0.27;
  localparam real VL       = 0.205;
  localparam real T_HI     = 7.3;
  localparam real T_LO     = 2.9;
  localparam real T_HI_REC = 3.1;
  localparam real T_LO_REC = 2.2;
  localparam real TAU      = 0.25;
  localparam real T_SET    = 0.6;
  localparam real T_RST    = 1.1;
  localparam real T_CLK_F  = 0.45;
  localparam real T_CLK_R  = 0.7;

  // ramp from its peak down to VLT with the switch on
  function automatic real fall_ns();
    real v_peak;
    v_peak = VH + SLOPE * (T_HI + T_SET);
    return TAU * $ln((v_peak - VL) / (VLT - VL));
  endfunction

  // T = (VH - VL) / slope + t_d, with the ramp starting where the switch left it
  function automatic real period_ns();
    real v_start;
    v_start = VL + (VLT - VL) * $exp(-(T_LO + T_RST) / TAU);
    return (VH - v_start) / SLOPE + T_HI + T_SET + fall_ns() + T_LO + T_RST;
  endfunction

  // clk low from s_n low + T_CLK_F to r_n low + T_CLK_R
  function automatic real high_ns();
    return period_ns() - (T_SET + fall_ns() + T_LO + T_CLK_R - T_CLK_F);
  endfunction

endpackage
